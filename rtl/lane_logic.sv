// ----------------------------------------------------------------------------
// lane_logic.sv : byte lane logic, loop and data path
// ----------------------------------------------------------------------------
module lane_logic (
  input  logic          clk,
  input  logic          clk_tx,
  input  logic          rx_clk,
  input  logic          rst_n,
  input  logic          train_start,
  input  logic          idle_request,
  input  logic          wake_request,

  // user data, eight DQ words of 16 UI
  input  logic [127:0]  tx_data,
  output logic [127:0]  rx_data,
  output logic          rx_valid,

  // serialisers and demuxes, nine pins of 8 bits at 1.5 GHz
  output logic [71:0]   tx_half,
  input  logic [71:0]   rx_half,

  // phase detector
  input  logic          dec,
  input  logic          flag,
  output logic          flag_clr,

  // analog side
  output logic          stb_toggle,
  output logic          stb_park,
  output logic          dq_park,
  output logic          stb_en,
  output logic          rx_reset,
  output logic [5:0]    code_r_a,
  output logic [5:0]    code_r_b,
  output logic          code_r_sel,
  output logic [5:0]    code_s_a,
  output logic [5:0]    code_s_b,
  output logic          code_s_sel,
  output logic [1:0]    trim,
  output logic [5:0]    vref_code_a,
  output logic [5:0]    vref_code_b,
  output logic          vref_code_sel,

  // register port
  input  logic [6:0]    reg_address,
  input  logic [15:0]   reg_write_data,
  input  logic          reg_write,
  output logic [15:0]   reg_read_data,

  // status
  output logic          trained,
  output logic          train_fail,
  output logic          track_flag,
  output logic          idle,
  output logic          wake_fail
);

  localparam int PINS     = 9;
  localparam int DETECTOR = 0;

  localparam logic [1:0] SOURCE_LOOP   = 2'd0;
  localparam logic [1:0] SOURCE_USER   = 2'd1;
  localparam logic [1:0] SOURCE_PRBS15 = 2'd2;
  localparam logic [1:0] SOURCE_PRBS7  = 2'd3;

  // --------------------------------------------------------------------------
  // Resets, asserted at once and released on each clock
  // --------------------------------------------------------------------------
  logic [1:0] word_sync;
  logic [1:0] tx_sync;
  logic       word_rst_n;
  logic       tx_rst_n;
  logic       rx_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      word_sync <= 2'b00;
    else
      word_sync <= {word_sync[0], 1'b1};
  end

  always_ff @(posedge clk_tx or negedge rst_n) begin
    if (!rst_n)
      tx_sync <= 2'b00;
    else
      tx_sync <= {tx_sync[0], 1'b1};
  end

  assign word_rst_n = word_sync[1];
  assign tx_rst_n   = tx_sync[1];

  // The receive side is released only while the strobe gate is closed, so
  // no rx_clk edge meets the release and it needs no synchroniser. The
  // FIFO's read side resets with it, so both pointers restart together.
  logic read_rst_n;

  assign rx_rst_n   = rst_n && !rx_reset;
  assign read_rst_n = word_rst_n && !rx_reset;

  // --------------------------------------------------------------------------
  // Loop, sequencer and idle control
  // --------------------------------------------------------------------------
  logic [15:0] loop_tx_word;
  logic [15:0] loop_rx_word;
  logic [15:0] loop_read_data;
  logic        slip;
  logic        slip_back;
  logic        fifo_hold;

  loop_top loop (
    .clk            (clk),
    .rst_n          (rst_n),
    .train_start    (train_start),
    .idle_request   (idle_request),
    .wake_request   (wake_request),
    .dec            (dec),
    .flag           (flag),
    .flag_clr       (flag_clr),
    .rx_word        (loop_rx_word),
    .stb_toggle     (stb_toggle),
    .stb_park       (stb_park),
    .dq_park        (dq_park),
    .stb_en         (stb_en),
    .rx_reset       (rx_reset),
    .fifo_hold      (fifo_hold),
    .slip           (slip),
    .slip_back      (slip_back),
    .code_r_a       (code_r_a),
    .code_r_b       (code_r_b),
    .code_r_sel     (code_r_sel),
    .code_s_a       (code_s_a),
    .code_s_b       (code_s_b),
    .code_s_sel     (code_s_sel),
    .trim           (trim),
    .vref_code_a    (vref_code_a),
    .vref_code_b    (vref_code_b),
    .vref_code_sel  (vref_code_sel),
    .tx_word        (loop_tx_word),
    .reg_address    (reg_address[5:0]),
    .reg_write_data (reg_write_data),
    .reg_write      (reg_write && !reg_address[6]),
    .reg_read_data  (loop_read_data),
    .trained        (trained),
    .train_fail     (train_fail),
    .track_flag     (track_flag),
    .idle           (idle),
    .wake_fail      (wake_fail)
  );

  // --------------------------------------------------------------------------
  // Data path registers, addresses 64 upwards
  // --------------------------------------------------------------------------
  logic [1:0]  source;
  logic        dbi_enable;
  logic        check_prbs15;
  logic [8:0]  pin_errors;
  logic [15:0] error_words;
  logic        underflow;
  logic        overflow;
  logic [3:0]  position;
  logic [2:0]  level;
  logic        clear_errors;
  logic        clear_fifo;

  always_ff @(posedge clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      source       <= SOURCE_LOOP;
      dbi_enable   <= 1'b1;
      check_prbs15 <= 1'b0;
    end else if (reg_write && reg_address == 7'd64) begin
      source       <= reg_write_data[1:0];
      dbi_enable   <= reg_write_data[2];
      check_prbs15 <= reg_write_data[3];
    end
  end

  assign clear_errors = reg_write && reg_address == 7'd65;
  assign clear_fifo   = reg_write && reg_address == 7'd67;

  // --------------------------------------------------------------------------
  // Transmit words
  // --------------------------------------------------------------------------
  logic [16*PINS-1:0] prbs15_tx;
  logic [16*PINS-1:0] prbs7_tx;
  logic [16*PINS-1:0] pattern;
  logic [127:0]       dq_words;
  logic [16*PINS-1:0] encoded;
  logic [15:0]        dbi_pattern [2];
  logic [16*PINS-1:0] tx_words;

  for (genvar p = 0; p < PINS; p++) begin : tx_pin
    prbs_gen #(.ORDER(15), .SEED(15'h7fff ^ 15'(p * 4099))) prbs15 (
      .clk   (clk),
      .rst_n (word_rst_n),
      .word  (prbs15_tx[16*p +: 16])
    );

    prbs_gen #(.ORDER(7)) prbs7 (
      .clk   (clk),
      .rst_n (word_rst_n),
      .word  (prbs7_tx[16*p +: 16])
    );
  end

  always_comb begin
    case (source)
      SOURCE_PRBS15: pattern = prbs15_tx;
      SOURCE_PRBS7:  pattern = prbs7_tx;
      default:       pattern = {PINS{loop_tx_word}};
    endcase
  end

  assign dq_words = source == SOURCE_USER ? tx_data : pattern[127:0];

  // Patterns pass the encoder with DBI off, so its history is the wires
  // sent; the DBI pin's pattern takes the encoder's two words of latency.
  dbi_encode encoder (
    .clk    (clk),
    .rst_n  (word_rst_n),
    .enable (dbi_enable && source == SOURCE_USER),
    .data   (dq_words),
    .wires  (encoded)
  );

  always_ff @(posedge clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      dbi_pattern[0] <= 16'h0000;
      dbi_pattern[1] <= 16'h0000;
    end else begin
      dbi_pattern[0] <= source == SOURCE_USER ? 16'h0000 : pattern[128 +: 16];
      dbi_pattern[1] <= dbi_pattern[0];
    end
  end

  assign tx_words = {encoded[143:128] | dbi_pattern[1], encoded[127:0]};

  stage_16to8 #(.PINS(PINS)) transmit (
    .clk    (clk),
    .clk_tx (clk_tx),
    .rst_n  (tx_rst_n),
    .word   (tx_words),
    .half   (tx_half)
  );

  // --------------------------------------------------------------------------
  // Receive words
  // --------------------------------------------------------------------------
  // Each slip crosses to rx_clk as a toggle, so slips on consecutive word
  // clocks stay apart.
  logic               slip_toggle;
  logic               slip_back_toggle;
  logic [16*PINS-1:0] rx_words;
  logic               rx_words_valid;
  logic [16*PINS-1:0] read_words;
  logic               read_valid;

  always_ff @(posedge clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      slip_toggle      <= 1'b0;
      slip_back_toggle <= 1'b0;
    end else begin
      slip_toggle      <= slip_toggle ^ slip;
      slip_back_toggle <= slip_back_toggle ^ slip_back;
    end
  end

  stage_8to16 #(.PINS(PINS)) receive (
    .rx_clk           (rx_clk),
    .rx_rst_n         (rx_rst_n),
    .half             (rx_half),
    .slip_toggle      (slip_toggle),
    .slip_back_toggle (slip_back_toggle),
    .word             (rx_words),
    .word_valid       (rx_words_valid),
    .position         (position)
  );

  word_fifo #(.WIDTH(16 * PINS), .DEPTH(4)) crossing (
    .rx_clk     (rx_clk),
    .rx_rst_n   (rx_rst_n),
    .write      (rx_words_valid),
    .write_data (rx_words),
    .clk        (clk),
    .rst_n      (read_rst_n),
    .hold       (fifo_hold),
    .clear      (clear_fifo),
    .read_data  (read_words),
    .read_valid (read_valid),
    .underflow  (underflow),
    .overflow   (overflow),
    .level      (level)
  );

  assign loop_rx_word = read_words[16*DETECTOR +: 16];

  dbi_decode decoder (
    .clk    (clk),
    .rst_n  (word_rst_n),
    .enable (dbi_enable && source == SOURCE_USER),
    .wires  (read_words),
    .data   (rx_data)
  );

  always_ff @(posedge clk or negedge word_rst_n) begin
    if (!word_rst_n)
      rx_valid <= 1'b0;
    else
      rx_valid <= read_valid;
  end

  // --------------------------------------------------------------------------
  // Pattern checkers, every pin
  // --------------------------------------------------------------------------
  logic [PINS-1:0] prbs15_error;
  logic [PINS-1:0] prbs7_error;
  logic [PINS-1:0] pin_error;

  for (genvar p = 0; p < PINS; p++) begin : rx_pin
    prbs_check #(.ORDER(15)) prbs15 (
      .clk    (clk),
      .rst_n  (word_rst_n),
      .word   (read_words[16*p +: 16]),
      .error  (prbs15_error[p]),
      .errors ()
    );

    prbs_check #(.ORDER(7)) prbs7 (
      .clk    (clk),
      .rst_n  (word_rst_n),
      .word   (read_words[16*p +: 16]),
      .error  (prbs7_error[p]),
      .errors ()
    );
  end

  assign pin_error = check_prbs15 ? prbs15_error : prbs7_error;

  // A word counts once whichever pins fail; a read word feeds its checker
  // one clock later, so the flags follow read_valid by one clock.
  logic checked;

  always_ff @(posedge clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      checked     <= 1'b0;
      pin_errors  <= 9'd0;
      error_words <= 16'd0;
    end else begin
      checked <= read_valid;
      if (clear_errors) begin
        pin_errors  <= pin_errors & ~reg_write_data[8:0];
        error_words <= 16'd0;
      end else if (checked) begin
        pin_errors <= pin_errors | pin_error;
        if (|pin_error && error_words != 16'hffff)
          error_words <= error_words + 16'd1;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Status across from rx_clk
  // --------------------------------------------------------------------------
  // The slip position changes only at a slip, long before it is read, so
  // each bit passes two flops alone.
  logic [3:0] position_sync [2];

  always_ff @(posedge clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      position_sync[0] <= 4'd0;
      position_sync[1] <= 4'd0;
    end else begin
      position_sync[0] <= position;
      position_sync[1] <= position_sync[0];
    end
  end

  // --------------------------------------------------------------------------
  // Read mux
  // --------------------------------------------------------------------------
  // Address 64: source in bits 1:0 (loop words, user data, PRBS15, PRBS7
  // on every pin), DBI-AC on in bit 2, PRBS15 checked in bit 3. Address 65:
  // pins that saw a pattern error, written ones clear. 66: words with an
  // error. 67: FIFO underflow in bit 0 and overflow in bit 1 (a write
  // clears both), level in bits 6:4, slip position in bits 11:8.
  logic data_path_address;

  assign data_path_address = reg_address[6];

  always_comb begin
    case (reg_address)
      7'd64:   reg_read_data = {12'd0, check_prbs15, dbi_enable, source};
      7'd65:   reg_read_data = {7'd0, pin_errors};
      7'd66:   reg_read_data = error_words;
      7'd67:   reg_read_data = {4'd0, position_sync[1], 1'b0, level, 2'd0, overflow, underflow};
      default: reg_read_data = data_path_address ? 16'd0 : loop_read_data;
    endcase
  end

endmodule
