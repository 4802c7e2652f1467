// ----------------------------------------------------------------------------
// stage_16to8.sv : transmit words split into halves at twice the rate
// ----------------------------------------------------------------------------
module stage_16to8 #(
  parameter int PINS = 9
) (
  input  logic               clk,
  input  logic               clk_tx,
  input  logic               rst_n,
  input  logic [16*PINS-1:0] word,
  output logic [8*PINS-1:0]  half
);

  // clk_tx rises at every rising edge of clk and once in the middle of each
  // word. The paths from the word-clock flops end on that middle edge, so
  // they are half-word-clock paths.

  // --------------------------------------------------------------------------
  // Word clock
  // --------------------------------------------------------------------------
  logic [16*PINS-1:0] word_held;
  logic               turn;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      turn <= 1'b0;
    else
      turn <= ~turn;
  end

  // The word has no reset: it is loaded on every word edge, reset or not,
  // and first taken on the middle edge half a word clock later.
  always_ff @(posedge clk)
    word_held <= word;

  // --------------------------------------------------------------------------
  // Transmit clock
  // --------------------------------------------------------------------------
  logic               turn_seen;
  logic               first;
  logic [8*PINS-1:0]  upper;

  // The turn changes on the word edge and is seen here one transmit edge
  // later, so the two differ only at the middle edge of each word. The
  // choice follows the word clock's phase from the first word after reset.
  assign first = turn != turn_seen;

  always_ff @(posedge clk_tx or negedge rst_n) begin
    if (!rst_n) begin
      turn_seen <= 1'b0;
      upper     <= '0;
      half      <= '0;
    end else begin
      turn_seen <= turn;

      // halves, bits 0 to 7 first
      if (first) begin
        for (int p = 0; p < PINS; p++) begin
          half[8*p +: 8]  <= word_held[16*p +: 8];
          upper[8*p +: 8] <= word_held[16*p + 8 +: 8];
        end
      end else begin
        half <= upper;
      end
    end
  end

endmodule
