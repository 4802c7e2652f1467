// ----------------------------------------------------------------------------
// prbs_check.sv : self-synchronising PRBS checker with an error count
// ----------------------------------------------------------------------------
module prbs_check #(
  parameter int ORDER = 15
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic        error,
  output logic [4:0]  errors
);

  // Each bit is predicted from the ORDER received before it, so the
  // checker needs no alignment. One wrong bit counts up to three times.
  logic [ORDER-1:0]  previous;
  logic [ORDER+15:0] stream;
  logic [15:0]       mismatch;
  logic [4:0]        count;

  // oldest bit at stream[0], word bit 0 received first
  assign stream   = {word, previous};
  assign mismatch = word ^ stream[15:0] ^ stream[16:1];

  // mismatching bits
  always_comb begin
    count = 5'd0;
    for (int i = 0; i < 16; i++)
      count = count + 5'(mismatch[i]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      error    <= 1'b0;
      errors   <= 5'd0;
    end else begin
      previous <= word[15:16-ORDER];
      error    <= |mismatch;
      errors   <= count;
    end
  end

endmodule
