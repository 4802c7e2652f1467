// ----------------------------------------------------------------------------
// word_align.sv : rotation of a received alignment word
// ----------------------------------------------------------------------------
module word_align (
  input  logic [15:0] word,
  input  logic [15:0] pattern,
  output logic        found,
  output logic [3:0]  shift
);

  // word[i] = pattern[(i + shift) mod 16]
  logic [31:0] doubled;
  logic [15:0] hits;

  assign doubled = {pattern, pattern};

  for (genvar m = 0; m < 16; m++) begin : rotation
    assign hits[m] = word == doubled[m +: 16];
  end

  // lowest matching rotation
  always_comb begin
    found = |hits;
    shift = 4'd0;
    for (int m = 15; m >= 0; m--)
      if (hits[m])
        shift = 4'(m);
  end

endmodule
