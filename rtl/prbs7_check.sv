// ----------------------------------------------------------------------------
// prbs7_check.sv : self-synchronising PRBS7 checker, sixteen bits a word
// ----------------------------------------------------------------------------
module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic        error
);

  // Each bit is predicted from the seven received before it, so the checker
  // needs no alignment. One wrong bit counts up to three times.
  logic [6:0]  previous;
  logic [22:0] stream;
  logic [15:0] mismatch;

  // oldest bit at stream[0], word bit 0 received first
  assign stream   = {word, previous};
  assign mismatch = word ^ stream[15:0] ^ stream[16:1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= 7'h00;
      error    <= 1'b0;
    end else begin
      previous <= word[15:9];
      error    <= |mismatch;
    end
  end

endmodule
