// ----------------------------------------------------------------------------
// dbi_decode.sv : DBI decoder of one byte, one register
// ----------------------------------------------------------------------------
module dbi_decode (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic [143:0] wires,
  output logic [127:0] data
);

  // each DQ wire of UI u against the DBI wire wires[128 + u]
  logic [15:0] dbi;

  assign dbi = enable ? wires[143:128] : 16'h0000;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      data <= 128'h0;
    else
      data <= wires[127:0] ^ {8{dbi}};
  end

endmodule
