// ----------------------------------------------------------------------------
// prbs_gen.sv : PRBS7 or PRBS15 generator, sixteen bits a word
// ----------------------------------------------------------------------------
module prbs_gen #(
  parameter int               ORDER = 15,
  parameter logic [ORDER-1:0] SEED  = '1
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word
);

  // stream[ORDER-1:0] holds the last ORDER bits sent, oldest at bit 0, and
  // the sixteen above them the next word, bit 0 sent first
  logic [ORDER+15:0] stream;
  logic [ORDER-1:0]  previous;

  assign stream[ORDER-1:0] = previous;

  // x^ORDER + x^(ORDER-1) + 1, so x^7 + x^6 + 1 or x^15 + x^14 + 1
  for (genvar i = 0; i < 16; i++) begin : taps
    assign stream[i + ORDER] = stream[i] ^ stream[i + 1];
  end

  // SEED bit 0 is the bit sent just before the first word, as the Python
  // model takes its seed, so it loads the register the other way round.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < ORDER; i++)
        previous[i] <= SEED[ORDER - 1 - i];
      word <= 16'h0000;
    end else begin
      previous <= stream[ORDER+15:16];
      word     <= stream[ORDER+15:ORDER];
    end
  end

endmodule
