`timescale 1ps/1ps

module tb_lock_logic;

  localparam int PERIOD = 4000;

  logic ref_clk = 1'b0;
  logic early_held;
  logic early_free;
  logic rst_n_held;
  logic rst_n_free;
  logic [8:0] fine_held;
  logic [8:0] fine_free;
  logic       early_frac;
  logic       rst_n_frac;
  logic [8:0] fine_frac;

  int passed = 0;
  int failed = 0;
  int unknown_events = 0;

  // one wrapper held in reset from time 0, one never reset from outside
  okapi_lock_logic #(.START_FINE(300)) held (
    .ref_clk(ref_clk), .early(early_held), .rst_n(rst_n_held), .fine(fine_held)
  );

  okapi_lock_logic #(.START_FINE(40), .TRACK_BETA(768), .TRACK_ALPHA(1024)) free (
    .ref_clk(ref_clk), .early(early_free), .rst_n(rst_n_free), .fine(fine_free)
  );

  // a start a quarter code above 200
  okapi_lock_logic #(.START_FINE(200), .START_FRACTION(256)) frac (
    .ref_clk(ref_clk), .early(early_frac), .rst_n(rst_n_frac), .fine(fine_frac)
  );

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  function automatic bit known(input logic [127:0] value);
    return (^value) !== 1'bx;
  endfunction

  always @(fine_held or fine_free or fine_frac)
    if (!known({fine_held, fine_free, fine_frac})) unknown_events++;

  task automatic check(input bit ok, input string name);
    if (ok) begin
      passed++;
      $display("ok    %s", name);
    end else begin
      failed++;
      $display("FAIL  %s", name);
    end
  endtask

  task automatic next_edge();
    @(posedge ref_clk);
    #1;
  endtask

  initial begin
    bit ok;

    // inputs set at time 0 as ngspice does
    rst_n_held = 1'b0;
    early_held = 1'b0;
    rst_n_free = 1'b1;
    early_free = 1'b1;
    rst_n_frac = 1'b0;
    early_frac = 1'b0;

    #1;
    check(fine_held === 9'd300, $sformatf("start code 300 on fine at 1 ps, in reset (%0d)", fine_held));
    check(fine_free === 9'd40, $sformatf("start code 40 on fine at 1 ps, out of reset (%0d)", fine_free));
    #2;
    check(fine_free === 9'd40, $sformatf("start code 40 after the power-on reset (%0d)", fine_free));

    // rst_n low with the clock running
    ok = 1'b1;
    for (int i = 0; i < 8; i++) begin
      early_held = i % 2 == 0;
      next_edge();
      if (fine_held !== 9'd300) ok = 1'b0;
    end
    check(ok, "fine stays at the start code while rst_n is low");
    check(known(held.filter.integrator) && held.filter.integrator === 23'(300 * 16384),
          $sformatf("integrator at 300.0 in reset (%0d)", held.filter.integrator));

    // free instance from 40 with beta 3 and alpha 1/16, which holds on the
    // first edge because no falling edge has captured a decision yet
    // the fraction carried by the sigma-delta lifts fine to 37
    check(fine_free === 9'(37) && free.filter.integrator === 23'(40 * 16384 - 7 * 1024),
          $sformatf("free instance: first edge held, then seven early steps (fine %0d, integrator %0d)",
                    fine_free, free.filter.integrator));

    // release just after a rising edge, early through the next falling edge
    early_held = 1'b1;
    rst_n_held = 1'b1;
    #1;
    check(fine_held === 9'd300, "fine unchanged when rst_n rises");
    #(PERIOD / 2);
    check(fine_held === 9'd300, "fine unchanged at the falling edge after release");
    next_edge();
    check(fine_held === 9'd297 && held.filter.integrator === 23'(300 * 16384 - 512),
          $sformatf("first edge after release steps early: fine %0d, integrator %0d",
                    fine_held, held.filter.integrator));
    early_held = 1'b0;
    next_edge();
    next_edge();
    check(fine_held === 9'd303 && held.filter.integrator === 23'(300 * 16384 + 512),
          $sformatf("late decisions step up: fine %0d, integrator %0d", fine_held, held.filter.integrator));

    rst_n_held = 1'b0;
    #1;
    check(fine_held === 9'd300, "rst_n low returns fine to the start code at once");

    // release a quarter period ahead of a rising edge, after the falling edge;
    // the detector then decides early on that edge
    next_edge();
    next_edge();
    #(PERIOD * 3 / 4 - 1);
    rst_n_held = 1'b1;
    next_edge();
    early_held = 1'b1;
    check(fine_held === 9'd300 && held.filter.integrator === 23'(300 * 16384),
          $sformatf("release after the falling edge: first edge holds (fine %0d, integrator %0d)",
                    fine_held, held.filter.integrator));
    next_edge();
    check(fine_held === 9'd297 && held.filter.integrator === 23'(300 * 16384 - 512),
          $sformatf("release after the falling edge: the first edge's decision reaches fine one edge later (fine %0d)",
                    fine_held));

    // fractional start: whole code in reset, the fraction from the release on
    check(fine_frac === 9'd200 && frac.filter.integrator === 23'(200 * 16384),
          $sformatf("fractional start held in reset at 200.0 (fine %0d, integrator %0d)",
                    fine_frac, frac.filter.integrator));
    #(PERIOD / 4);
    rst_n_frac = 1'b1;
    #2;
    check(fine_frac === 9'd200 && frac.filter.integrator === 23'(200 * 16384 + 4096),
          $sformatf("release loads 200.25 and keeps fine at 200 (fine %0d, integrator %0d)",
                    fine_frac, frac.filter.integrator));
    // early then late decisions alternate: the proportional path cancels on
    // average and the integrator returns to 200.25 every second edge
    for (int i = 0; i < 8; i++) begin
      early_frac = i % 2 == 0;
      next_edge();
    end
    next_edge();
    check(frac.filter.integrator > 23'(200 * 16384) && frac.filter.integrator < 23'(201 * 16384),
          $sformatf("fractional start: integrator stays between 200 and 201 (%0d)", frac.filter.integrator));
    rst_n_frac = 1'b0;
    #1;
    check(frac.filter.integrator === 23'(200 * 16384), "reset again returns the integrator to 200.0");
    rst_n_frac = 1'b1;
    #2;
    check(frac.filter.integrator === 23'(200 * 16384 + 4096), "a second release loads the fraction again");

    check(unknown_events == 0, $sformatf("no x or z reached fine (%0d events)", unknown_events));

    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
