`timescale 1ps/1fs

// closes okapi_pll_logic around a behavioural oscillator, dividers and
// detector, runs it to lock from reset, and dumps the design's activity over
// DUMP_CYCLES reference cycles of the locked state into +vcd=FILE
// it serves the RTL and the synthesised netlist alike, since it reaches only
// the top-level ports
module tb_power_activity;

  localparam real PERIOD = 4000.0;
  localparam int  LOCK_LIMIT = 4000;
  localparam int  SETTLE_CYCLES = 64;
  localparam int  DUMP_CYCLES = 256;
  localparam real EARLY_DELAY = 50.0;

  // tuning near the dco bench at tt and 25 C: 6.008 GHz at band 35 and fine
  // 256, a period 2.21 ps longer for each band up, and 0.6 MHz a fine code
  localparam real BAND_PERIOD = 166.44;
  localparam real BAND_SLOPE = 2.21;
  localparam int  BAND_CENTRE = 35;
  localparam real FINE_GAIN = 1.0e-4;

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

  // oscillator
  logic dco = 1'b0;
  real  period;

  always @* begin
    period = (BAND_PERIOD + BAND_SLOPE * (real'(band) - BAND_CENTRE))
             / (1.0 + FINE_GAIN * (real'(fine) - 256.0));
  end

  initial begin
    forever begin
      if (dco_en === 1'b1) #(period / 2) dco = ~dco;
      else begin
        dco = 1'b0;
        @(posedge dco_en);
      end
    end
  end

  // dividers: fcnt is the dco over 4, fdiv over 24, both held in reset
  int  dco_count = 0;
  real divider_edge = 0.0;

  always @(posedge dco) begin
    if (div_rstb !== 1'b1) begin
      dco_count = 0;
      fcnt <= 1'b0;
    end else begin
      dco_count = (dco_count + 1) % 24;
      if (dco_count % 2 == 0) fcnt <= ~fcnt;
      if (dco_count == 0) divider_edge = $realtime;
    end
  end

  // detector: early when the last divider edge is less than half a period old
  always @(posedge ref_clk) early <= #(EARLY_DELAY) ($realtime - divider_edge) < PERIOD / 2;

  string vcd_path;
  int    cycle;
  int    locked_at;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_path)) $fatal(1, "no +vcd=FILE");

    // reset, then enable on the register port
    repeat (4) @(posedge ref_clk);
    #1000 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1 reg_addr = 4'd0;
    reg_wdata = 16'd1;
    reg_we = 1'b1;
    @(posedge ref_clk);
    #1 reg_we = 1'b0;
    reg_addr = 4'd8;
    reg_wdata = '0;

    cycle = 0;
    while (lock !== 1'b1 && cycle < LOCK_LIMIT) begin
      @(posedge ref_clk);
      if (cal_fail === 1'b1) $fatal(1, "calibration failed at cycle %0d", cycle);
      cycle++;
    end
    if (lock !== 1'b1) $fatal(1, "no lock in %0d cycles", LOCK_LIMIT);
    locked_at = cycle;
    repeat (SETTLE_CYCLES) @(posedge ref_clk);

    // activity of the locked state only, on whole reference cycles
    #1;
    $dumpfile(vcd_path);
    $dumpvars(0, dut);
    for (int i = 0; i < DUMP_CYCLES; i++) begin
      @(posedge ref_clk);
      if (lock !== 1'b1) $fatal(1, "lock lost %0d cycles into the dump", i);
    end
    #1;
    $dumpflush;
    $display("locked at cycle %0d, band %0d, fine %0d, dumped %0d cycles", locked_at, band, fine, DUMP_CYCLES);
    $finish;
  end

endmodule
