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
  // in stage one; the DBI decisions stay low until the encoder is enabled,
  // by which time the held word is known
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

  // stage one: flips; the data has no reset and is known a clock after
  // its source
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_flip   <= 16'h0000;
      held_enable <= 1'b0;
    end else begin
      held_flip   <= flip;
      held_enable <= enable;
    end
  end

  always_ff @(posedge clk)
    held_data <= data;

  // prefix XOR seeded with the last DBI sent
  for (genvar u = 0; u < 16; u++) begin : prefix
    assign dbi[u] = held_enable & (wires[143] ^ (^held_flip[u:0]));
  end

  // stage two: wires. The DBI wires are reset, since the last of them
  // seeds the next word's decisions; the DQ wires are not.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      wires[143:128] <= 16'h0000;
    else
      wires[143:128] <= dbi;
  end

  always_ff @(posedge clk)
    wires[127:0] <= held_data ^ {8{dbi}};

endmodule
