// ----------------------------------------------------------------------------
// trim_select.sv : narrowest trim with one UI in 32 codes
// ----------------------------------------------------------------------------
module trim_select (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [6:0]  ui_wide,
  input  logic [6:0]  limit0,
  input  logic [6:0]  limit1,
  input  logic [6:0]  limit2,
  input  logic [7:0]  scale0,
  input  logic [7:0]  scale1,
  input  logic [7:0]  scale2,
  input  logic [7:0]  scale3,
  output logic [1:0]  trim,
  output logic [6:0]  ui_codes,
  output logic [10:0] ui_units
);

  // ui_wide is one UI in mean codes at the widest trim, the code count a
  // whole curve would give at its mean step. A limit is the widest-trim UI
  // at which that trim still holds one UI in 32 codes. A scale is 64 times
  // the widest range over that trim's.
  logic [7:0]  scale;
  logic [1:0]  trim_next;
  logic [15:0] product;

  always_comb begin
    if (ui_wide <= limit0) begin
      trim_next = 2'd0;
      scale     = scale0;
    end else if (ui_wide <= limit1) begin
      trim_next = 2'd1;
      scale     = scale1;
    end else if (ui_wide <= limit2) begin
      trim_next = 2'd2;
      scale     = scale2;
    end else begin
      trim_next = 2'd3;
      scale     = scale3;
    end
  end

  assign product = {9'd0, ui_wide} * {8'd0, scale} + 16'd32;

  // UI at the chosen trim in mean codes, and in step-table units of 1/8
  // code. Registered, because the multiply and the scans that use it do not
  // fit one word clock together; ui_wide changes once a training.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim     <= 2'd0;
      ui_codes <= 7'd0;
      ui_units <= 11'd0;
    end else begin
      trim     <= trim_next;
      ui_codes <= product[15:13] != 3'd0 ? 7'd127 : product[12:6];
      ui_units <= product[15:14] != 2'd0 ? 11'h7ff : 11'((product - 16'd28) >> 3);
    end
  end

endmodule
