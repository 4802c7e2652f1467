// ----------------------------------------------------------------------------
// prbs7_gen.sv : PRBS7 generator, sixteen bits a word
// ----------------------------------------------------------------------------
module prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word
);

  // stream[6:0] holds the last seven bits sent, oldest at bit 0, and
  // stream[22:7] the next word, bit 0 sent first
  logic [22:0] stream;
  logic [6:0]  previous;

  assign stream[6:0] = previous;

  // x^7 + x^6 + 1
  for (genvar i = 0; i < 16; i++) begin : taps
    assign stream[i + 7] = stream[i] ^ stream[i + 1];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= 7'h7f;
      word     <= 16'h0000;
    end else begin
      previous <= stream[22:16];
      word     <= stream[22:7];
    end
  end

endmodule
