// ----------------------------------------------------------------------------
// loop_regs.sv : register file of the strobe loop
// ----------------------------------------------------------------------------
module loop_regs (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [5:0]         address,
  input  logic [15:0]        write_data,
  input  logic               write,
  output logic [15:0]        read_data,

  // read-only results
  input  logic               done,
  input  logic               fail,
  input  logic [11:0]        flags,
  input  logic [7:1]         timed_out,
  input  logic [2:0]         step,
  input  logic [5:0]         code_c,
  input  logic [5:0]         code_s,
  input  logic signed [6:0]  offset,
  input  logic [1:0]         trim,
  input  logic [5:0]         vref_code,
  input  logic [6:0]         ui_wide,
  input  logic [6:0]         ui_codes,
  input  logic [5:0]         c_lock,
  input  logic [5:0]         c_eye,
  input  logic [3:0]         slips,
  input  logic [15:0]        total_skew,
  input  logic [15:0]        train_words,
  input  logic [15:0]        lock_words,

  // settings
  output logic [4:0]         threshold,
  output logic [5:0]         guard,
  output logic [15:0]        reset_words,
  output logic [15:0]        settle_words,
  output logic [5:0]         vref_default,
  output logic [111:0]       timeouts,
  output logic [6:0]         trim_limit0,
  output logic [6:0]         trim_limit1,
  output logic [6:0]         trim_limit2,
  output logic [7:0]         ui_scale0,
  output logic [7:0]         ui_scale1,
  output logic [7:0]         ui_scale2,
  output logic [7:0]         ui_scale3,
  output logic [15:0]        skew_min,
  output logic [15:0]        skew_max
);

  // --------------------------------------------------------------------------
  // Writable registers, address 16 upwards
  // --------------------------------------------------------------------------
  localparam int WRITABLE = 21;

  // The trim limits and scales come from the Vernier curves of the five
  // corners, the limits from the smallest ratio of a trim's range to the
  // widest's and the scales from the mean ratio.
  localparam logic [WRITABLE*16-1:0] DEFAULTS = {
    16'd176,   // 36 skew window maximum, 1/32 UI
    16'd32,    // 35 skew window minimum, 1/32 UI
    16'd64,    // 34 UI scale, trim 3
    16'd76,    // 33 UI scale, trim 2
    16'd91,    // 32 UI scale, trim 1
    16'd122,   // 31 UI scale, trim 0
    16'd26,    // 30 trim limit 2
    16'd21,    // 29 trim limit 1
    16'd16,    // 28 trim limit 0
    16'd512,   // 27 time-out, step 7
    16'd1536,  // 26 time-out, step 6
    16'd2048,  // 25 time-out, step 5
    16'd1536,  // 24 time-out, step 4
    16'd2048,  // 23 time-out, step 3 and missing data
    16'd4096,  // 22 time-out, step 2
    16'd64,    // 21 time-out, step 1
    16'd32,    // 20 VREF code before step 6
    16'd8,     // 19 settle words after a code change
    16'd8,     // 18 reset words
    16'd4,     // 17 tracking guard, codes
    16'd12     // 16 vote threshold of 16
  };

  logic [WRITABLE*16-1:0] stored;
  logic [5:0]             slot;

  assign slot = address - 6'd16;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      stored <= DEFAULTS;
    else if (write && address >= 6'd16 && address < 6'd16 + WRITABLE[5:0])
      stored[slot * 16 +: 16] <= write_data;
  end

  assign threshold    = stored[0*16 +: 5];
  assign guard        = stored[1*16 +: 6];
  assign reset_words  = stored[2*16 +: 16];
  assign settle_words = stored[3*16 +: 16];
  assign vref_default = stored[4*16 +: 6];
  assign timeouts     = stored[5*16 +: 112];
  assign trim_limit0  = stored[12*16 +: 7];
  assign trim_limit1  = stored[13*16 +: 7];
  assign trim_limit2  = stored[14*16 +: 7];
  assign ui_scale0    = stored[15*16 +: 8];
  assign ui_scale1    = stored[16*16 +: 8];
  assign ui_scale2    = stored[17*16 +: 8];
  assign ui_scale3    = stored[18*16 +: 8];
  assign skew_min     = stored[19*16 +: 16];
  assign skew_max     = stored[20*16 +: 16];

  // --------------------------------------------------------------------------
  // Read mux
  // --------------------------------------------------------------------------
  // Status bits from 0: done, fail, UI not measured, restarted, second
  // saturation, missing data, missing strobe, no error-free line S code,
  // no error-free VREF code, skew outside the window, tracking guard,
  // tracking saturation, eye-centre fallback used.
  logic [15:0] offset_wide;

  assign offset_wide = {{9{offset[6]}}, offset};

  always_comb begin
    case (address)
      6'd0:    read_data = {2'b00, flags, fail, done};
      6'd1:    read_data = {8'd0, timed_out, 1'b0};
      6'd2:    read_data = {13'd0, step};
      6'd3:    read_data = {10'd0, code_c};
      6'd4:    read_data = {10'd0, code_s};
      6'd5:    read_data = offset_wide;
      6'd6:    read_data = {14'd0, trim};
      6'd7:    read_data = {10'd0, vref_code};
      6'd8:    read_data = {9'd0, ui_wide};
      6'd9:    read_data = {9'd0, ui_codes};
      6'd10:   read_data = {10'd0, c_lock};
      6'd11:   read_data = {10'd0, c_eye};
      6'd12:   read_data = {12'd0, slips};
      6'd13:   read_data = total_skew;
      6'd14:   read_data = train_words;
      6'd15:   read_data = lock_words;
      default: read_data = address < 6'd16 + WRITABLE[5:0] ? stored[slot * 16 +: 16] : 16'd0;
    endcase
  end

endmodule
