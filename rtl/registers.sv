// rtl file names drop the okapi_ prefix of their modules
/* verilator lint_off DECLFILENAME */
module okapi_registers
/* verilator lint_on DECLFILENAME */
  import okapi_pll_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  // bus
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  // control
  output logic        enable,
  output logic        manual,
  output logic        hold,
  output logic [6:0]  band_manual,
  output logic [8:0]  fine_manual,
  output logic [7:0]  acq_cycles,
  output logic [7:0]  drift_cycles,
  output logic [3:0]  alpha_shift,
  output logic [11:0] gain_target,
  output logic [9:0]  band_step,
  output logic [3:0]  trim,
  output logic [7:0]  servo_target,
  output logic        servo_freeze,
  output logic        lol_clear,

  // status
  input  logic        band_step_write,
  input  logic [9:0]  band_step_learned,
  input  logic        band_guess_write,
  input  logic [9:0]  band_guess,
  input  logic        lock,
  input  logic        lol,
  input  logic        cal_fail,
  input  state_t      state,
  input  logic [6:0]  band,
  input  logic [8:0]  fine,
  input  logic [11:0] count,
  input  logic [14:0] track_beta
);

  logic [2:0]  ctrl;
  logic [15:0] acq_gears;
  logic [7:0]  track_gear;
  logic [8:0]  servo_control;

  logic write_ctrl;
  logic write_band_manual;
  logic write_fine_manual;
  logic write_acq_gears;
  logic write_track_gear;
  logic write_gain_target;
  logic write_band_step;
  logic write_trim;
  logic write_servo;

  assign write_ctrl        = reg_we && reg_addr == 4'(ADDR_CTRL);
  assign write_band_manual = reg_we && reg_addr == 4'(ADDR_BAND_MANUAL);
  assign write_fine_manual = reg_we && reg_addr == 4'(ADDR_FINE_MANUAL);
  assign write_acq_gears   = reg_we && reg_addr == 4'(ADDR_ACQ_GEARS);
  assign write_track_gear  = reg_we && reg_addr == 4'(ADDR_TRACK_GEAR);
  assign write_gain_target = reg_we && reg_addr == 4'(ADDR_GAIN_TARGET);
  assign write_band_step   = reg_we && reg_addr == 4'(ADDR_BAND_STEP);
  assign write_trim        = reg_we && reg_addr == 4'(ADDR_TRIM);
  assign write_servo       = reg_we && reg_addr == 4'(ADDR_SERVO);

  // the sequencer sets lol on the same edge ahead of a clear
  assign lol_clear = reg_we && reg_addr == 4'(ADDR_STATUS) && reg_wdata[1];

  // read-write registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl        <= '0;
      band_manual <= 7'(BAND_MANUAL_DEFAULT);
      fine_manual <= 9'(FINE_MANUAL_DEFAULT);
      acq_gears   <= {8'(DRIFT_CYCLES_DEFAULT), 8'(ACQ_CYCLES_DEFAULT)};
      track_gear  <= 8'(TRACK_SHIFT_DEFAULT);
      gain_target <= 12'(GAIN_TARGET_DEFAULT);
      band_step   <= 10'(BAND_STEP_DEFAULT);
      trim        <= 4'(TRIM_DEFAULT);
      servo_control <= 9'(SERVO_TARGET_DEFAULT);
    end else begin
      if (write_ctrl)        ctrl        <= reg_wdata[2:0];
      if (write_band_manual) band_manual <= reg_wdata[6:0];
      if (write_fine_manual) fine_manual <= reg_wdata[8:0];
      if (write_acq_gears)   acq_gears   <= reg_wdata;
      if (write_track_gear)  track_gear  <= reg_wdata[7:0];
      if (write_gain_target) gain_target <= reg_wdata[11:0];
      if (write_trim)        trim        <= reg_wdata[3:0];
      if (write_servo)       servo_control <= reg_wdata[8:0];

      // the sequencer's band steps override a bus write on the same edge
      if (band_step_write)       band_step <= band_step_learned;
      else if (band_guess_write) band_step <= band_guess;
      else if (write_band_step)  band_step <= reg_wdata[9:0];
    end
  end

  assign enable       = ctrl[0];
  assign manual       = ctrl[1];
  assign hold         = ctrl[2];
  assign acq_cycles   = acq_gears[7:0];
  assign drift_cycles = acq_gears[15:8];
  assign alpha_shift  = track_gear[3:0];
  assign servo_target = servo_control[7:0];
  assign servo_freeze = servo_control[8];

  // read port
  logic [15:0] read_value;

  always_comb begin
    case (reg_addr)
      4'(ADDR_CTRL):        read_value = {13'd0, ctrl};
      4'(ADDR_BAND_MANUAL): read_value = {9'd0, band_manual};
      4'(ADDR_FINE_MANUAL): read_value = {7'd0, fine_manual};
      4'(ADDR_ACQ_GEARS):   read_value = acq_gears;
      4'(ADDR_TRACK_GEAR):  read_value = {8'd0, track_gear};
      4'(ADDR_GAIN_TARGET): read_value = {4'd0, gain_target};
      4'(ADDR_BAND_STEP):   read_value = {6'd0, band_step};
      4'(ADDR_TRIM):        read_value = {12'd0, trim};
      4'(ADDR_STATUS):      read_value = {9'd0, state, 1'b0, cal_fail, lol, lock};
      4'(ADDR_BAND):        read_value = {9'd0, band};
      4'(ADDR_FINE):        read_value = {7'd0, fine};
      4'(ADDR_COUNT):       read_value = {4'd0, count};
      4'(ADDR_SERVO):       read_value = {7'd0, servo_control};
      4'(ADDR_BETA):        read_value = {1'b0, track_beta};
      default:              read_value = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else        reg_rdata <= read_value;
  end

endmodule
