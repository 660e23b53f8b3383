// rtl file names drop the okapi_ prefix of their modules
/* verilator lint_off DECLFILENAME */
module okapi_loop_filter
/* verilator lint_on DECLFILENAME */
  import okapi_pll_pkg::*;
#(
  parameter logic [8:0] RESET_FINE = 9'd256
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        run,
  input  logic [1:0]  gear,
  input  logic [14:0] track_beta,
  input  logic [17:0] track_alpha,
  input  logic        load,
  input  logic [8:0]  load_fine,
  // instances that never pull in leave hold_integral unconnected
  input  logic        hold_integral = 1'b0,
  input  logic        servo = 1'b0,
  input  logic [7:0]  servo_target = 8'(SERVO_TARGET_DEFAULT),
  input  logic [2:0]  servo_gear = 3'(SERVO_FINAL_GEAR),
  output logic [8:0]  fine,
  output logic [22:0] integrator,
  output logic        reversal,
  output logic        servo_window,
  output logic        servo_up,
  output logic        servo_down,
  output logic [2:0]  servo_size
);

  localparam logic [22:0] INTEGRATOR_MAX = '1;

  // a run of SLEW_RUN equal decisions in the tracking gear multiplies alpha
  // by 2^SLEW_SHIFT, so that the integrator outruns a temperature drift
  // that the small tracking alpha alone cannot follow
  localparam int SLEW_RUN = 16;
  localparam int SLEW_SHIFT = 2;

  // gear table, beta with 8 and alpha with 14 fractional bits
  // the acquisition gears scale with the tracking beta, so that they keep
  // their width in hertz when the oscillator gain moves over the corners
  logic [22:0] beta_wide;
  logic [14:0] beta;

  always_comb begin
    case (gear)
      2'd0:    beta_wide = {track_beta, 8'd0};
      2'd1:    beta_wide = {2'd0, track_beta, 6'd0};
      2'd2:    beta_wide = {4'd0, track_beta, 4'd0};
      default: beta_wide = {8'd0, track_beta};
    endcase
  end

  assign beta = beta_wide[22:15] != 8'd0 ? 15'(BETA_MAX) : beta_wide[14:0];

  // the detector's latch changes just after the rising edge, so the decision
  // is taken on the falling edge, half a cycle away from any hold race
  logic early_captured;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) early_captured <= 1'b0;
    else        early_captured <= early;
  end

  // reversal history
  logic [1:0]  gear_last;
  logic        decision_valid;
  logic        early_last;
  logic [1:0]  reversals;
  logic [22:0] turn_last;
  logic [22:0] turn_previous;

  logic        shift;
  logic [22:0] turn_mean;

  assign shift    = gear != gear_last;
  assign reversal = decision_valid && (early_captured != early_last);

  // runs of equal decisions
  logic [4:0]  run_count;
  logic [4:0]  run_count_next;

  assign run_count_next = !decision_valid || reversal  ? 5'd1
                        : run_count == 5'(SLEW_RUN)    ? run_count
                        :                                run_count + 5'd1;

  // floor of the mean, summed from halves so that no carry bit is needed
  assign turn_mean = (turn_last >> 1) + (turn_previous >> 1)
                   + {22'd0, turn_last[0] & turn_previous[0]};

  // gain servo
  // in the tracking gear a pseudo-random dither of half the proportional
  // step is added to the code, and the decision two edges later is compared
  // with it: their correlation is the loop gain normalised to the noise the
  // detector sees, a fraction SERVO_TARGET/1024 of the time at the target
  // bandwidth. The fast gears quadruple the dither and ask for a step of
  // one, two or four eighths of beta by the size of the error. A window's
  // correlation is held at its last sample and judged on the next edge,
  // which takes the comparisons off the half-cycle path from the decision
  logic        dither_active;
  logic        fast;
  logic [15:0] lfsr;
  logic [1:0]  dither_pipe;
  logic [1:0]  dither_valid;
  logic signed [13:0] correlation;
  logic signed [13:0] correlation_next;
  logic [11:0] samples;
  logic [12:0] samples_next;
  logic [3:0]  window_log;
  logic [13:0] target_scaled;
  logic [13:0] target;
  logic        sample;
  logic        window_end;
  logic        window_done;
  logic signed [13:0] correlation_done;
  logic signed [15:0] error;
  logic [15:0] error_size;
  logic [13:0] scale;
  logic [19:0] error_16;

  assign dither_active    = servo && run && gear == 2'd3 && !load;
  assign fast             = servo_gear != 3'(SERVO_FINAL_GEAR);
  assign window_log       = servo_window_log(servo_gear);
  assign sample           = dither_active && dither_valid[1];
  assign correlation_next = early_captured == dither_pipe[1] ? correlation + 14'sd1 : correlation - 14'sd1;
  assign samples_next     = {1'b0, samples} + 13'd1;
  assign window_end       = sample && samples_next == 13'd1 << window_log;

  // target at the window's length, the fast gears' in sixteenths
  assign target_scaled = fast ? 14'(servo_target) * 14'(SERVO_FAST_GAIN) : {2'd0, servo_target, 4'd0};
  assign target        = target_scaled >> (4'd14 - window_log);

  // error in sixteenths of the larger of the correlation and the target
  assign error      = $signed({2'b00, target}) - $signed({{2{correlation_done[13]}}, correlation_done});
  assign error_size = error < 0 ? 16'(-error) : 16'(error);
  assign scale      = correlation_done > $signed(target) ? 14'(correlation_done) : target;
  assign error_16   = {error_size, 4'd0};
  assign servo_size = !fast                                  ? 3'd1
                    : error_16 >= 20'(scale) * 20'd6         ? 3'd4
                    : error_16 >= 20'(scale) * 20'd3         ? 3'd2
                    : error_16 >= 20'(scale)                 ? 3'd1
                    :                                          3'd0;

  assign servo_window = window_done;
  assign servo_up     = window_done && error > 0 && servo_size != 3'd0;
  assign servo_down   = window_done && error < 0 && servo_size != 3'd0;

  // integrator and proportional path
  // the decision arrives half a cycle before the edge, so the step is worked
  // out from the registers for either decision and the decision only picks
  logic [22:0]        base;
  logic signed [24:0] beta_step;
  logic signed [24:0] dither_step;
  logic signed [24:0] offset_late;
  logic signed [24:0] offset_early;
  logic [22:0]        integrator_next;
  logic [8:0]         fine_next;
  logic [13:0]        residue;
  logic [13:0]        residue_next;
  logic [22:0]        integrator_side [2];
  logic [8:0]         fine_side [2];
  logic [13:0]        residue_side [2];

  // a shift starts the next gear from the mean of the last two turning points
  // rather than a window mean, which would still hold part of the slew
  assign base        = (shift && reversals == 2'd2) ? turn_mean : integrator;
  assign beta_step   = $signed({4'd0, beta, 6'd0});
  assign dither_step = !dither_active ? '0
                     : fast && lfsr[0] ? $signed({3'd0, beta, 7'd0})
                     : fast            ? -$signed({3'd0, beta, 7'd0})
                     : lfsr[0]         ? $signed({5'd0, beta, 5'd0})
                     :                   -$signed({5'd0, beta, 5'd0});

  // first-order sigma-delta on the fraction, so that a tracking beta below
  // one code still moves the oscillator on average
  assign offset_late  = beta_step + dither_step + $signed({11'd0, residue});
  assign offset_early = dither_step - beta_step + $signed({11'd0, residue});

  for (genvar side = 0; side < 2; side++) begin : decided
    localparam logic EARLY = side == 1;

    logic [4:0]         run_here;
    logic               slewing;
    logic [19:0]        alpha;
    logic signed [24:0] integrator_sum;
    logic [22:0]        integrator_step;
    logic [22:0]        integrator_here;
    logic signed [24:0] dithered;

    assign run_here = !decision_valid || EARLY != early_last ? 5'd1
                    : run_count == 5'(SLEW_RUN)              ? run_count
                    :                                          run_count + 5'd1;
    assign slewing  = gear == 2'd3 && run_here == 5'(SLEW_RUN);

    always_comb begin
      if (gear != 2'd3) alpha = {3'd0, beta, 2'b00};
      else if (slewing) alpha = {2'd0, track_alpha} << SLEW_SHIFT;
      else              alpha = {2'd0, track_alpha};
    end

    assign integrator_sum  = EARLY ? $signed({2'b00, base}) - $signed({5'd0, alpha})
                                   : $signed({2'b00, base}) + $signed({5'd0, alpha});
    assign integrator_step = integrator_sum < 0             ? '0
                           : integrator_sum[24:23] != 2'b00 ? INTEGRATOR_MAX
                           :                                  integrator_sum[22:0];

    // a held integrator leaves the proportional path alone, so the phase is
    // pulled in without winding the frequency up
    assign integrator_here = hold_integral ? integrator : integrator_step;

    assign dithered            = $signed({2'b00, integrator_here}) + (EARLY ? offset_early : offset_late);
    assign integrator_side[side] = integrator_here;
    assign fine_side[side]     = dithered < 0               ? '0
                               : dithered[24:23] != 2'b00   ? '1
                               :                              dithered[22:FRACTION];
    assign residue_side[side]  = dithered < 0 || dithered[24:23] != 2'b00 ? '0 : dithered[FRACTION-1:0];
  end

  assign integrator_next = integrator_side[early_captured];
  assign fine_next       = fine_side[early_captured];
  assign residue_next    = residue_side[early_captured];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator     <= {RESET_FINE, 14'd0};
      fine           <= RESET_FINE;
      gear_last      <= 2'd0;
      decision_valid <= 1'b0;
      early_last     <= 1'b0;
      reversals      <= 2'd0;
      turn_last      <= '0;
      turn_previous  <= '0;
      residue        <= '0;
      run_count      <= '0;
    end else if (load) begin
      integrator     <= {load_fine, 14'd0};
      fine           <= load_fine;
      residue        <= '0;
      run_count      <= '0;
      gear_last      <= gear;
      decision_valid <= 1'b0;
      reversals      <= 2'd0;
    end else begin
      gear_last <= gear;

      if (run) begin
        integrator     <= integrator_next;
        fine           <= fine_next;
        residue        <= residue_next;
        run_count      <= run_count_next;
        decision_valid <= 1'b1;
        early_last     <= early_captured;

        // the decision on the shift edge opens the new gear's history
        if (shift) begin
          reversals <= 2'd0;
        end else if (reversal) begin
          // a turning point is the value before the reversing step
          turn_previous <= turn_last;
          turn_last     <= integrator;
          if (reversals != 2'd2) reversals <= reversals + 2'd1;
        end
      end else if (shift) begin
        // a gear changed while held loads nothing, but the old history no
        // longer belongs to the gear in use
        decision_valid <= 1'b0;
        reversals      <= 2'd0;
      end
    end
  end

  // a finished window, whatever the dither does next
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_done      <= 1'b0;
      correlation_done <= '0;
    end else begin
      window_done <= window_end;
      if (window_end) correlation_done <= correlation_next;
    end
  end

  // servo window, cleared whenever the dither stops
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr         <= 16'hACE1;
      dither_pipe  <= '0;
      dither_valid <= '0;
      correlation  <= '0;
      samples      <= '0;
    end else if (!dither_active) begin
      dither_valid <= '0;
      correlation  <= '0;
      samples      <= '0;
    end else begin
      lfsr         <= {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
      dither_pipe  <= {dither_pipe[0], lfsr[0]};
      dither_valid <= {dither_valid[0], 1'b1};
      if (window_end) begin
        correlation <= '0;
        samples     <= '0;
      end else if (sample) begin
        correlation <= correlation_next;
        samples     <= samples_next[11:0];
      end
    end
  end

endmodule
