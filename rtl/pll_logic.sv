// rtl file names drop the okapi_ prefix of their modules
/* verilator lint_off DECLFILENAME */
module okapi_pll_logic
/* verilator lint_on DECLFILENAME */
  import okapi_pll_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        fcnt,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        dco_en,
  output logic        div_rstb,
  output logic [6:0]  band,
  output logic [8:0]  fine,
  output logic [3:0]  trim,
  output logic        lock,
  output logic        cal_fail
);

  // reset, asserted at once and released on the second ref_clk edge
  // the counter takes this reset too, so that it clears on the first ref_clk
  // edge even while fcnt is stopped
  logic [1:0] reset_sync;
  logic       core_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign core_rst_n = reset_sync[1];

  // frequency counter
  logic [11:0] count_ref;

  okapi_freq_counter counter (
    .fcnt_rst_n(core_rst_n),
    .clk       (ref_clk),
    .rst_n     (core_rst_n),
    .*
  );

  // registers
  logic        enable;
  logic        manual;
  logic        hold;
  logic [6:0]  band_manual;
  logic [8:0]  fine_manual;
  logic [7:0]  acq_cycles;
  logic [7:0]  drift_cycles;
  logic [3:0]  alpha_shift;
  logic [11:0] gain_target;
  logic [9:0]  band_step;
  logic [7:0]  servo_target;
  logic        servo_freeze;
  logic [14:0] track_beta;
  logic [17:0] track_alpha;
  logic        lol_clear;
  logic        band_step_write;
  logic [9:0]  band_step_learned;
  logic        band_guess_write;
  logic [9:0]  band_guess;
  logic        lol;
  state_t      state;
  logic [11:0] count;

  okapi_registers registers (
    .clk  (ref_clk),
    .rst_n(core_rst_n),
    .*
  );

  // sequencer and loop filter
  logic        run;
  logic [1:0]  gear;
  logic        load;
  logic [8:0]  load_fine;
  logic [8:0]  filter_fine;
  logic [22:0] integrator;
  logic        reversal;
  logic        hold_integral;
  logic        servo;
  logic [2:0]  servo_gear;
  logic        servo_window;
  logic        servo_up;
  logic        servo_down;
  logic [2:0]  servo_size;

  okapi_sequencer sequencer (
    .clk  (ref_clk),
    .rst_n(core_rst_n),
    .*
  );

  okapi_loop_filter #(
    .RESET_FINE(9'(START_FINE))
  ) filter (
    .clk  (ref_clk),
    .rst_n(core_rst_n),
    .fine (filter_fine),
    .*
  );

endmodule
