// rtl file names drop the okapi_ prefix of their modules
/* verilator lint_off DECLFILENAME */
module okapi_freq_counter (
/* verilator lint_on DECLFILENAME */
  input  logic        fcnt,
  input  logic        fcnt_rst_n,
  input  logic        clk,
  input  logic        rst_n,
  output logic [11:0] count_ref
);

  // fcnt-domain reset, released on fcnt edges
  logic [1:0] fcnt_reset_sync;
  logic       fcnt_reset_n;

  always_ff @(posedge fcnt or negedge fcnt_rst_n) begin
    if (!fcnt_rst_n) fcnt_reset_sync <= 2'b00;
    else             fcnt_reset_sync <= {fcnt_reset_sync[0], 1'b1};
  end

  assign fcnt_reset_n = fcnt_reset_sync[1];

  // binary count with a registered gray copy
  logic [11:0] count;
  logic [11:0] count_next;
  logic [11:0] gray;

  assign count_next = count + 12'd1;

  always_ff @(posedge fcnt or negedge fcnt_reset_n) begin
    if (!fcnt_reset_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

  // crossing into the reference domain
  // only one gray bit changes per fcnt edge, so a sample caught mid-change
  // is either the old or the new count
  logic [11:0] gray_meta;
  logic [11:0] gray_ref;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_ref  <= '0;
    end else begin
      gray_meta <= gray;
      gray_ref  <= gray_meta;
    end
  end

  always_comb begin
    for (int i = 0; i < 12; i++) count_ref[i] = ^(gray_ref >> i);
  end

endmodule
