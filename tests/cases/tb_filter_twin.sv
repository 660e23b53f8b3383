`timescale 1ps/1ps

// replays a stimulus file, one line a cycle:
//   early run gear track_beta track_alpha load load_fine hold_integral servo servo_target servo_gear
// and prints the reversal output ahead of each rising edge, then integrator
// and fine after it, and the servo request of the edge (its size, negative
// for down, and 8 for a window that ends with no request)
module tb_filter_twin;

  localparam int PERIOD = 4000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic        run = 1'b0;
  logic [1:0]  gear = 2'd0;
  logic [14:0] track_beta = '0;
  logic [17:0] track_alpha = '0;
  logic        load = 1'b0;
  logic [8:0]  load_fine = '0;
  logic        hold_integral = 1'b0;
  logic        servo = 1'b0;
  logic [7:0]  servo_target = '0;
  logic [2:0]  servo_gear = '0;
  logic [8:0]  fine;
  logic        reversal;
  logic [22:0] integrator;
  logic        servo_window;
  logic        servo_up;
  logic        servo_down;
  logic [2:0]  servo_size;

  okapi_loop_filter #(.RESET_FINE(9'd300)) dut (.*);

  int stimulus;
  int fields;
  int e, r, g, b, a, l, f, h, s, t, v;
  logic reversal_ahead;
  int request;
  string path;

  initial begin
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus= file");
    stimulus = $fopen(path, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", path);

    #(PERIOD / 8) rst_n = 1'b0;
    #(PERIOD / 8) rst_n = 1'b1;
    @(posedge clk);
    #1 $display("reset %0d %0d", integrator, fine);

    // early changes just after the rising edge, like the detector's latch,
    // and the sequencer's inputs just after the falling edge
    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %d %d %d %d %d %d %d %d %d %d\n", e, r, g, b, a, l, f, h, s, t, v);
      if (fields != 11) $fatal(1, "stimulus line with %0d fields", fields);
      early = e[0];
      @(negedge clk);
      #1;
      run = r[0];
      gear = g[1:0];
      track_beta = b[14:0];
      track_alpha = a[17:0];
      load = l[0];
      load_fine = f[8:0];
      hold_integral = h[0];
      servo = s[0];
      servo_target = t[7:0];
      servo_gear = v[2:0];
      #1 reversal_ahead = reversal;
      request = servo_up ? int'(servo_size) : servo_down ? -int'(servo_size) : servo_window ? 8 : 0;
      @(posedge clk);
      #1 $display("edge %0d %0d %0d %0d", integrator, fine, reversal_ahead, request);
    end
    $display("done");
    $finish(0);
  end

  always #(PERIOD / 2) clk = ~clk;

endmodule
