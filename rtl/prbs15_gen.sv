// ----------------------------------------------------------------------------
// prbs15_gen.sv : PRBS15 generator, sixteen bits a word
// ----------------------------------------------------------------------------
module prbs15_gen #(
  parameter logic [14:0] SEED = 15'h7fff
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word
);

  // stream[14:0] holds the last fifteen bits sent, oldest at bit 0, and
  // stream[30:15] the next word, bit 0 sent first
  logic [30:0] stream;
  logic [14:0] previous;

  assign stream[14:0] = previous;

  // x^15 + x^14 + 1
  for (genvar i = 0; i < 16; i++) begin : taps
    assign stream[i + 15] = stream[i] ^ stream[i + 1];
  end

  // SEED bit 0 is the bit sent just before the first word, as the Python
  // model takes its seed, so it loads the register the other way round.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 15; i++)
        previous[i] <= SEED[14 - i];
      word <= 16'h0000;
    end else begin
      previous <= stream[30:16];
      word     <= stream[30:15];
    end
  end

endmodule
