// ----------------------------------------------------------------------------
// stage_8to16.sv : received halves into words, with bit slip
// ----------------------------------------------------------------------------
module stage_8to16 #(
  parameter int PINS = 9
) (
  input  logic               rx_clk,
  input  logic               rx_rst_n,
  input  logic [8*PINS-1:0]  half,
  input  logic               slip_toggle,
  input  logic               slip_back_toggle,
  output logic [16*PINS-1:0] word,
  output logic               word_valid,
  output logic [3:0]         position
);

  // rx_rst_n is released only while the strobe gate is closed and rx_clk
  // stands still, so it needs no synchroniser.

  // --------------------------------------------------------------------------
  // Slip crossing
  // --------------------------------------------------------------------------
  // A slip asserted on consecutive word clocks would merge into one level
  // here, so each slip arrives as a change of its toggle. rx_clk runs at twice
  // the word rate, so every level lasts at least two cycles and no change is
  // lost.
  logic [1:0] slip_sync;
  logic [1:0] back_sync;
  logic       slip_seen;
  logic       back_seen;
  logic [2:0] ready;
  logic       slip_now;
  logic       back_now;

  always_ff @(posedge rx_clk or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      slip_sync <= 2'b00;
      back_sync <= 2'b00;
      slip_seen <= 1'b0;
      back_seen <= 1'b0;
      ready     <= 3'b000;
    end else begin
      slip_sync <= {slip_sync[0], slip_toggle};
      back_sync <= {back_sync[0], slip_back_toggle};
      slip_seen <= slip_sync[1];
      back_seen <= back_sync[1];
      ready     <= {ready[1:0], 1'b1};
    end
  end

  // The toggles keep their levels through a receive reset, so a change seen
  // while the synchronisers fill after it is not a slip.
  assign slip_now = ready[2] && slip_sync[1] != slip_seen;
  assign back_now = ready[2] && back_sync[1] != back_seen;

  // --------------------------------------------------------------------------
  // Bit history
  // --------------------------------------------------------------------------
  // last three halves, oldest first
  logic [8*PINS-1:0] latest;
  logic [8*PINS-1:0] middle;
  logic [8*PINS-1:0] oldest;

  // --------------------------------------------------------------------------
  // Word boundary
  // --------------------------------------------------------------------------
  // first_bit is the history bit where the next word begins. It falls by eight
  // as each half shifts in, and the word is written on the first cycle it is
  // whole. At position p steady words begin at bit (p mod 8) + 1 on every
  // other cycle. A slip from bit 8 leaves the word whole only a cycle later,
  // and a slip back from bit 1 takes it at once from bit 0, so crossing an
  // eight-bit boundary moves the write phase by one cycle.

  // The first word is written on the fourth cycle after reset, from three
  // received halves. The boundary is held in a register and a slip moves
  // it on the next cycle, so the shifter's select comes straight from a
  // flop at 1.5 GHz.
  localparam logic [4:0] START = 5'd25;

  logic [4:0]         first_bit;
  logic               whole;
  logic [16*PINS-1:0] assembled;

  assign whole = first_bit <= 5'd8;

  // word from the history
  for (genvar p = 0; p < PINS; p++) begin : pins
    logic [23:0] window;
    logic [23:0] shifted;

    assign window                = {latest[8*p +: 8], middle[8*p +: 8], oldest[8*p +: 8]};
    assign shifted               = window >> first_bit[3:0];
    assign assembled[16*p +: 16] = shifted[15:0];
  end

  always_ff @(posedge rx_clk or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      first_bit  <= START;
      position   <= 4'd0;
      word_valid <= 1'b0;
    end else begin
      first_bit  <= (whole ? first_bit + 5'd8 : first_bit - 5'd8) + {4'd0, slip_now} - {4'd0, back_now};
      position   <= position + {3'd0, slip_now} - {3'd0, back_now};
      word_valid <= whole;
    end
  end

  // The history and the word have no reset: the first word is whole only
  // after three halves have shifted in, and it is used only with
  // word_valid.
  always_ff @(posedge rx_clk) begin
    latest <= half;
    middle <= latest;
    oldest <= middle;
    if (whole)
      word <= assembled;
  end

endmodule
