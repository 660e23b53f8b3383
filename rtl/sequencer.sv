// rtl file names drop the okapi_ prefix of their modules
/* verilator lint_off DECLFILENAME */
module okapi_sequencer
/* verilator lint_on DECLFILENAME */
  import okapi_pll_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  // registers
  input  logic        enable,
  input  logic        manual,
  input  logic        hold,
  input  logic [6:0]  band_manual,
  input  logic [8:0]  fine_manual,
  input  logic [7:0]  acq_cycles,
  input  logic [7:0]  drift_cycles,
  input  logic [3:0]  alpha_shift,
  input  logic [11:0] gain_target,
  input  logic [9:0]  band_step,
  input  logic        servo_freeze,
  input  logic        lol_clear,
  output logic        band_step_write,
  output logic [9:0]  band_step_learned,
  output logic        band_guess_write,
  output logic [9:0]  band_guess,

  // counter and loop filter
  input  logic [11:0] count_ref,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [22:0] integrator,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic [8:0]  filter_fine,
  input  logic        reversal,
  input  logic        servo_window,
  input  logic        servo_up,
  input  logic        servo_down,
  input  logic [2:0]  servo_size,
  output logic        run,
  output logic        servo,
  output logic [2:0]  servo_gear,
  output logic        hold_integral,
  output logic [1:0]  gear,
  output logic        load,
  output logic [8:0]  load_fine,
  output logic [14:0] track_beta,
  output logic [17:0] track_alpha,

  // outputs and status
  output state_t      state,
  output logic        dco_en,
  output logic        div_rstb,
  output logic [6:0]  band,
  output logic [8:0]  fine,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic [11:0] count
);

  localparam int SEARCH_END = COUNT_SETTLE + SEARCH_WINDOW;
  localparam int GAIN_END = COUNT_SETTLE + GAIN_WINDOW;
  localparam int RUN_START = RESTART_CYCLES + DECISION_DELAY;
  localparam int SEARCH_TRIALS = 7;

  // state registers
  logic [10:0] timer;
  logic [1:0]  attempts;
  logic [2:0]  trial;
  logic [6:0]  result;
  logic [11:0] keep_count;
  logic [11:0] drop_count;
  logic [11:0] sample;
  logic [8:0]  code_fine;
  logic        pulling;
  logic        probing;
  logic        returning;
  logic [1:0]  good_windows;
  logic        window_marked;
  logic signed [1:0] window_error;
  logic signed [2:0] phase_sum;
  logic [4:0]  dwell;
  logic        dwell_high;
  logic        moving;
  logic        move_down;
  logic [9:0]  move_timer;
  logic [2:0]  move_run;
  logic        escalated;
  logic [8:0]  fine_before;

  state_t      state_next;
  logic [10:0] timer_next;
  logic [1:0]  attempts_next;
  logic [2:0]  trial_next;
  logic [6:0]  result_next;
  logic [11:0] keep_count_next;
  logic [11:0] drop_count_next;
  logic [11:0] sample_next;
  logic [8:0]  code_fine_next;
  logic        pulling_next;
  logic        probing_next;
  logic        returning_next;
  logic [1:0]  good_windows_next;
  logic        window_marked_next;
  logic signed [1:0] window_error_next;
  logic signed [2:0] phase_sum_next;
  logic [4:0]  dwell_next;
  logic        dwell_high_next;
  logic        moving_next;
  logic        move_down_next;
  logic [9:0]  move_timer_next;
  logic [2:0]  move_run_next;
  logic        escalated_next;
  logic [8:0]  fine_before_next;
  logic        dco_en_next;
  logic        div_rstb_next;
  logic [6:0]  band_next;
  logic        lock_next;
  logic        lol_set;
  logic        cal_fail_next;
  logic [11:0] count_next;
  logic [14:0] track_beta_next;
  logic [17:0] track_alpha_next;
  logic [14:0] beta_counted;
  logic [14:0] beta_counted_next;

  // the loop filter drives fine while it runs the loop
  logic filter_active;

  assign filter_active = state == STATE_ACQUIRE || state == STATE_TRACK || state == STATE_LOCKED;
  assign fine = filter_active ? filter_fine : code_fine;

  // edge index within the phase, 0 on the entry edge
  logic [10:0] step;
  logic [9:0]  move_step;

  assign step      = timer + 11'd1;
  assign move_step = move_timer + 10'd1;

  // count since the start sample
  logic [11:0]        count_now;
  logic signed [13:0] search_error;
  logic [13:0]        search_error_abs;
  logic signed [13:0] lock_error;
  logic [13:0]        lock_error_abs;

  assign count_now        = count_ref - sample;
  assign search_error     = $signed({2'b00, count_now}) - 14'(SEARCH_TARGET);
  assign search_error_abs = search_error < 0 ? 14'(-search_error) : 14'(search_error);
  assign lock_error       = $signed({2'b00, count_now}) - 14'(LOCK_TARGET);
  assign lock_error_abs   = lock_error < 0 ? 14'(-lock_error) : 14'(lock_error);

  // last search trial and band choice
  logic [6:0]         result_last;
  logic [11:0]        keep_last;
  logic [11:0]        drop_last;
  logic signed [13:0] keep_error;
  logic signed [13:0] drop_error;
  logic [13:0]        keep_error_abs;
  logic [13:0]        drop_error_abs;
  logic [6:0]         chosen_band;

  assign result_last = count_now > 12'(SEARCH_TARGET) ? band : result;
  assign keep_last   = count_now > 12'(SEARCH_TARGET) ? count_now : keep_count;
  assign drop_last   = count_now > 12'(SEARCH_TARGET) ? drop_count : count_now;

  assign keep_error     = $signed({2'b00, keep_last}) - 14'(SEARCH_TARGET);
  assign drop_error     = $signed({2'b00, drop_last}) - 14'(SEARCH_TARGET);
  assign keep_error_abs = keep_error < 0 ? 14'(-keep_error) : 14'(keep_error);
  assign drop_error_abs = drop_error < 0 ? 14'(-drop_error) : 14'(drop_error);

  always_comb begin
    if (result_last == 7'd127)              chosen_band = 7'd127;
    else if (result_last == 7'd0)           chosen_band = 7'd0;
    else if (drop_error_abs < keep_error_abs) chosen_band = result_last + 7'd1;
    else                                    chosen_band = result_last;
  end

  // tracking gains from the oscillator gain
  // beta = 16 * GAIN_TARGET / spread, rounded, the fine preset and the band
  // step guess are long divisions of one quotient bit a cycle after the
  // second gain count, because a divider in a single cycle does not meet the
  // reference period at the slow corner
  localparam int BETA_BITS = 18;
  localparam int PRESET_BITS = 9;
  localparam int GUESS_BITS = 10;

  logic signed [12:0] spread;
  logic [11:0]        divisor;
  logic [12:0]        beta_remainder;
  logic [17:0]        beta_quotient;
  logic [12:0]        preset_remainder;
  logic [8:0]         preset_quotient;
  logic               preset_low;
  logic               preset_high;
  logic               divide_start;
  logic               divide_run;
  logic [13:0]        beta_next;
  logic [13:0]        preset_next;
  logic [19:0]        numerator;
  logic [14:0]        beta_gain;
  logic [8:0]         preset;
  logic [20:0]        guess_remainder;
  logic [9:0]         guess_quotient;
  logic               guess_high;
  logic [19:0]        band_product;
  logic [20:0]        guess_start;
  logic [21:0]        guess_next;

  assign spread      = $signed({1'b0, count_now}) - $signed({1'b0, keep_count});
  assign beta_next   = divide_step(beta_remainder, beta_quotient[17], {divisor, 1'b0});
  assign preset_next = divide_step(preset_remainder, preset_quotient[8], {divisor, 1'b0});
  assign numerator   = preset_numerator(keep_count, divisor);

  assign band_product = guess_product(divisor, band);
  assign guess_start  = guess_numerator(band_product);
  assign guess_next   = wide_divide_step(guess_remainder, guess_quotient[9], {band_product, 1'b0});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divisor          <= '0;
      beta_remainder   <= '0;
      beta_quotient    <= '0;
      preset_remainder <= '0;
      preset_quotient  <= '0;
      preset_low       <= 1'b0;
      preset_high      <= 1'b0;
      guess_remainder  <= '0;
      guess_quotient   <= '0;
      guess_high       <= 1'b0;
    end else if (divide_start) begin
      // (32 * target + spread) / (2 * spread) rounds half up
      divisor        <= spread[11:0];
      beta_remainder <= '0;
      beta_quotient  <= {1'b0, gain_target, 5'd0} + {6'd0, spread[11:0]};
    end else if (divide_run) begin
      if (step <= 11'(BETA_BITS)) begin
        beta_remainder <= beta_next[13:1];
        beta_quotient  <= {beta_quotient[16:0], beta_next[0]};
      end

      // the preset starts a cycle late, from the registered spread
      if (step == 11'd1) begin
        preset_remainder <= {2'd0, numerator[19:9]};
        preset_quotient  <= numerator[8:0];
        preset_low       <= keep_count >= 12'(GAIN_COUNT_TARGET);
        preset_high      <= {1'b0, keep_count} + {1'b0, divisor} <= 13'(GAIN_COUNT_TARGET);
      end else if (step <= 11'(PRESET_BITS + 1)) begin
        preset_remainder <= preset_next[13:1];
        preset_quotient  <= {preset_quotient[7:0], preset_next[0]};
      end

      // the guess also starts from the registered spread, and the band
      // holds through GAIN
      if (step == 11'd1) begin
        guess_remainder <= {10'd0, guess_start[20:10]};
        guess_quotient  <= guess_start[9:0];
        guess_high      <= {10'd0, guess_start[20:10]} >= {band_product, 1'b0};
      end else if (step <= 11'(GUESS_BITS + 1)) begin
        guess_remainder <= guess_next[21:1];
        guess_quotient  <= {guess_quotient[8:0], guess_next[0]};
      end
    end
  end

  assign preset    = preset_low ? 9'd0 : preset_high ? 9'd511 : preset_quotient;
  assign beta_gain = beta_quotient == 18'd0           ? 15'd1
                   : beta_quotient > 18'(BETA_MAX)     ? 15'(BETA_MAX)
                   :                                     15'(beta_quotient);
  assign band_guess = guess_high             ? 10'd1023
                    : guess_quotient == 10'd0 ? 10'd1
                    :                           guess_quotient;

  // gain servo
  // the loop filter compares its decisions with a known dither and asks for
  // a larger or smaller beta at the end of a window. The fast gears after a
  // gain count step by eighths of beta, shifted down as they go; the last
  // gear steps a 64th. The range is bounded around the counted beta so that
  // the servo cannot wind up
  logic [14:0] beta_step;
  logic [14:0] beta_fast;
  logic [14:0] beta_low;
  logic [14:0] beta_high;
  logic [15:0] beta_raised;
  logic [15:0] beta_lowered;
  logic [14:0] beta_servo;
  logic [2:0]  servo_gear_next;
  logic        servo_restart;

  assign beta_fast    = ((servo_size[2] ? track_beta >> 1 : 15'd0) + (servo_size[1] ? track_beta >> 2 : 15'd0)
                        + (servo_size[0] ? track_beta >> 3 : 15'd0)) >> servo_gain_shift(servo_gear);
  assign beta_step    = servo_gear != 3'(SERVO_FINAL_GEAR) ? beta_fast
                      : track_beta >> SERVO_FINAL_SHIFT == 15'd0 ? 15'd1 : track_beta >> SERVO_FINAL_SHIFT;
  assign beta_low     = beta_counted >> SERVO_LOW_SHIFT == 15'd0 ? 15'd1 : beta_counted >> SERVO_LOW_SHIFT;
  assign beta_high    = beta_counted > 15'(BETA_MAX >> SERVO_HIGH_SHIFT) ? 15'(BETA_MAX)
                      : beta_counted << SERVO_HIGH_SHIFT;
  assign beta_raised  = {1'b0, track_beta} + {1'b0, beta_step};
  assign beta_lowered = {1'b0, track_beta} - {1'b0, beta_step};

  assign beta_servo = servo_up   ? (beta_raised > {1'b0, beta_high} ? beta_high : 15'(beta_raised))
                    : servo_down ? (track_beta < beta_step || beta_lowered < {1'b0, beta_low} ? beta_low
                                                                                               : 15'(beta_lowered))
                    :              track_beta;

  // a new gain count starts the gears again
  assign servo_gear_next = servo_restart                                     ? '0
                         : servo_window && servo_gear != 3'(SERVO_FINAL_GEAR) ? servo_gear + 3'd1
                         :                                                      servo_gear;

  // lock detect
  // a window error is stored only within the tolerance, so two bits hold it,
  // and three hold the phase sum up to one window past its limit
  logic signed [2:0] window_error_now;
  logic signed [2:0] pair_error;
  logic signed [2:0] phase_sum_now;
  logic              pair_good;
  logic              phase_good;

  assign window_error_now = 3'(lock_error);
  assign pair_error       = window_error_now + 3'(window_error);
  assign phase_sum_now    = phase_sum + window_error_now;
  assign pair_good        = pair_error >= -3'(LOCK_TOLERANCE) && pair_error <= 3'(LOCK_TOLERANCE);
  assign phase_good       = phase_sum_now >= -3'(LOCK_PHASE_LIMIT) && phase_sum_now <= 3'(LOCK_PHASE_LIMIT);

  // drift tracking
  logic [8:0]  fine_int;
  logic        drift_high;
  logic        drift_low;
  logic [4:0]  dwell_count;
  logic [9:0]  move_span;
  logic [10:0] fine_sum;
  logic [8:0]  fine_down;
  logic [8:0]  fine_up;
  logic signed [10:0] learned;
  logic [9:0]  learned_low;

  assign fine_int    = integrator[22:FRACTION];
  assign drift_high  = fine_int > 9'(DRIFT_HIGH);
  assign drift_low   = fine_int < 9'(DRIFT_LOW);
  assign dwell_count = !(drift_high || drift_low)                    ? 5'd0
                     : dwell != 5'd0 && dwell_high == drift_high     ? dwell + 5'd1
                     :                                                5'd1;
  assign move_span   = {2'b00, drift_cycles};
  assign fine_sum    = {2'b00, fine_int} + {1'b0, band_step};
  assign fine_down   = {1'b0, fine_int} >= band_step ? 9'({1'b0, fine_int} - band_step) : 9'd0;
  assign fine_up     = fine_sum > 11'd511 ? 9'd511 : fine_sum[8:0];
  assign learned_low = learned[9:0];
  assign learned     = move_down ? $signed({2'b00, fine_before}) - $signed({2'b00, fine_int})
                                 : $signed({2'b00, fine_int}) - $signed({2'b00, fine_before});

  // gear held by the present phase
  // acquisition runs gear 0 through the pull-in and ACQ cycles, the probe of
  // the neighbouring band gears 0 to 2, and the return from it a pull-in and
  // gears 1 and 2
  logic [10:0] acq_span;
  logic [1:0]  gear_phase;

  assign acq_span = {3'd0, acq_cycles};

  always_comb begin
    if (state == STATE_ACQUIRE) begin
      if (probing) begin
        if (step <= 11'(PROBE_CYCLES))          gear_phase = 2'd0;
        else if (step <= 11'(2 * PROBE_CYCLES)) gear_phase = 2'd1;
        else                                    gear_phase = 2'd2;
      end else if (returning && !pulling) begin
        gear_phase = step < 11'(RUN_START + PROBE_CYCLES) ? 2'd1 : 2'd2;
      end else begin
        gear_phase = 2'd0;
      end
    end else if (state == STATE_TRACK || state == STATE_LOCKED) begin
      // a move runs the narrowest acquisition gear for one span, and the
      // next wider one while its decisions keep one sign, because a band
      // step that is off by several codes would otherwise run the phase away
      if (moving && move_step <= move_span) gear_phase = escalated ? 2'd1 : 2'd2;
      else                                  gear_phase = 2'd3;
    end else begin
      gear_phase = 2'd0;
    end
  end

  // next state
  logic to_search;
  logic to_fail;
  logic move_now;
  logic probe_down;

  // the probe goes to the neighbouring band on the side that keeps the fine
  // code nearer the middle of its range, unless that side is a carry of the
  // band bank's binary cells and the other side has room, because a carry's
  // step is not the unit step that the moves load
  logic [2:0] band_low;
  logic       room_down;
  logic       room_up;
  logic       unit_move;
  logic signed [11:0] step_error;
  logic [10:0] step_error_size;
  logic       near_step;
  logic       learn_step;

  assign band_low   = band[2:0];
  assign room_down  = {1'b0, fine_int} >= band_step;
  assign room_up    = fine_sum <= 11'd511;
  assign probe_down = band_low == 3'd7 ? room_down || band == 7'd127
                    : band_low == 3'd0 ? !room_up && band != 7'd0
                    :                    fine_int >= 9'(START_FINE);

  // a step is learned from a move between two thermometer codes, and from a
  // carry only within an eighth of the step held, so that a carry larger than
  // a unit never teaches the moves that follow it
  assign unit_move       = move_down ? band_low != 3'd7 : band_low != 3'd0;
  assign step_error      = $signed({learned[10], learned}) - $signed({2'b00, band_step});
  assign step_error_size = step_error < 0 ? 11'(-step_error) : 11'(step_error);
  assign near_step       = step_error_size <= {4'd0, band_step[9:3]};
  assign learn_step      = (unit_move || near_step) && learned >= 11'sd1 && learned <= 11'sd1023;

  always_comb begin
    state_next         = state;
    timer_next         = timer;
    attempts_next      = attempts;
    trial_next         = trial;
    result_next        = result;
    keep_count_next    = keep_count;
    drop_count_next    = drop_count;
    sample_next        = sample;
    code_fine_next     = code_fine;
    pulling_next       = pulling;
    probing_next       = probing;
    returning_next     = returning;
    good_windows_next  = good_windows;
    window_marked_next = window_marked;
    window_error_next  = window_error;
    phase_sum_next     = phase_sum;
    dwell_next         = dwell;
    dwell_high_next    = dwell_high;
    moving_next        = moving;
    move_down_next     = move_down;
    move_timer_next    = move_timer;
    move_run_next      = move_run;
    escalated_next     = escalated;
    fine_before_next   = fine_before;
    dco_en_next        = dco_en;
    div_rstb_next      = div_rstb;
    band_next          = band;
    lock_next          = lock;
    lol_set            = 1'b0;
    cal_fail_next      = cal_fail;
    count_next         = count;
    track_beta_next    = track_beta;
    servo_restart      = 1'b0;
    track_alpha_next   = track_alpha;
    beta_counted_next  = beta_counted;

    run               = 1'b0;
    servo             = 1'b0;
    hold_integral     = state == STATE_ACQUIRE && pulling;
    gear              = gear_phase;
    load              = 1'b0;
    load_fine         = 9'(START_FINE);
    band_step_write   = 1'b0;
    band_step_learned = learned_low;
    band_guess_write  = 1'b0;

    to_search    = 1'b0;
    to_fail      = 1'b0;
    move_now     = 1'b0;
    divide_start = 1'b0;
    divide_run   = 1'b0;

    if (state == STATE_FAIL || hold) begin
      // frozen
    end else if (!enable || manual) begin
      state_next     = STATE_RESET;
      timer_next     = '0;
      lock_next      = 1'b0;
      probing_next   = 1'b0;
      returning_next = 1'b0;
      if (enable) begin
        dco_en_next    = 1'b1;
        div_rstb_next  = 1'b1;
        band_next      = band_manual;
        code_fine_next = fine_manual;
      end else begin
        dco_en_next    = 1'b0;
        div_rstb_next  = 1'b0;
        band_next      = 7'(START_BAND);
        code_fine_next = 9'(START_FINE);
      end
    end else begin
      case (state)
        STATE_RESET: begin
          state_next     = STATE_START;
          timer_next     = '0;
          attempts_next  = '0;
          dco_en_next    = 1'b1;
          div_rstb_next  = 1'b1;
          band_next      = 7'(START_BAND);
          code_fine_next = 9'(START_FINE);
        end

        STATE_START: begin
          timer_next = step;
          if (step == 11'(START_CYCLES)) to_search = 1'b1;
        end

        STATE_SEARCH: begin
          timer_next = step;
          if (step == 11'(COUNT_SETTLE)) begin
            sample_next = count_ref;
          end else if (step == 11'(SEARCH_END)) begin
            timer_next = '0;
            count_next = count_now;
            if (trial < 3'(SEARCH_TRIALS)) begin
              result_next     = result_last;
              keep_count_next = keep_last;
              drop_count_next = drop_last;
              trial_next      = trial + 3'd1;
              if (trial == 3'(SEARCH_TRIALS - 1)) band_next = chosen_band;
              else                                band_next = result_last | (7'd32 >> trial);
            end else if (search_error_abs > 14'(SEARCH_RANGE)) begin
              to_fail = 1'b1;
            end else begin
              state_next     = STATE_GAIN;
              trial_next     = '0;
              code_fine_next = 9'd0;
            end
          end
        end

        STATE_GAIN: begin
          timer_next = step;
          if (trial == 3'd2) begin
            divide_run = 1'b1;
            if (step == 11'(DIVIDE_CYCLES)) begin
              state_next       = STATE_ACQUIRE;
              timer_next       = '0;
              track_beta_next   = beta_gain;
              track_alpha_next  = alpha_of(beta_gain, alpha_shift);
              beta_counted_next = beta_gain;
              servo_restart     = 1'b1;
              code_fine_next   = 9'(START_FINE);
              div_rstb_next    = 1'b0;
              pulling_next     = 1'b1;
              load             = 1'b1;
              load_fine        = preset;
              band_guess_write = 1'b1;
            end
          end else if (step == 11'(COUNT_SETTLE)) begin
            sample_next = count_ref;
          end else if (step == 11'(GAIN_END)) begin
            timer_next = '0;
            count_next = count_now;
            if (trial == 3'd0) begin
              keep_count_next = count_now;
              trial_next      = 3'd1;
              code_fine_next  = 9'd511;
            end else if (spread < $signed(13'(SPREAD_MIN))) begin
              to_fail = 1'b1;
            end else begin
              trial_next   = 3'd2;
              divide_start = 1'b1;
            end
          end
        end

        STATE_ACQUIRE: begin
          timer_next = step;
          if (step == 11'(RESTART_CYCLES)) div_rstb_next = 1'b1;
          run = probing || step >= 11'(RUN_START);

          // the pull-in ends on the first reversal, and the gear schedule
          // then starts again from its first running edge
          if (pulling) begin
            if (run && (reversal || step == 11'(RUN_START + PULLIN_MAX - 1))) begin
              pulling_next = 1'b0;
              timer_next   = 11'(RUN_START - 1);
            end
          end else if (probing) begin
            // back from the probe to the code acquired in gear 0, with a
            // pull-in and gears 1 and 2; the step is learned once both codes
            // have settled
            if (step == 11'(3 * PROBE_CYCLES)) begin
              load             = 1'b1;
              load_fine        = fine_before;
              band_next        = move_down ? band + 7'd1 : band - 7'd1;
              move_down_next   = !move_down;
              fine_before_next = fine_int;
              timer_next       = 11'(RUN_START - 1);
              probing_next     = 1'b0;
              returning_next   = 1'b1;
              pulling_next     = 1'b1;
            end
          end else if (returning) begin
            if (step >= 11'(RUN_START + PROBE_CYCLES) + acq_span) begin
              band_step_write    = learn_step;
              state_next         = STATE_TRACK;
              timer_next         = '0;
              sample_next        = count_ref;
              good_windows_next  = '0;
              window_marked_next = 1'b0;
              dwell_next         = '0;
              dwell_high_next    = 1'b0;
              moving_next        = 1'b0;
              returning_next     = 1'b0;
            end
          end else if (step >= 11'(RUN_START) + acq_span) begin
            // before any drift move the step to a neighbouring band is
            // measured by acquiring there through the gears again
            load             = 1'b1;
            load_fine        = probe_down ? fine_down : fine_up;
            band_next        = probe_down ? band - 7'd1 : band + 7'd1;
            move_down_next   = probe_down;
            fine_before_next = fine_int;
            probing_next     = 1'b1;
            timer_next       = '0;
          end
        end

        STATE_TRACK, STATE_LOCKED: begin
          run   = 1'b1;
          servo = !moving && !servo_freeze;

          // drift moves
          dwell_high_next = drift_high;
          if (moving) begin
            if (reversal) begin
              move_run_next  = '0;
              escalated_next = 1'b0;
            end else begin
              move_run_next = move_run + 3'd1 >= 3'(MOVE_RUN) ? 3'(MOVE_RUN) : move_run + 3'd1;
              if (move_run + 3'd1 >= 3'(MOVE_RUN)) escalated_next = 1'b1;
            end
            dwell_next = dwell_count > 5'(DRIFT_DWELL) ? 5'(DRIFT_DWELL) : dwell_count;
            if (move_step > 10'd2 * move_span) begin
              moving_next     = 1'b0;
              band_step_write = learn_step;
            end else begin
              move_timer_next = move_step;
            end
          end else if (dwell_count >= 5'(DRIFT_DWELL)) begin
            dwell_next = '0;
            if (drift_high && band != 7'd0) begin
              move_now        = 1'b1;
              move_down_next  = 1'b1;
              band_next       = band - 7'd1;
              load_fine       = fine_down;
            end else if (drift_low && band != 7'd127) begin
              move_now        = 1'b1;
              move_down_next  = 1'b0;
              band_next       = band + 7'd1;
              load_fine       = fine_up;
            end
            if (move_now) begin
              load             = 1'b1;
              gear             = 2'd2;
              moving_next      = 1'b1;
              move_timer_next  = '0;
              move_run_next    = '0;
              escalated_next   = 1'b0;
              fine_before_next = fine_int;
            end
          end else begin
            dwell_next = dwell_count;
          end

          // lock windows
          // in LOCKED the window errors add up to the phase moved since lock,
          // which catches a slip spread over several windows
          timer_next = step;
          window_marked_next = window_marked || move_now;
          if (step == 11'(LOCK_WINDOW)) begin
            timer_next         = '0;
            sample_next        = count_ref;
            count_next         = count_now;
            window_marked_next = move_now;
            if (lock_error_abs > 14'(LOCK_TOLERANCE)) begin
              if (state == STATE_LOCKED) lol_set = 1'b1;
              to_search = 1'b1;
            end else if (state == STATE_LOCKED) begin
              if (phase_good) begin
                phase_sum_next = phase_sum_now;
              end else begin
                lol_set   = 1'b1;
                to_search = 1'b1;
              end
            end else if (window_marked) begin
              good_windows_next = '0;
            end else if (good_windows + 2'd1 >= 2'(LOCK_WINDOWS) && pair_good) begin
              state_next        = STATE_LOCKED;
              lock_next         = 1'b1;
              attempts_next     = '0;
              good_windows_next = '0;
              phase_sum_next    = '0;
            end else begin
              good_windows_next = good_windows + 2'd1 >= 2'(LOCK_WINDOWS) ? 2'(LOCK_WINDOWS - 1)
                                                                          : good_windows + 2'd1;
              window_error_next = 2'(window_error_now);
            end
          end
        end

        default: ;
      endcase

      if (to_search) begin
        if (attempts == 2'(SEARCH_ATTEMPTS)) begin
          to_fail = 1'b1;
        end else begin
          state_next     = STATE_SEARCH;
          attempts_next  = attempts + 2'd1;
          timer_next     = '0;
          trial_next     = '0;
          result_next    = '0;
          band_next      = 7'd64;
          code_fine_next = 9'(START_FINE);
          lock_next      = 1'b0;
          moving_next    = 1'b0;
          probing_next   = 1'b0;
          returning_next = 1'b0;
          run            = 1'b0;
          servo          = 1'b0;
          load           = 1'b0;
        end
      end

      // the codes stay where the failure found them
      if (to_fail) begin
        state_next      = STATE_FAIL;
        cal_fail_next   = 1'b1;
        lock_next       = 1'b0;
        band_next       = band;
        code_fine_next  = fine;
        moving_next     = 1'b0;
        probing_next    = 1'b0;
        returning_next  = 1'b0;
        run             = 1'b0;
        servo           = 1'b0;
        load            = 1'b0;
        band_step_write = 1'b0;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= STATE_RESET;
      timer         <= '0;
      attempts      <= '0;
      trial         <= '0;
      result        <= '0;
      keep_count    <= '0;
      drop_count    <= '0;
      sample        <= '0;
      code_fine     <= 9'(START_FINE);
      pulling       <= 1'b0;
      probing       <= 1'b0;
      returning     <= 1'b0;
      good_windows  <= '0;
      window_marked <= 1'b0;
      window_error  <= '0;
      phase_sum     <= '0;
      dwell         <= '0;
      dwell_high    <= 1'b0;
      moving        <= 1'b0;
      move_down     <= 1'b0;
      move_timer    <= '0;
      move_run      <= '0;
      escalated     <= 1'b0;
      fine_before   <= '0;
      dco_en        <= 1'b0;
      div_rstb      <= 1'b0;
      band          <= 7'(START_BAND);
      lock          <= 1'b0;
      lol           <= 1'b0;
      cal_fail      <= 1'b0;
      count         <= '0;
      track_beta    <= 15'd1;
      track_alpha   <= 18'd1;
      beta_counted  <= 15'd1;
      servo_gear    <= '0;
    end else begin
      state         <= state_next;
      timer         <= timer_next;
      attempts      <= attempts_next;
      trial         <= trial_next;
      result        <= result_next;
      keep_count    <= keep_count_next;
      drop_count    <= drop_count_next;
      sample        <= sample_next;
      code_fine     <= code_fine_next;
      pulling       <= pulling_next;
      probing       <= probing_next;
      returning     <= returning_next;
      good_windows  <= good_windows_next;
      window_marked <= window_marked_next;
      window_error  <= window_error_next;
      phase_sum     <= phase_sum_next;
      dwell         <= dwell_next;
      dwell_high    <= dwell_high_next;
      moving        <= moving_next;
      move_down     <= move_down_next;
      move_timer    <= move_timer_next;
      move_run      <= move_run_next;
      escalated     <= escalated_next;
      fine_before   <= fine_before_next;
      dco_en        <= dco_en_next;
      div_rstb      <= div_rstb_next;
      band          <= band_next;
      lock          <= lock_next;
      lol           <= lol_set || (lol && !lol_clear);
      cal_fail      <= cal_fail_next;
      count         <= count_next;
      // the filter asks for a step only while servo is set, in TRACK or
      // LOCKED, so a step never meets the gain count's result
      if (servo_up || servo_down) begin
        track_beta  <= beta_servo;
        track_alpha <= alpha_of(beta_servo, alpha_shift);
      end else begin
        track_beta  <= track_beta_next;
        track_alpha <= track_alpha_next;
      end
      beta_counted  <= beta_counted_next;
      servo_gear    <= servo_gear_next;
    end
  end

endmodule
