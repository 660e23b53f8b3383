`timescale 1ps/1ps

module tb_loop_filter;

  localparam int PERIOD = 4000;
  localparam int ONE = 16384;
  localparam int INTEGRATOR_MAX = 512 * ONE - 1;
  localparam real PS_PER_CODE = 0.33;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic        run = 1'b0;
  logic [1:0]  gear = 2'd0;
  logic [14:0] track_beta = 15'd64;
  logic [17:0] track_alpha = 18'd512;
  logic        load = 1'b0;
  logic [8:0]  load_fine = 9'd256;
  logic        hold_integral = 1'b0;
  logic        servo = 1'b0;
  logic [7:0]  servo_target = 8'd72;
  logic [2:0]  servo_gear = 3'd6;
  logic [8:0]  fine;
  logic [22:0] integrator;
  logic        reversal;
  logic        servo_window;
  logic        servo_up;
  logic        servo_down;
  logic [2:0]  servo_size;

  int passed = 0;
  int failed = 0;

  okapi_loop_filter dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .early        (early),
    .run          (run),
    .gear         (gear),
    .track_beta   (track_beta),
    .track_alpha  (track_alpha),
    .load         (load),
    .load_fine    (load_fine),
    .hold_integral(hold_integral),
    .servo        (servo),
    .servo_target (servo_target),
    .servo_gear   (servo_gear),
    .fine         (fine),
    .integrator   (integrator),
    .reversal     (reversal),
    .servo_window (servo_window),
    .servo_up     (servo_up),
    .servo_down   (servo_down),
    .servo_size   (servo_size)
  );

  always #(PERIOD / 2) clk = ~clk;

  // checks and printing

  task automatic check(input bit ok, input string name);
    if (ok) begin
      passed++;
      $display("ok    %s", name);
    end else begin
      failed++;
      $display("FAIL  %s", name);
    end
  endtask

  task automatic expect_state(input int want_integrator, input int want_fine, input string name);
    check(integrator === 23'(want_integrator) && fine === 9'(want_fine),
          $sformatf("%s: integrator %0d fine %0d (expected %0d, %0d)",
                    name, integrator, fine, want_integrator, want_fine));
  endtask

  // $isunknown on a concatenation misreports in this Icarus, so reduce instead
  function automatic bit known(input logic [127:0] value);
    return (^value) !== 1'bx;
  endfunction

  function automatic real codes(input int raw);
    return $itor(raw) / ONE;
  endfunction

  // stimulus
  // every task is entered and left 1 ps after a rising edge, where the
  // detector would have just updated its decision

  task automatic next_edge();
    @(posedge clk);
    #1;
  endtask

  task automatic decide(input bit is_early);
    early = is_early;
    next_edge();
  endtask

  task automatic preset(input logic [1:0] new_gear, input int code);
    run = 1'b0;
    gear = new_gear;
    load_fine = 9'(code);
    load = 1'b1;
    next_edge();
    load = 1'b0;
    run = 1'b1;
  endtask

  // reference model
  // it holds the same fixed-point formats and either gear-shift rule, so the
  // closed loop can compare the reversal rule with a mean over the gear window

  int  model_integrator;
  int  model_fine;
  int  model_gear_last;
  bit  model_valid;
  bit  model_early_last;
  int  model_reversals;
  int  model_turn_last;
  int  model_turn_previous;
  int  model_window_sum;
  int  model_window_count;
  int  model_residue;
  int  model_run;

  task automatic model_preset(input int code, input int model_gear);
    model_integrator = code * ONE;
    model_fine = code;
    model_gear_last = model_gear;
    model_valid = 1'b0;
    model_reversals = 0;
    model_window_sum = 0;
    model_window_count = 0;
    model_residue = 0;
    model_run = 0;
  endtask

  task automatic model_step(input bit is_early, input int model_gear, input bit window_mean,
                            input int dither = 0);
    int beta;
    int alpha;
    int base;
    int sum;
    int step_sign;

    if (model_valid && is_early == model_early_last) model_run = model_run < 16 ? model_run + 1 : 16;
    else model_run = 1;

    if (model_gear == 3) begin
      beta = int'(track_beta);
      alpha = int'(track_alpha);
      if (model_run == 16) alpha = alpha * 4;
    end else begin
      beta = int'(track_beta) << (8 - 2 * model_gear);
      if (beta > 32767) beta = 32767;
      alpha = 4 * beta;
    end
    step_sign = is_early ? -1 : 1;

    base = model_integrator;
    if (model_gear != model_gear_last) begin
      if (window_mean) begin
        if (model_window_count > 0) base = model_window_sum / model_window_count;
      end else if (model_reversals >= 2) begin
        base = (model_turn_last + model_turn_previous) / 2;
      end
    end

    sum = base + step_sign * alpha;
    if (sum < 0) sum = 0;
    if (sum > INTEGRATOR_MAX) sum = INTEGRATOR_MAX;

    if (model_gear != model_gear_last) begin
      model_reversals = 0;
      model_window_sum = 0;
      model_window_count = 0;
    end else if (model_valid && is_early != model_early_last) begin
      model_turn_previous = model_turn_last;
      model_turn_last = model_integrator;
      if (model_reversals < 2) model_reversals++;
    end
    model_valid = 1'b1;
    model_early_last = is_early;
    model_gear_last = model_gear;

    model_integrator = sum;
    model_window_sum += sum;
    model_window_count++;

    sum = sum + step_sign * beta * 64 + dither + model_residue;
    if (sum < 0) begin
      model_fine = 0;
      model_residue = 0;
    end else if (sum > INTEGRATOR_MAX) begin
      model_fine = 511;
      model_residue = 0;
    end else begin
      model_fine = sum / ONE;
      model_residue = sum % ONE;
    end
  endtask

  // closed loop
  // the phase error moves by (fine - lock code) times 0.33 ps each cycle and
  // the decision is its sign; gears 0, 1 and 2 run 32 cycles each

  localparam int ACQUIRE_CYCLES = 96;
  localparam int TRACK_CYCLES = 800;
  localparam int SETTLE_WINDOW = 256;
  localparam real SETTLE_PS = 5.0;

  function automatic int gear_at(input int cycle);
    return cycle < ACQUIRE_CYCLES ? cycle / 32 : 3;
  endfunction

  // the stand-in's gain is high, so the tracking gear runs at 2 codes while
  // the acquisition gears keep their widths from a quarter code
  function automatic logic [14:0] loop_beta(input int cycle);
    return gear_at(cycle) == 3 ? 15'd512 : 15'd64;
  endfunction

  function automatic string settle_text(input int cycle);
    if (cycle < 0) return $sformatf("phase error not within %.0f ps by cycle %0d", SETTLE_PS, ACQUIRE_CYCLES + TRACK_CYCLES);
    return $sformatf("phase error within %.0f ps from cycle %0d on", SETTLE_PS, cycle);
  endfunction

  task automatic closed_loop_model(input real lock_code, input int start_code, input bit window_mean,
                                   output real track_start, output int settle_cycle);
    real phase;
    bit  decision;
    bit  detector;

    model_preset(start_code, 0);
    phase = 0.0;
    detector = 1'b0;
    settle_cycle = -1;
    track_start = 0.0;
    for (int cycle = 0; cycle < ACQUIRE_CYCLES + TRACK_CYCLES; cycle++) begin
      decision = detector;
      phase = phase + ($itor(model_fine) - lock_code) * PS_PER_CODE;
      detector = phase > 0.0;
      track_beta = loop_beta(cycle);
      model_step(decision, gear_at(cycle), window_mean);
      if (cycle == ACQUIRE_CYCLES) track_start = codes(model_integrator);
      if (phase > SETTLE_PS || phase < -SETTLE_PS) settle_cycle = -1;
      else if (settle_cycle < 0) settle_cycle = cycle;
    end
  endtask

  task automatic closed_loop(input real lock_code, input int start_code);
    string name;
    real   phase;
    real   worst_phase;
    real   track_start;
    real   mean_track_start;
    real   model_track_start;
    int    mean_settle;
    int    model_settle;
    int    settle_cycle;
    int    mismatches;
    bit    decision;

    name = $sformatf("closed loop, lock code %.1f from %0d", lock_code, start_code);

    closed_loop_model(lock_code, start_code, 1'b1, mean_track_start, mean_settle);
    closed_loop_model(lock_code, start_code, 1'b0, model_track_start, model_settle);

    track_beta = 15'd64;
    track_alpha = 18'd512;
    early = 1'b0;
    preset(2'd0, start_code);
    model_preset(start_code, 0);
    phase = 0.0;
    worst_phase = 0.0;
    mismatches = 0;
    settle_cycle = -1;
    track_start = 0.0;

    for (int cycle = 0; cycle < ACQUIRE_CYCLES + TRACK_CYCLES; cycle++) begin
      gear = 2'(gear_at(cycle));
      track_beta = loop_beta(cycle);
      decision = early;

      // fine still holds the code of the cycle that just ended
      @(posedge clk);
      phase = phase + ($itor(fine) - lock_code) * PS_PER_CODE;
      early <= phase > 0.0;
      #1;

      model_step(decision, gear_at(cycle), 1'b0);
      if (integrator !== 23'(model_integrator) || fine !== 9'(model_fine)) mismatches++;
      if (cycle == ACQUIRE_CYCLES) track_start = codes(integrator);
      if (cycle >= ACQUIRE_CYCLES + TRACK_CYCLES - SETTLE_WINDOW && (phase > worst_phase || -phase > worst_phase))
        worst_phase = phase < 0.0 ? -phase : phase;
      if (phase > SETTLE_PS || phase < -SETTLE_PS) settle_cycle = -1;
      else if (settle_cycle < 0) settle_cycle = cycle;
    end

    $display("      %s, tracking from cycle %0d", name, ACQUIRE_CYCLES);
    $display("      last two reversals: integrator %.3f at the start of tracking (%+.3f codes), %s",
             track_start, track_start - lock_code, settle_text(settle_cycle));
    $display("      32-cycle mean:      integrator %.3f at the start of tracking (%+.3f codes), %s",
             mean_track_start, mean_track_start - lock_code, settle_text(mean_settle));

    check(mismatches == 0, $sformatf("%s: filter matches the reference model (%0d mismatched cycles)", name, mismatches));
    check(track_start - lock_code < 3.0 && lock_code - track_start < 3.0,
          $sformatf("%s: tracking starts within 3 codes (%.3f)", name, track_start));
    check(worst_phase < SETTLE_PS,
          $sformatf("%s: phase error within %.0f ps over the last %0d cycles (worst %.2f ps)",
                    name, SETTLE_PS, SETTLE_WINDOW, worst_phase));
    run = 1'b0;
    track_beta = 15'd64;
  endtask

  // cases

  task automatic case_reset();
    #500;
    rst_n = 1'b0;
    #500;
    check(known({fine, integrator, reversal, servo_window, servo_up, servo_down, servo_size}),
          "reset: no output is X or Z");
    check(known({dut.early_captured, dut.gear_last, dut.decision_valid, dut.early_last,
                       dut.reversals, dut.turn_last, dut.turn_previous}),
          "reset: no internal register is X or Z");
    check(known({dut.lfsr, dut.dither_pipe, dut.dither_valid, dut.correlation, dut.samples}),
          "reset: no servo register is X or Z");
    expect_state(256 * ONE, 256, "reset: asynchronous, before any clock edge");
    #500;
    rst_n = 1'b1;
    next_edge();
    expect_state(256 * ONE, 256, "reset: held with run low");
  endtask

  task automatic case_reset_running();
    preset(2'd0, 100);
    decide(1'b0);
    decide(1'b0);
    #1000;
    rst_n = 1'b0;
    #10;
    expect_state(256 * ONE, 256, "reset while running: asynchronous return to 256");
    check(known({fine, integrator}), "reset while running: no output is X or Z");
    next_edge();
    expect_state(256 * ONE, 256, "reset while running: held through a clock edge");
    rst_n = 1'b1;
    run = 1'b0;
  endtask

  // proportional and integral steps from 256 in each gear
  task automatic case_steps(input logic [1:0] new_gear, input int alpha, input int late_fine,
                            input int early_fine, input int eight_late, input string name);
    int previous;
    bit ok;

    preset(new_gear, 256);
    decide(1'b0);
    expect_state(256 * ONE + alpha, late_fine, {name, ": one late decision"});

    preset(new_gear, 256);
    decide(1'b1);
    expect_state(256 * ONE - alpha, early_fine, {name, ": one early decision"});

    preset(new_gear, 256);
    ok = 1'b1;
    for (int i = 0; i < 8; i++) begin
      previous = int'(integrator);
      decide(1'b0);
      if (int'(integrator) - previous != alpha) ok = 1'b0;
    end
    check(ok && int'(integrator) == eight_late,
          $sformatf("%s: eight late decisions step by alpha to %0d (%0d)", name, eight_late, integrator));

    ok = 1'b1;
    for (int i = 0; i < 8; i++) begin
      previous = int'(integrator);
      decide(1'b1);
      if (previous - int'(integrator) != alpha) ok = 1'b0;
    end
    check(ok && int'(integrator) == 256 * ONE,
          $sformatf("%s: eight early decisions step back to 256.0 (%0d)", name, integrator));
    run = 1'b0;
  endtask

  task automatic case_latency();
    preset(2'd0, 256);
    decide(1'b0);
    expect_state(260 * ONE, 324, "latency: late decision applied");

    // changed after the falling edge, 100 ps ahead of edge k
    #(PERIOD - 101);
    early = 1'b1;
    next_edge();
    expect_state(264 * ONE, 328, "latency: decision changed before edge k is not used at edge k");
    next_edge();
    expect_state(260 * ONE, 196, "latency: decision changed before edge k reaches fine at edge k+1");

    // changed on the rising edge itself, as the detector does
    @(posedge clk);
    early <= 1'b0;
    #1;
    expect_state(256 * ONE, 192, "latency: decision updated on edge k is not used at edge k");
    check(fine === 9'd192, "latency: no hold race with the detector's update");
    next_edge();
    expect_state(260 * ONE, 324, "latency: decision updated on edge k reaches fine at edge k+1");
    run = 1'b0;
  endtask

  task automatic case_saturation();
    preset(2'd0, 510);
    decide(1'b0);
    expect_state(INTEGRATOR_MAX, 511, "saturation: top, 510 + 4 stops at 511 + 16383/16384");
    decide(1'b0);
    expect_state(INTEGRATOR_MAX, 511, "saturation: top, held with further late decisions");
    decide(1'b1);
    expect_state(INTEGRATOR_MAX - 4 * ONE, 443, "saturation: top, early decision leaves without wrap");

    preset(2'd0, 2);
    decide(1'b1);
    expect_state(0, 0, "saturation: bottom, 2 - 4 stops at 0");
    decide(1'b1);
    expect_state(0, 0, "saturation: bottom, held with further early decisions");
    decide(1'b0);
    expect_state(4 * ONE, 68, "saturation: bottom, late decision leaves without wrap");

    preset(2'd0, 500);
    decide(1'b0);
    expect_state(504 * ONE, 511, "saturation: fine clamps at 511 with the integrator inside");
    preset(2'd0, 30);
    decide(1'b1);
    expect_state(26 * ONE, 0, "saturation: fine clamps at 0 with the integrator inside");

    track_beta = 15'h7fff;
    track_alpha = 18'h3ffff;
    preset(2'd3, 490);
    decide(1'b0);
    expect_state(490 * ONE + 262143, 511, "saturation: largest tracking beta and alpha at the top");
    decide(1'b0);
    expect_state(INTEGRATOR_MAX, 511, "saturation: largest tracking alpha stops at the top");
    preset(2'd3, 10);
    decide(1'b1);
    expect_state(0, 0, "saturation: largest tracking alpha stops at the bottom");
    track_beta = 15'd64;
    track_alpha = 18'd512;
    run = 1'b0;
  endtask

  task automatic case_load();
    preset(2'd2, 256);
    decide(1'b0);
    decide(1'b0);
    decide(1'b0);
    expect_state(256 * ONE + 12288, 261, "load: fractional integrator before the load, fine dithered");

    early = 1'b0;
    load_fine = 9'd123;
    load = 1'b1;
    next_edge();
    load = 1'b0;
    expect_state(123 * ONE, 123, "load: overrides run and clears the fraction");
    decide(1'b1);
    expect_state(123 * ONE - 4096, 118, "load: loop continues from the loaded code");

    run = 1'b0;
    load_fine = 9'd400;
    load = 1'b1;
    next_edge();
    load = 1'b0;
    expect_state(400 * ONE, 400, "load: acts with run low");
  endtask

  task automatic case_hold();
    bit ok;

    preset(2'd0, 256);
    decide(1'b0);
    decide(1'b0);
    run = 1'b0;
    ok = 1'b1;
    for (int i = 0; i < 6; i++) begin
      decide(i % 2 == 0);
      if (integrator !== 23'(264 * ONE) || fine !== 9'd328) ok = 1'b0;
    end
    check(ok, "hold: integrator and fine held with run low");
    run = 1'b1;
    decide(1'b1);
    expect_state(260 * ONE, 196, "hold: loop resumes with the next decision");
    run = 1'b0;
  endtask

  task automatic case_gear_shift();
    // late 3, early 2, late 3, early 1 turns at 268, 260 and 272
    preset(2'd0, 256);
    repeat (3) decide(1'b0);
    repeat (2) decide(1'b1);
    repeat (3) decide(1'b0);
    decide(1'b1);
    expect_state(268 * ONE, 204, "gear shift: gear 0 before the shift");
    gear = 2'd1;
    decide(1'b1);
    expect_state(265 * ONE, 249, "gear shift: three reversals, mean of the last two (266) less alpha 1");

    // mean with an odd sum truncates
    track_alpha = 18'd1;
    track_beta = 15'd0;
    preset(2'd3, 256);
    repeat (3) decide(1'b0);
    decide(1'b1);
    decide(1'b0);
    track_beta = 15'd64;
    gear = 2'd2;
    decide(1'b0);
    expect_state(256 * ONE + 2 + 4096, 260, "gear shift: mean of 256+3/16384 and 256+2/16384 floors to 256+2/16384");
    track_alpha = 18'd512;
    track_beta = 15'd64;

    // one reversal keeps the present value
    preset(2'd1, 256);
    repeat (4) decide(1'b0);
    repeat (2) decide(1'b1);
    gear = 2'd2;
    decide(1'b0);
    expect_state(258 * ONE + 4096, 262, "gear shift: one reversal keeps the present value");

    // no reversal keeps the present value
    preset(2'd2, 256);
    repeat (5) decide(1'b0);
    gear = 2'd3;
    decide(1'b0);
    expect_state(257 * ONE + 4096 + 512, 258, "gear shift: no reversal keeps the present value");

    // load clears the history
    preset(2'd0, 256);
    decide(1'b0);
    decide(1'b0);
    decide(1'b1);
    decide(1'b0);
    early = 1'b0;
    load_fine = 9'd300;
    load = 1'b1;
    next_edge();
    load = 1'b0;
    decide(1'b0);
    decide(1'b0);
    decide(1'b1);
    gear = 2'd1;
    decide(1'b0);
    expect_state(305 * ONE, 321, "gear shift: load clears the history, one reversal since keeps");

    // history belongs to the gear that ends
    preset(2'd0, 256);
    repeat (3) decide(1'b0);
    repeat (2) decide(1'b1);
    decide(1'b0);
    gear = 2'd1;
    decide(1'b0);
    expect_state(265 * ONE, 281, "gear shift: two reversals in gear 0 load their mean 264");
    decide(1'b0);
    decide(1'b0);
    decide(1'b1);
    gear = 2'd2;
    decide(1'b1);
    expect_state(266 * ONE - 4096, 261, "gear shift: gear 0 history is not used by the next shift");

    // a change while held loads nothing
    preset(2'd0, 256);
    repeat (3) decide(1'b0);
    repeat (2) decide(1'b1);
    repeat (3) decide(1'b0);
    decide(1'b1);
    run = 1'b0;
    gear = 2'd1;
    next_edge();
    next_edge();
    expect_state(268 * ONE, 204, "gear shift: change with run low holds");
    run = 1'b1;
    decide(1'b0);
    expect_state(269 * ONE, 285, "gear shift: change with run low loads nothing when run returns");
    run = 1'b0;
  endtask

  // integrator held, proportional path and reversal history running
  task automatic case_hold_integral();
    bit ok;

    preset(2'd0, 256);
    hold_integral = 1'b1;
    decide(1'b0);
    expect_state(256 * ONE, 320, "held integrator: late decision moves fine by beta only");
    decide(1'b0);
    expect_state(256 * ONE, 320, "held integrator: second late decision adds nothing");
    decide(1'b1);
    expect_state(256 * ONE, 192, "held integrator: early decision moves fine by beta only");

    // the reversal output follows the falling-edge capture
    early = 1'b0;
    @(negedge clk);
    #1;
    ok = reversal === 1'b1;
    next_edge();
    early = 1'b0;
    @(negedge clk);
    #1;
    check(ok && reversal === 1'b0, "held integrator: reversal output high for a changed decision only");
    next_edge();

    // turning points recorded while held are the held value
    preset(2'd0, 300);
    hold_integral = 1'b1;
    decide(1'b0);
    decide(1'b1);
    decide(1'b0);
    hold_integral = 1'b0;
    gear = 2'd1;
    decide(1'b0);
    expect_state(301 * ONE, 317, "held integrator: shift starts from the held turning points");

    // released, the integrator steps by alpha again
    preset(2'd0, 256);
    hold_integral = 1'b1;
    decide(1'b0);
    hold_integral = 1'b0;
    decide(1'b0);
    expect_state(260 * ONE, 324, "held integrator: release steps by alpha on the next decision");

    // rails, run low and load
    preset(2'd0, 480);
    hold_integral = 1'b1;
    decide(1'b0);
    expect_state(480 * ONE, 511, "held integrator: fine clamps at 511");
    run = 1'b0;
    decide(1'b1);
    expect_state(480 * ONE, 511, "held integrator: nothing moves with run low");
    load_fine = 9'd77;
    load = 1'b1;
    decide(1'b1);
    load = 1'b0;
    expect_state(77 * ONE, 77, "held integrator: load still loads");
    early = 1'b0;
    @(negedge clk);
    #1;
    check(reversal === 1'b0, "held integrator: no reversal output after a load");
    next_edge();
    hold_integral = 1'b0;
  endtask

  // pull-in of a phase error from the lock code: held, the integrator stays
  // at the code, and integrating it winds past it by about
  // (alpha / beta) * phase / (0.33 ps a code)
  localparam real PULLIN_PS = 500.0;
  localparam int  PULLIN_CYCLES = 64;

  task automatic pull_in(input int lock_code, input bit held, output int reversal_cycle,
                         output real worst_codes, output int mismatches);
    real phase;
    bit  decision;

    preset(2'd0, lock_code);
    model_preset(lock_code, 0);
    hold_integral = held;
    phase = -PULLIN_PS;
    early = 1'b0;
    reversal_cycle = -1;
    worst_codes = 0.0;
    mismatches = 0;
    for (int cycle = 0; cycle < PULLIN_CYCLES && reversal_cycle < 0; cycle++) begin
      decision = early;
      @(posedge clk);
      phase = phase + ($itor(fine) - lock_code) * PS_PER_CODE;
      early <= phase > 0.0;
      #1;
      if (!held) model_step(decision, 0, 1'b0);
      if (!held && (integrator !== 23'(model_integrator) || fine !== 9'(model_fine))) mismatches++;
      if (held && integrator !== 23'(lock_code * ONE)) mismatches++;
      if (codes(integrator) - lock_code > worst_codes) worst_codes = codes(integrator) - lock_code;
      if (early) reversal_cycle = cycle;
    end
    hold_integral = 1'b0;
    run = 1'b0;
  endtask

  task automatic case_pull_in();
    int  held_cycle;
    int  free_cycle;
    int  held_mismatches;
    int  free_mismatches;
    real held_codes;
    real free_codes;

    pull_in(252, 1'b1, held_cycle, held_codes, held_mismatches);
    pull_in(252, 1'b0, free_cycle, free_codes, free_mismatches);
    $display("      %.0f ps late at lock code 252: held reverses at cycle %0d with the integrator %.2f codes off,",
             PULLIN_PS, held_cycle, held_codes);
    $display("      integrating reverses at cycle %0d after winding %.2f codes up", free_cycle, free_codes);
    check(held_cycle > 0 && held_mismatches == 0 && held_codes == 0.0,
          "pull-in: held integrator reverses with the integrator at the lock code");
    check(free_cycle > 0 && free_mismatches == 0 && free_codes > 30.0,
          "pull-in: integrating the same error winds the integrator more than 30 codes up");
  endtask

  // gain servo
  // the bench keeps its own dither sequence, from the reset value and the
  // polynomial, and advances it on every edge that runs with the dither on

  // the settled gear's window; the fast gears' first is 512 decisions
  localparam int SERVO_WINDOW = 4096;
  localparam int FAST_WINDOW = 512;
  localparam int REQUEST_EDGE = SERVO_WINDOW + 3;
  localparam int FAST_REQUEST_EDGE = FAST_WINDOW + 3;
  localparam int DITHER_EDGES = 64;
  localparam logic [63:0] DITHER_DECISIONS = 64'hA5C3_96E1_0F3C_5A72;

  logic [15:0] lfsr_model = 16'hACE1;
  logic [1:0]  pipe_model = 2'b00;

  function automatic logic [15:0] lfsr_next(input logic [15:0] value);
    return {value[0] ^ value[2] ^ value[3] ^ value[5], value[15:1]};
  endfunction

  function automatic int dither_of(input logic [15:0] value);
    int size;
    size = servo_gear == 3'd6 ? 32 : 128;
    return value[0] ? int'(track_beta) * size : -int'(track_beta) * size;
  endfunction

  task automatic servo_reset();
    run = 1'b0;
    rst_n = 1'b0;
    #10;
    rst_n = 1'b1;
    lfsr_model = 16'hACE1;
    pipe_model = 2'b00;
  endtask

  // one edge, with the requests sampled just ahead of it
  int last_size;

  task automatic servo_step(input bit is_early, output bit up, output bit down);
    bit active;

    active = servo && run && gear == 2'd3 && !load;
    early = is_early;
    @(posedge clk);
    up = servo_up;
    down = servo_down;
    if (servo_window) last_size = int'(servo_size);
    #1;
    if (active) begin
      pipe_model = {pipe_model[0], lfsr_model[0]};
      lfsr_model = lfsr_next(lfsr_model);
    end
  endtask

  // edges counted from 1 at the first with the dither on; sampling starts at
  // edge 3, and the first agreeing samples of every window take the dither
  // bit of two edges before as the decision, the rest its opposite
  task automatic servo_decisions(input int edges, input int agreeing, output string requests,
                                 input int window = SERVO_WINDOW);
    bit up;
    bit down;
    bit opposite;

    requests = "";
    last_size = -1;
    for (int edge_index = 1; edge_index <= edges; edge_index++) begin
      opposite = edge_index >= 3 && (edge_index - 3) % window >= agreeing;
      servo_step(pipe_model[1] ^ opposite, up, down);
      if (up) requests = {requests, $sformatf(" up %0d", edge_index)};
      if (down) requests = {requests, $sformatf(" down %0d", edge_index)};
    end
    if (requests == "") requests = " none";
  endtask

  task automatic case_servo_dither();
    int  trace [DITHER_EDGES];
    int  mismatches;
    bit  up;
    bit  down;
    bit  same;

    servo_reset();
    track_beta = 15'd512;
    track_alpha = 18'd512;

    // no dither outside the tracking gear, and none with run low
    preset(2'd2, 256);
    servo = 1'b1;
    servo_step(1'b0, up, down);
    expect_state(258 * ONE, 290, "servo: gear 2 adds no dither (beta 32, alpha 2)");
    preset(2'd3, 256);
    run = 1'b0;
    servo_step(1'b0, up, down);
    servo_step(1'b1, up, down);
    expect_state(256 * ONE, 256, "servo: run low holds the code with the servo on");
    run = 1'b1;

    // dither of beta/2 = 1 code on the proportional path only
    model_preset(256, 3);
    mismatches = 0;
    for (int i = 0; i < DITHER_EDGES; i++) begin
      model_step(DITHER_DECISIONS[i], 3, 1'b0, dither_of(lfsr_model));
      servo_step(DITHER_DECISIONS[i], up, down);
      trace[i] = int'(integrator);
      if (integrator !== 23'(model_integrator) || fine !== 9'(model_fine)) mismatches++;
      if (i == 0) expect_state(256 * ONE + 512, 259, "servo: first dither is +1 code with lfsr 16'hACE1 (256 + 1/32 + 2 + 1)");
      if (i == 1) expect_state(256 * ONE, 253, "servo: second dither is -1 code with lfsr 16'h5670 (256 - 2 - 1 + 1/32 carried)");
    end
    check(mismatches == 0,
          $sformatf("servo: %0d edges follow the polynomial's dither sequence (%0d mismatched)", DITHER_EDGES, mismatches));

    // the same decisions with the servo low
    servo = 1'b0;
    servo_reset();
    preset(2'd3, 256);
    model_preset(256, 3);
    mismatches = 0;
    same = 1'b1;
    for (int i = 0; i < DITHER_EDGES; i++) begin
      model_step(DITHER_DECISIONS[i], 3, 1'b0);
      servo_step(DITHER_DECISIONS[i], up, down);
      if (integrator !== 23'(model_integrator) || fine !== 9'(model_fine)) mismatches++;
      if (int'(integrator) != trace[i]) same = 1'b0;
      if (i == 0) expect_state(256 * ONE + 512, 258, "servo low: first edge has no dither (256 + 1/32 + 2)");
      if (i == 1) expect_state(256 * ONE, 254, "servo low: second edge has no dither (256 - 2 + 1/32 carried)");
    end
    check(mismatches == 0, $sformatf("servo low: proportional path without dither (%0d mismatched)", mismatches));
    check(same, "servo: the dither leaves the integrator alone");
    run = 1'b0;
    track_beta = 15'd64;
  endtask

  task automatic expect_requests(input string got, input string want, input string name);
    check(got == want, $sformatf("%s: requests%s (expected%s)", name, got, want));
  endtask

  task automatic case_servo_decisions();
    string requests;
    string down_once;
    string up_once;
    bit    up;
    bit    down;

    down_once = $sformatf(" down %0d", REQUEST_EDGE);
    up_once = $sformatf(" up %0d", REQUEST_EDGE);

    servo_reset();
    track_beta = 15'd512;
    track_alpha = 18'd512;
    servo_target = 8'd72;
    servo = 1'b1;

    preset(2'd3, 256);
    servo_decisions(2 * SERVO_WINDOW + 8, SERVO_WINDOW, requests);
    expect_requests(requests, $sformatf("%s down %0d", down_once, REQUEST_EDGE + SERVO_WINDOW),
                    "servo: correlation +4096 asks down at the end of each window");
    check(fine > 9'd240 && fine < 9'd272, $sformatf("servo: code stays near 256 over two windows (%0d)", fine));

    preset(2'd3, 256);
    servo_decisions(REQUEST_EDGE + 4, 0, requests);
    expect_requests(requests, up_once, "servo: correlation -4096 asks up");

    // 2192 agreeing and 1904 opposite, the last sample an opposite; the
    // settled window is four of 1024, so its target is four times the register
    preset(2'd3, 256);
    servo_decisions(REQUEST_EDGE + 4, 2192, requests);
    expect_requests(requests, " none", "servo: correlation 288 at target 72 asks nothing");
    servo_target = 8'd71;
    preset(2'd3, 256);
    servo_decisions(REQUEST_EDGE + 4, 2192, requests);
    expect_requests(requests, down_once, "servo: correlation 288 at target 71 asks down");
    servo_target = 8'd73;
    preset(2'd3, 256);
    servo_decisions(REQUEST_EDGE + 4, 2192, requests);
    expect_requests(requests, up_once, "servo: correlation 288 at target 73 asks up");
    servo_target = 8'd72;

    // a gear change, a load or run low in the middle of a window restarts it
    preset(2'd3, 256);
    servo_decisions(500, SERVO_WINDOW, requests);
    expect_requests(requests, " none", "servo: 500 edges before a gear change");
    gear = 2'd2;
    servo_step(1'b0, up, down);
    gear = 2'd3;
    servo_decisions(REQUEST_EDGE + 4, SERVO_WINDOW, requests);
    expect_requests(requests, down_once, "servo: gear change restarts the window");

    preset(2'd3, 256);
    servo_decisions(500, SERVO_WINDOW, requests);
    expect_requests(requests, " none", "servo: 500 edges before a load");
    load_fine = 9'd256;
    load = 1'b1;
    servo_step(1'b0, up, down);
    load = 1'b0;
    servo_decisions(REQUEST_EDGE + 4, SERVO_WINDOW, requests);
    expect_requests(requests, down_once, "servo: load restarts the window");

    preset(2'd3, 256);
    servo_decisions(500, SERVO_WINDOW, requests);
    expect_requests(requests, " none", "servo: 500 edges before run low");
    run = 1'b0;
    servo_step(1'b0, up, down);
    run = 1'b1;
    servo_decisions(REQUEST_EDGE + 4, SERVO_WINDOW, requests);
    expect_requests(requests, down_once, "servo: run low restarts the window");

    servo = 1'b0;
    run = 1'b0;
    track_beta = 15'd64;
  endtask

  // fast gear 0: 512 decisions, target 72 * 46 / 32 = 103, and a size by the
  // error against the larger of the correlation and the target
  task automatic expect_fast(input int agreeing, input string want, input int size, input string name);
    string requests;

    preset(2'd3, 256);
    servo_decisions(FAST_REQUEST_EDGE + 4, agreeing, requests, FAST_WINDOW);
    expect_requests(requests, want, name);
    check(last_size == size, $sformatf("%s: size %0d (expected %0d)", name, last_size, size));
  endtask

  task automatic case_servo_fast();
    string down_fast;
    string up_fast;
    bit    up;
    bit    down;
    int    mismatches;

    down_fast = $sformatf(" down %0d", FAST_REQUEST_EDGE);
    up_fast = $sformatf(" up %0d", FAST_REQUEST_EDGE);

    servo_reset();
    track_beta = 15'd512;
    track_alpha = 18'd512;
    servo_target = 8'd72;
    servo_gear = 3'd0;
    servo = 1'b1;

    // dither of twice the proportional step, 4 codes at beta 2
    preset(2'd3, 256);
    model_preset(256, 3);
    mismatches = 0;
    for (int i = 0; i < DITHER_EDGES; i++) begin
      model_step(DITHER_DECISIONS[i], 3, 1'b0, dither_of(lfsr_model));
      servo_step(DITHER_DECISIONS[i], up, down);
      if (integrator !== 23'(model_integrator) || fine !== 9'(model_fine)) mismatches++;
      if (i == 0) expect_state(256 * ONE + 512, 262, "fast servo: first dither is +4 codes (256 + 1/32 + 2 + 4)");
    end
    check(mismatches == 0, $sformatf("fast servo: %0d edges of the quadrupled dither (%0d mismatched)",
                                     DITHER_EDGES, mismatches));

    servo_reset();
    expect_fast(FAST_WINDOW, down_fast, 4, "fast servo: correlation 512 asks four eighths down");
    expect_fast(330, down_fast, 2, "fast servo: correlation 148 asks two eighths down");
    expect_fast(316, down_fast, 1, "fast servo: correlation 120 asks one eighth down");
    expect_fast(308, " none", 0, "fast servo: correlation 104 at target 103 is within a sixteenth");
    expect_fast(307, " none", 0, "fast servo: correlation 102 is within a sixteenth");
    expect_fast(304, up_fast, 1, "fast servo: correlation 96 asks one eighth up");
    expect_fast(291, up_fast, 2, "fast servo: correlation 70 asks two eighths up");
    expect_fast(256, up_fast, 4, "fast servo: correlation 0 asks four eighths up");

    servo_gear = 3'd6;
    servo = 1'b0;
    run = 1'b0;
    track_beta = 15'd64;
  endtask

  // watchdog
  initial begin
    #(PERIOD * 120000);
    failed++;
    $display("FAIL  watchdog: bench did not finish");
    $fatal(1, "watchdog");
  end

  initial begin
    case_reset();
    case_steps(2'd0, 4 * ONE, 324, 188, 288 * ONE, "gear 0 (beta 64, alpha 4)");
    case_steps(2'd1, ONE, 273, 239, 264 * ONE, "gear 1 (beta 16, alpha 1)");
    case_steps(2'd2, ONE / 4, 260, 251, 258 * ONE, "gear 2 (beta 4, alpha 1/4)");
    track_beta = 15'd512;
    case_steps(2'd3, 512, 258, 253, 256 * ONE + 4096, "tracking (beta 2, alpha 1/32)");
    track_beta = 15'd640;
    track_alpha = 18'd256;
    case_steps(2'd3, 256, 258, 253, 256 * ONE + 2048, "tracking (beta 2.5, alpha 1/64)");
    track_alpha = 18'd512;

    // acquisition gears follow the tracking beta
    track_beta = 15'd16;
    case_steps(2'd0, ONE, 273, 239, 264 * ONE, "gear 0 at tracking beta 1/16 (beta 16, alpha 1)");
    case_steps(2'd1, ONE / 4, 260, 251, 258 * ONE, "gear 1 at tracking beta 1/16 (beta 4, alpha 1/4)");
    track_beta = 15'd1600;
    case_steps(2'd0, 131068, 391, 120, 256 * ONE + 8 * 131068, "gear 0 at tracking beta 6.25 (beta clamps at 32767/256)");
    case_steps(2'd2, 102400, 362, 149, 256 * ONE + 8 * 102400, "gear 2 at tracking beta 6.25 (beta 100, alpha 102400/16384)");
    track_beta = 15'd64;
    case_latency();
    case_saturation();
    case_load();
    case_hold();
    case_gear_shift();
    case_hold_integral();
    case_pull_in();
    closed_loop(340.4, 256);
    closed_loop(171.6, 256);
    case_servo_dither();
    case_servo_decisions();
    case_reset_running();

    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
