// ----------------------------------------------------------------------------
// dac_pingpong.sv : codes of one DAC output's two tap trees and their mux
// ----------------------------------------------------------------------------
// Each DAC output has two tap trees on one resistor string and a 2:1 mux
// at their outputs (sel 0: tree A drives the output, sel 1: tree B). A new
// code is written into the idle tree, and sel swaps the trees one word
// clock later, so the tree that drives the output never sees its code bits
// change, the idle tree settles for a whole word with its bits skewed as
// they may be, and a step of the output is the one edge of sel.
module dac_pingpong #(
  parameter logic [5:0] RESET_CODE = 6'd32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] code,
  output logic [5:0] code_a,
  output logic [5:0] code_b,
  output logic       sel,
  output logic [5:0] active,
  output logic       settled
);

  // The registers hold the complement of each output. The kit's flops have
  // only an inverted output, so a true register drives its port through an
  // inverter as well as the port buffer, and behind the clock tree's 194 ps
  // that inverter's 37 ps left sel 1 ps late of the 350 ps the constraints
  // allow after the word clock (flow bench, slow library corner).
  logic [5:0] code_a_n;
  logic [5:0] code_b_n;
  logic       sel_n;
  logic       pending;

  assign code_a = ~code_a_n;
  assign code_b = ~code_b_n;
  assign sel    = ~sel_n;

  // the code the output takes, from the tree sel selects
  assign active = sel ? code_b : code_a;

  // no swap under way and the output at the code asked for
  assign settled = !pending && active == code;

  // A code that moves while a swap is pending waits for the swap; the
  // trees then take the latest code, skipping any in between.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_a_n <= ~RESET_CODE;
      code_b_n <= ~RESET_CODE;
      sel_n    <= 1'b1;
      pending  <= 1'b0;
    end else if (pending) begin
      sel_n    <= ~sel_n;
      pending  <= 1'b0;
    end else if (code != active) begin
      if (sel)
        code_a_n <= ~code;
      else
        code_b_n <= ~code;
      pending  <= 1'b1;
    end
  end

endmodule
