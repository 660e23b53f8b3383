`timescale 1ps/1ps

// replays a per-cycle stimulus file into okapi_pll_logic and writes what
// every output holds after each rising edge
// stimulus line k covers the cycle that ends on the k-th edge after the reset
// release: early we addr wdata edges t1 .. tn (fcnt rise times in ps from the
// edge that opens the cycle)
module tb_twin;

  localparam int PERIOD = 4000;
  localparam int PULSE = 50;
  localparam int MAX_EDGES = 32;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic        fcnt = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        dco_en;
  logic        div_rstb;
  logic [6:0]  band;
  logic [8:0]  fine;
  logic [3:0]  trim;
  logic        lock;
  logic        cal_fail;

  okapi_pll_logic dut (.*);

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  string stimulus_path;
  string output_path;
  int    stimulus;
  int    results;
  int    cycle;
  int    fields;
  int    early_value;
  int    we_value;
  int    addr_value;
  int    wdata_value;
  int    edges;
  int    times [MAX_EDGES];
  int    elapsed;
  logic [1:0] gear_presented;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus=FILE");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "no +output=FILE");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", stimulus_path);
    results = $fopen(output_path, "w");
    if (results == 0) $fatal(1, "cannot open %s", output_path);

    // reset over two edges, then two more for the internal release
    @(posedge ref_clk);
    @(posedge ref_clk);
    #1000 rst_n = 1'b1;
    @(posedge ref_clk);
    @(posedge ref_clk);
    #1;

    cycle = 0;
    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %d %d %d %d", early_value, we_value, addr_value, wdata_value, edges);
      if (fields <= 0) break;
      if (fields != 5) $fatal(1, "stimulus line %0d has %0d fields", cycle, fields);
      if (edges < 0 || edges > MAX_EDGES) $fatal(1, "stimulus line %0d has %0d edges", cycle, edges);
      for (int i = 0; i < edges; i++) begin
        if ($fscanf(stimulus, "%d", times[i]) != 1) $fatal(1, "stimulus line %0d lacks edge %0d", cycle, i);
        if (times[i] < 2 || times[i] > PERIOD - 2 * PULSE || (i > 0 && times[i] < times[i - 1] + 2 * PULSE))
          $fatal(1, "stimulus line %0d edge %0d at %0d ps", cycle, i, times[i]);
      end

      early     = early_value[0];
      reg_we    = we_value[0];
      reg_addr  = addr_value[3:0];
      reg_wdata = wdata_value[15:0];

      // fcnt pulses, times from the edge one picosecond back
      elapsed = 1;
      for (int i = 0; i < edges; i++) begin
        #(times[i] - elapsed) fcnt = 1'b1;
        #PULSE fcnt = 1'b0;
        elapsed = times[i] + PULSE;
      end

      #(PERIOD - 1 - elapsed);
      gear_presented = dut.gear;
      @(posedge ref_clk);
      #1;
      $fdisplay(results, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                cycle, band, fine, dco_en, div_rstb, lock, cal_fail, trim, reg_rdata,
                dut.state, dut.lol, gear_presented, dut.count);
      cycle++;
    end

    $fclose(results);
    $display("cycles %0d", cycle);
    $finish;
  end

endmodule
