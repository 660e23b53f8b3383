// rtl file names drop the okapi_ prefix of their modules
/* verilator lint_off DECLFILENAME */
module okapi_loop_filter #(
/* verilator lint_on DECLFILENAME */
  parameter logic [8:0] RESET_FINE = 9'd256
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        run,
  input  logic [1:0]  gear,
  input  logic [10:0] track_beta,
  input  logic [13:0] track_alpha,
  input  logic        load,
  input  logic [8:0]  load_fine,
  output logic [8:0]  fine,
  output logic [18:0] integrator
);

  localparam int FRACTION = 10;
  localparam logic [18:0] INTEGRATOR_MAX = '1;

  // gear table, beta with 4 and alpha with 10 fractional bits
  logic [10:0] beta;
  logic [13:0] alpha;

  always_comb begin
    case (gear)
      2'd0:    begin beta = 11'd1024; alpha = 14'd4096; end
      2'd1:    begin beta = 11'd256;  alpha = 14'd1024; end
      2'd2:    begin beta = 11'd64;   alpha = 14'd256;  end
      default: begin beta = track_beta; alpha = track_alpha; end
    endcase
  end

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
  logic [18:0] turn_last;
  logic [18:0] turn_previous;

  logic        shift;
  logic        reversal;
  logic [18:0] turn_mean;

  assign shift    = gear != gear_last;
  assign reversal = decision_valid && (early_captured != early_last);

  // floor of the mean, summed from halves so that no carry bit is needed
  assign turn_mean = (turn_last >> 1) + (turn_previous >> 1)
                   + {18'd0, turn_last[0] & turn_previous[0]};

  // integrator and proportional path
  logic [18:0]        base;
  logic signed [20:0] alpha_step;
  logic signed [20:0] beta_step;
  logic signed [20:0] integrator_sum;
  logic [18:0]        integrator_next;
  logic signed [20:0] fine_sum;
  logic [8:0]         fine_next;

  // a shift starts the next gear from the mean of the last two turning points
  // rather than a window mean, which would still hold part of the slew
  assign base       = (shift && reversals == 2'd2) ? turn_mean : integrator;
  assign alpha_step = $signed({7'd0, alpha});
  assign beta_step  = $signed({4'd0, beta, 6'd0});

  assign integrator_sum = early_captured ? $signed({2'b00, base}) - alpha_step
                                         : $signed({2'b00, base}) + alpha_step;

  assign integrator_next = integrator_sum < 0                   ? '0
                         : integrator_sum[20:19] != 2'b00       ? INTEGRATOR_MAX
                         :                                        integrator_sum[18:0];

  assign fine_sum = early_captured ? $signed({2'b00, integrator_next}) - beta_step
                                   : $signed({2'b00, integrator_next}) + beta_step;

  assign fine_next = fine_sum < 0               ? '0
                   : fine_sum[20:19] != 2'b00   ? '1
                   :                              fine_sum[18:FRACTION];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator     <= {RESET_FINE, 10'd0};
      fine           <= RESET_FINE;
      gear_last      <= 2'd0;
      decision_valid <= 1'b0;
      early_last     <= 1'b0;
      reversals      <= 2'd0;
      turn_last      <= '0;
      turn_previous  <= '0;
    end else if (load) begin
      integrator     <= {load_fine, 10'd0};
      fine           <= load_fine;
      gear_last      <= gear;
      decision_valid <= 1'b0;
      reversals      <= 2'd0;
    end else begin
      gear_last <= gear;

      if (run) begin
        integrator     <= integrator_next;
        fine           <= fine_next;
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

endmodule
