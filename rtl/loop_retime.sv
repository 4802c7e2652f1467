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

  // edge_flag clears on a rising edge of clr, so clr must fall inside every
  // word: it is high from each word clock's rising edge to its falling edge.
  // It is the XOR of a flop that toggles on the rising edge and its copy on
  // the falling edge, so only one input moves at a time (no glitch), and it
  // rises a clock-to-output after the edge at which the first flop has taken
  // the flag, so the word's edges are counted before they are cleared.
  logic clr_rise;
  logic clr_fall;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      clr_rise <= 1'b0;
    else
      clr_rise <= ~clr_rise;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      clr_fall <= 1'b0;
    else
      clr_fall <= clr_rise;
  end

  assign flag_clr = clr_rise ^ clr_fall;

  // unflagged decisions dropped
  assign fresh    = second[1];
  assign decision = second[1] & second[0];

endmodule
