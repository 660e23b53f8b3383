`timescale 1ps/1ps

// ngspice maps a d_cosim port list onto a vector msb first, so the deck lists
// the output as fine8 down to fine0
module okapi_lock_logic #(
  parameter int START_FINE = 256,
  // a start between two codes, in 1/1024 of a code above START_FINE
  parameter int START_FRACTION = 0,
  parameter int TRACK_BETA = 512,
  parameter int TRACK_ALPHA = 512
) (
  input  logic       ref_clk,
  input  logic       early,
  input  logic       rst_n,
  output logic [8:0] fine
);

  initial begin
    if (START_FINE < 0 || START_FINE > 511) $fatal(1, "START_FINE %0d is outside 0 to 511", START_FINE);
    if (START_FRACTION < 0 || START_FRACTION > 1023 || (START_FINE == 511 && START_FRACTION != 0))
      $fatal(1, "START_FRACTION %0d is outside 0 to 1023, or above code 511", START_FRACTION);
    if (TRACK_BETA < 0 || TRACK_BETA > 32767) $fatal(1, "TRACK_BETA %0d is outside 0 to 32767", TRACK_BETA);
    if (TRACK_ALPHA < 0 || TRACK_ALPHA > 262143) $fatal(1, "TRACK_ALPHA %0d is outside 0 to 262143", TRACK_ALPHA);
  end

  // power-on reset
  // every register starts at x and ngspice may set rst_n low before the
  // filter waits on it, so a pulse at 1 ps resets the filter whatever rst_n
  // does at time 0
  logic power_on_done = 1'b0;
  logic power_on_reset = 1'b0;

  initial begin
    #1 power_on_reset = 1'b1;
    #1 power_on_done = 1'b1;
    power_on_reset = 1'b0;
  end

  logic       core_rst_n;
  logic [8:0] core_fine;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [22:0] core_integrator;
  logic        core_reversal;
  logic        core_servo_up;
  logic        core_servo_down;
  /* verilator lint_on UNUSEDSIGNAL */

  assign core_rst_n = power_on_done ? rst_n === 1'b1 : !power_on_reset;

  // hold the loop until a falling edge after the release has captured a
  // detector decision, because the one held in reset is not a measurement
  logic decision_ready;

  always_ff @(negedge ref_clk or negedge core_rst_n) begin
    if (!core_rst_n) decision_ready <= 1'b0;
    else             decision_ready <= 1'b1;
  end

  okapi_loop_filter #(
    .RESET_FINE(9'(START_FINE))
  ) filter (
    .clk          (ref_clk),
    .rst_n        (core_rst_n),
    .early        (early),
    .run          (decision_ready),
    .gear         (2'd3),
    .track_beta   (15'(TRACK_BETA)),
    .track_alpha  (18'(TRACK_ALPHA)),
    .load         (1'b0),
    .load_fine    (9'd0),
    .hold_integral(1'b0),
    // the gain servo held, as with SERVO bit 8 set: no dither, no steps
    .servo        (1'b0),
    .servo_target (8'd0),
    .fine         (core_fine),
    .integrator   (core_integrator),
    .reversal     (core_reversal),
    .servo_up     (core_servo_up),
    .servo_down   (core_servo_down)
  );

  // the filter resets to the whole start code; when the reset is released
  // the integrator takes the fraction as well, and it holds it until the
  // first edge that runs the filter, so the sigma-delta starts the code
  // between START_FINE and START_FINE + 1 on average
  initial begin
    if (START_FRACTION != 0) begin
      wait (power_on_done);
      forever begin
        @(posedge core_rst_n);
        force filter.integrator = {9'(START_FINE), 10'(START_FRACTION), 4'd0};
        #1 release filter.integrator;
      end
    end
  end

  // the start code reaches ngspice from time 0, before the filter is reset
  assign fine = power_on_done && rst_n === 1'b1 ? core_fine : 9'(START_FINE);

endmodule
