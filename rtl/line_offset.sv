// ----------------------------------------------------------------------------
// line_offset.sv : line S code, C plus offset, saturating
// ----------------------------------------------------------------------------
module line_offset (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [5:0]        code_c,
  input  logic signed [6:0] offset,
  input  logic              override,
  input  logic [5:0]        override_code,
  output logic [5:0]        code_s,
  output logic              saturated
);

  logic signed [7:0] sum;
  logic        [5:0] sum_code;
  logic        [5:0] next_code;
  logic              next_saturated;

  assign sum      = $signed({2'b00, code_c}) + $signed({offset[6], offset});
  assign sum_code = sum[5:0];

  // clamp, never wrap
  always_comb begin
    next_saturated = 1'b0;
    if (override) begin
      next_code = override_code;
    end else if (sum < 0) begin
      next_code      = 6'd0;
      next_saturated = 1'b1;
    end else if (sum > 8'sd63) begin
      next_code      = 6'd63;
      next_saturated = 1'b1;
    end else begin
      next_code = sum_code;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_s    <= 6'd32;
      saturated <= 1'b0;
    end else begin
      code_s    <= next_code;
      saturated <= next_saturated;
    end
  end

endmodule
