// ----------------------------------------------------------------------------
// loop_retime.sv : detector decision retimer into the word clock
// ----------------------------------------------------------------------------
module loop_retime (
  input  logic clk,
  input  logic rst_n,
  input  logic dec,
  input  logic flag,
  output logic flag_clr,
  output logic fresh,
  output logic decision
);

  // two-flop synchroniser, {flag, dec}
  logic [1:0] first;
  logic [1:0] second;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first  <= 2'b00;
      second <= 2'b00;
    end else begin
      first  <= {flag, dec};
      second <= first;
    end
  end

  // The clear is taken from the first flop, so a flag is cleared once it has
  // been captured and the next word's edge counts as a new decision.
  assign flag_clr = first[1];

  // unflagged decisions dropped
  assign fresh    = second[1];
  assign decision = second[1] & second[0];

endmodule
