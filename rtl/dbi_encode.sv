// ----------------------------------------------------------------------------
// dbi_encode.sv : DBI-AC encoder of one byte, two-word pipeline
// ----------------------------------------------------------------------------
module dbi_encode (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic [127:0] data,
  output logic [143:0] wires
);

  // data[16*p + u] is pin p at UI u, and wires[128 + u] the DBI wire at UI u
  logic [16:0][7:0] raw;
  logic [15:0]      flip;
  logic [15:0]      held_flip;
  logic [127:0]     held_data;
  logic             held_enable;
  logic [15:0]      dbi;

  function automatic logic [3:0] ones(input logic [7:0] bits);
    ones = 4'd0;
    for (int i = 0; i < 8; i++)
      ones = ones + 4'(bits[i]);
  endfunction

  // raw[u + 1] is UI u, and raw[0] UI 15 of the word before, which is held
  // in stage one, so reset parks it low
  for (genvar p = 0; p < 8; p++) begin : pin
    assign raw[0][p] = held_data[16 * p + 15];

    for (genvar u = 0; u < 16; u++) begin : ui
      assign raw[u + 1][p] = data[16 * p + u];
    end
  end

  // DBI-AC rewritten as d_u = d_(u-1) ^ (popcount(x_u ^ x_(u-1)) >= 5) on raw bytes x:
  // no flip waits on an earlier decision, so no serial chain limits the word clock.
  for (genvar u = 0; u < 16; u++) begin : toggles
    assign flip[u] = ones(raw[u + 1] ^ raw[u]) >= 4'd5;
  end

  // stage one: flips
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_flip   <= 16'h0000;
      held_data   <= 128'h0;
      held_enable <= 1'b0;
    end else begin
      held_flip   <= flip;
      held_data   <= data;
      held_enable <= enable;
    end
  end

  // prefix XOR seeded with the last DBI sent
  for (genvar u = 0; u < 16; u++) begin : prefix
    assign dbi[u] = held_enable & (wires[143] ^ (^held_flip[u:0]));
  end

  // stage two: wires
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wires <= 144'h0;
    end else begin
      wires <= {dbi, held_data ^ {8{dbi}}};
    end
  end

endmodule
