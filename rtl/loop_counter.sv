// ----------------------------------------------------------------------------
// loop_counter.sv : six-bit up/down counter C of line R
// ----------------------------------------------------------------------------
module loop_counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [5:0] load_value,
  input  logic       enable,
  input  logic       up,
  input  logic       down,
  output logic [5:0] code,
  output logic       saturate_up,
  output logic       saturate_down
);

  // step requests past either end
  assign saturate_up   = enable && up   && code == 6'd63;
  assign saturate_down = enable && down && code == 6'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= 6'd32;
    else if (load)
      code <= load_value;
    else if (enable && up && code != 6'd63)
      code <= code + 6'd1;
    else if (enable && down && code != 6'd0)
      code <= code - 6'd1;
  end

endmodule
