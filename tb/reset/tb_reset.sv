`timescale 1ps/1ps

// rst_n is low from time zero with no falling edge, so only the clocked path
// of every reset can clear the registers; fcnt runs through the reset
module tb_reset;

  localparam int PERIOD = 4000;
  localparam int FCNT_PERIOD = 667;
  localparam int RESET_EDGES = 2;
  localparam int CYCLES = 16;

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
  always #(FCNT_PERIOD / 2) fcnt = ~fcnt;

  initial begin
    repeat (RESET_EDGES) @(posedge ref_clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // one register address a cycle, so that every read path is seen
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge ref_clk);
      #(PERIOD / 4);
      $display("%0d reg_rdata %b", cycle, reg_rdata);
      $display("%0d dco_en %b", cycle, dco_en);
      $display("%0d div_rstb %b", cycle, div_rstb);
      $display("%0d band %b", cycle, band);
      $display("%0d fine %b", cycle, fine);
      $display("%0d trim %b", cycle, trim);
      $display("%0d lock %b", cycle, lock);
      $display("%0d cal_fail %b", cycle, cal_fail);
      reg_addr = 4'(cycle);
    end

    $display("done");
    $finish;
  end

endmodule
