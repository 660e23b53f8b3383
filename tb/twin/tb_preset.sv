`timescale 1ps/1ps

// prints the fine preset, the tracking beta and the band step guess for every
// "c0 spread target band" line of a file, by the package's long-division steps
// in the sequencer's order
module tb_preset;
  import okapi_pll_pkg::*;

  string  path;
  int     pairs;
  int     fields;
  integer c0;
  integer spread;
  integer target;
  integer band;
  int     lines;

  function automatic int preset_of(input logic [11:0] first, input logic [11:0] divisor);
    logic [19:0] numerator;
    logic [12:0] remainder;
    logic [8:0]  quotient;
    logic [13:0] next;
    if (first >= 12'(GAIN_COUNT_TARGET)) return 0;
    if ({1'b0, first} + {1'b0, divisor} <= 13'(GAIN_COUNT_TARGET)) return 511;
    numerator = preset_numerator(first, divisor);
    remainder = {2'd0, numerator[19:9]};
    quotient  = numerator[8:0];
    repeat (9) begin
      next      = divide_step(remainder, quotient[8], {divisor, 1'b0});
      remainder = next[13:1];
      quotient  = {quotient[7:0], next[0]};
    end
    return int'(quotient);
  endfunction

  function automatic int beta_of(input logic [11:0] gain_target, input logic [11:0] divisor);
    logic [12:0] remainder;
    logic [17:0] quotient;
    logic [13:0] next;
    remainder = '0;
    quotient  = {1'b0, gain_target, 5'd0} + {6'd0, divisor};
    repeat (18) begin
      next      = divide_step(remainder, quotient[17], {divisor, 1'b0});
      remainder = next[13:1];
      quotient  = {quotient[16:0], next[0]};
    end
    if (quotient == 18'd0) return 1;
    if (quotient > 18'(BETA_MAX)) return BETA_MAX;
    return int'(quotient);
  endfunction

  function automatic int guess_of(input logic [11:0] divisor, input logic [6:0] band_code);
    logic [19:0] product;
    logic [20:0] numerator;
    logic [20:0] remainder;
    logic [9:0]  quotient;
    logic [21:0] next;
    product   = guess_product(divisor, band_code);
    numerator = guess_numerator(product);
    remainder = {10'd0, numerator[20:10]};
    if (remainder >= {product, 1'b0}) return 1023;
    quotient = numerator[9:0];
    repeat (10) begin
      next      = wide_divide_step(remainder, quotient[9], {product, 1'b0});
      remainder = next[21:1];
      quotient  = {quotient[8:0], next[0]};
    end
    if (quotient == 10'd0) return 1;
    return int'(quotient);
  endfunction

  initial begin
    if (!$value$plusargs("pairs=%s", path)) $fatal(1, "no +pairs=FILE");
    pairs = $fopen(path, "r");
    if (pairs == 0) $fatal(1, "cannot open %s", path);

    lines = 0;
    while (!$feof(pairs)) begin
      fields = $fscanf(pairs, "%d %d %d %d\n", c0, spread, target, band);
      if (fields <= 0) break;
      if (fields != 4) $fatal(1, "line %0d has %0d fields", lines, fields);
      // %d reads x and z digits, so reduce to catch them
      if ((^c0) === 1'bx || (^spread) === 1'bx || (^target) === 1'bx || (^band) === 1'bx)
        $fatal(1, "line %0d is not a number", lines);
      if (c0 < 0 || c0 > 4095 || spread < 1 || spread > 4095 || target < 0 || target > 4095 || band < 0
          || band > 127)
        $fatal(1, "line %0d: %0d %0d %0d %0d", lines, c0, spread, target, band);
      $display("%0d %0d %0d %0d %0d %0d %0d", c0, spread, target, band, preset_of(12'(c0), 12'(spread)),
               beta_of(12'(target), 12'(spread)), guess_of(12'(spread), 7'(band)));
      lines++;
    end
    $display("done %0d", lines);
    $finish;
  end

endmodule
