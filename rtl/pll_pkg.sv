// rtl file names drop the okapi_ prefix of their modules
/* verilator lint_off DECLFILENAME */
package okapi_pll_pkg;
/* verilator lint_on DECLFILENAME */

  // the python twin reads these lines by pattern, so keep one constant a line

  // counts
  localparam int COUNT_SETTLE = 4;
  localparam int SEARCH_WINDOW = 32;
  localparam int SEARCH_TARGET = 192;
  localparam int SEARCH_RANGE = 6;
  localparam int GAIN_WINDOW = 160;
  localparam int GAIN_COUNT_TARGET = 960;
  localparam int SPREAD_MIN = 4;

  // lock detect
  localparam int LOCK_WINDOW = 64;
  localparam int LOCK_TARGET = 384;
  localparam int LOCK_TOLERANCE = 1;
  localparam int LOCK_WINDOWS = 2;
  localparam int LOCK_PHASE_LIMIT = 2;
  localparam int SEARCH_ATTEMPTS = 3;

  // phase lengths
  localparam int START_CYCLES = 16;
  localparam int RESTART_CYCLES = 2;
  localparam int DECISION_DELAY = 2;
  localparam int PULLIN_MAX = 64;
  localparam int DIVIDE_CYCLES = 19;

  // drift tracking
  localparam int DRIFT_LOW = 128;
  localparam int DRIFT_HIGH = 383;
  localparam int DRIFT_DWELL = 16;
  localparam int PROBE_CYCLES = 16;
  localparam int MOVE_RUN = 6;

  // band step guess
  // a band step at lock moves the ring by about f / (band + OFF), OFF being its
  // fixed load in band units, and the spread counts the fine range in 6.25 MHz
  // counts, so the step is about K / (spread * (band + OFF)) fine codes, with K
  // and OFF fitted to the tuning tables at tt, ss and ff
  localparam int BAND_GUESS_NUMERATOR = 424000;
  localparam int BAND_GUESS_OFFSET = 24;

  // integrator bits below one fine code
  localparam int FRACTION = 14;

  // gain servo
  // gears 0 to 5 run one window each at four times the dither and step beta
  // in proportion to the correlation's error; gear 6 is the settled servo
  localparam int SERVO_FINAL_GEAR = 6;
  localparam int SERVO_FINAL_SHIFT = 6;
  // target of the fast gears in sixteenths, since four times the dither
  // raises the correlation about 2.9 times at the settled gain
  localparam int SERVO_FAST_GAIN = 46;
  localparam int SERVO_LOW_SHIFT = 2;
  localparam int SERVO_HIGH_SHIFT = 3;
  localparam int BETA_MAX = 32767;
  localparam int ALPHA_MAX = 262143;

  // register reset values
  localparam int GAIN_TARGET_DEFAULT = 230;
  localparam int BAND_STEP_DEFAULT = 125;
  localparam int TRACK_SHIFT_DEFAULT = 6;
  localparam int ACQ_CYCLES_DEFAULT = 32;
  localparam int DRIFT_CYCLES_DEFAULT = 32;
  localparam int BAND_MANUAL_DEFAULT = 64;
  localparam int FINE_MANUAL_DEFAULT = 256;
  localparam int TRIM_DEFAULT = 8;
  localparam int SERVO_TARGET_DEFAULT = 72;

  // codes at start
  localparam int START_BAND = 64;
  localparam int START_FINE = 256;

  // state encoding
  typedef enum logic [2:0] {
    STATE_RESET   = 3'd0,
    STATE_START   = 3'd1,
    STATE_SEARCH  = 3'd2,
    STATE_GAIN    = 3'd3,
    STATE_ACQUIRE = 3'd4,
    STATE_TRACK   = 3'd5,
    STATE_LOCKED  = 3'd6,
    STATE_FAIL    = 3'd7
  } state_t;

  // the fine preset is the code at which the gain counts reach GAIN_COUNT_TARGET,
  // from c0 (the count at fine 0) and spread (c511 - c0, at least SPREAD_MIN),
  // rounded half up as (1022 * offset + spread) / (2 * spread) with
  // offset = GAIN_COUNT_TARGET - c0
  // between the clamps the offset is below the spread, so the quotient has
  // nine bits and the numerator's top eleven bits start the long division
  function automatic logic [19:0] preset_numerator(input logic [11:0] c0, input logic [11:0] spread);
    logic [9:0] offset;
    offset = 10'(14'(GAIN_COUNT_TARGET) - {2'b00, c0});
    return {offset, 10'd0} - {9'd0, offset, 1'b0} + {8'd0, spread};
  endfunction

  // one restoring step of a long division: the next remainder and quotient bit
  // the remainder stays below the divisor, so it needs no more bits than it
  function automatic logic [13:0] divide_step(input logic [12:0] remainder, input logic bit_in,
                                              input logic [12:0] divisor);
    logic [13:0] shifted;
    logic [12:0] reduced;
    shifted = {remainder, bit_in};
    reduced = 13'(shifted - {1'b0, divisor});
    if (shifted >= {1'b0, divisor}) return {reduced, 1'b1};
    return {shifted[12:0], 1'b0};
  endfunction

  // the band step guess is (2K + d) / (2d) with d = spread * (band + OFF),
  // rounded half up, and a quotient of eleven bits or more clamps, so the
  // numerator's top eleven bits start the long division
  function automatic logic [19:0] guess_product(input logic [11:0] spread, input logic [6:0] band);
    logic [7:0] load;
    load = {1'b0, band} + 8'(BAND_GUESS_OFFSET);
    return {8'd0, spread} * {12'd0, load};
  endfunction

  function automatic logic [20:0] guess_numerator(input logic [19:0] product);
    return 21'(2 * BAND_GUESS_NUMERATOR) + {1'b0, product};
  endfunction

  // divide_step at the guess's width
  function automatic logic [21:0] wide_divide_step(input logic [20:0] remainder, input logic bit_in,
                                                   input logic [20:0] divisor);
    logic [21:0] shifted;
    logic [20:0] reduced;
    shifted = {remainder, bit_in};
    reduced = 21'(shifted - {1'b0, divisor});
    if (shifted >= {1'b0, divisor}) return {reduced, 1'b1};
    return {shifted[20:0], 1'b0};
  endfunction

  // tracking alpha, (beta << 6) >> shift in 1/2^FRACTION of a code
  function automatic logic [17:0] alpha_of(input logic [14:0] beta, input logic [3:0] shift);
    logic [20:0] scaled;
    scaled = {beta, 6'd0} >> shift;
    if (scaled == 21'd0) return 18'd1;
    if (scaled > 21'(ALPHA_MAX)) return 18'(ALPHA_MAX);
    return 18'(scaled);
  endfunction

  // servo window length as a power of two, and the fast gears' step shift
  function automatic logic [3:0] servo_window_log(input logic [2:0] servo_gear);
    case (servo_gear)
      3'd0, 3'd1, 3'd2: return 4'd9;
      3'd3, 3'd4:       return 4'd10;
      3'd5:             return 4'd11;
      default:          return 4'd12;
    endcase
  endfunction

  function automatic logic [1:0] servo_gain_shift(input logic [2:0] servo_gear);
    case (servo_gear)
      3'd0, 3'd1: return 2'd0;
      3'd2, 3'd3: return 2'd1;
      3'd4:       return 2'd2;
      default:    return 2'd3;
    endcase
  endfunction

  // register addresses
  localparam int ADDR_CTRL = 0;
  localparam int ADDR_BAND_MANUAL = 1;
  localparam int ADDR_FINE_MANUAL = 2;
  localparam int ADDR_ACQ_GEARS = 3;
  localparam int ADDR_TRACK_GEAR = 4;
  localparam int ADDR_GAIN_TARGET = 5;
  localparam int ADDR_BAND_STEP = 6;
  localparam int ADDR_TRIM = 7;
  localparam int ADDR_STATUS = 8;
  localparam int ADDR_BAND = 9;
  localparam int ADDR_FINE = 10;
  localparam int ADDR_COUNT = 11;
  localparam int ADDR_SERVO = 12;
  localparam int ADDR_BETA = 13;

endpackage
