// ----------------------------------------------------------------------------
// loop_top.sv : strobe loop logic on the word clock
// ----------------------------------------------------------------------------
module loop_top (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        train_start,
  input  logic        idle_request,
  input  logic        wake_request,

  // phase detector and receiver
  input  logic        dec,
  input  logic        flag,
  output logic        flag_clr,
  input  logic [15:0] rx_word,

  // analog side
  output logic        stb_toggle,
  output logic        stb_park,
  output logic        dq_park,
  output logic        stb_en,
  output logic        rx_reset,
  output logic        fifo_hold,
  output logic        slip,
  output logic        slip_back,
  // each DAC output's two tap trees and the select of its output mux
  output logic [5:0]  code_r_a,
  output logic [5:0]  code_r_b,
  output logic        code_r_sel,
  output logic [5:0]  code_s_a,
  output logic [5:0]  code_s_b,
  output logic        code_s_sel,
  output logic [1:0]  trim,
  output logic [5:0]  vref_code_a,
  output logic [5:0]  vref_code_b,
  output logic        vref_code_sel,
  output logic [15:0] tx_word,

  // register port
  input  logic [5:0]  reg_address,
  input  logic [15:0] reg_write_data,
  input  logic        reg_write,
  output logic [15:0] reg_read_data,

  // status
  output logic        trained,
  output logic        train_fail,
  output logic        track_flag,
  output logic        idle,
  output logic        wake_fail
);

  localparam logic [15:0] ALIGN_PATTERN = 16'h00ff;

  // --------------------------------------------------------------------------
  // Reset, asserted at once and released on the word clock
  // --------------------------------------------------------------------------
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // Nets between blocks
  // --------------------------------------------------------------------------
  logic               fresh;
  logic               decision;
  logic               vote_done;
  logic               vote_up;
  logic               vote_down;
  logic               vote_clear;
  logic               loop_enable;
  logic               c_load;
  logic [5:0]         c_load_value;
  logic               saturate_up;
  logic               saturate_down;
  logic signed [6:0]  offset;
  logic               s_override;
  logic [5:0]         s_override_code;
  logic               line_saturated;
  logic [1:0]         trim_choice;
  logic [6:0]         ui_wide;
  logic [6:0]         ui_codes;
  logic [10:0]        ui_units;
  logic [6:0]         ui_mean;
  logic [255:0]       steps;
  logic [63:0]        sweep_errors;
  logic               eye_start;
  logic               eye_done;
  logic               eye_found;
  logic               eye_fallback;
  logic [5:0]         eye_code;
  logic [9:0]         eye_code_fine;
  logic               vref_start;
  logic               vref_done;
  logic               vref_found;
  logic [5:0]         vref_middle;
  logic               vref_bounded;
  logic [5:0]         vref_line_s;
  logic [15:0]        vref_dwell;
  logic [15:0]        vref_wait;
  logic [5:0]         vref_inset;
  logic               divide_start;
  logic               divide_done;
  logic [10:0]        line_s_fraction;
  logic [15:0]        rx_held;
  logic               word_error;
  logic               align_found;
  logic [3:0]         align_shift;
  logic [15:0]        prbs_word;
  logic               pattern_select;
  logic [2:0]         step;
  logic               done;
  logic               fail;
  logic [11:0]        flags;
  logic [7:1]         timed_out;
  logic [5:0]         c_lock;
  logic [5:0]         c_eye;
  logic [3:0]         slips;
  logic [15:0]        total_skew;
  logic [15:0]        train_words;
  logic [15:0]        lock_words;
  logic [4:0]         threshold;
  logic [5:0]         guard;
  logic [15:0]        reset_words;
  logic [15:0]        settle_words;
  logic [5:0]         vref_default;
  logic [111:0]       timeouts;
  logic [6:0]         trim_limit0;
  logic [6:0]         trim_limit1;
  logic [6:0]         trim_limit2;
  logic [7:0]         ui_scale0;
  logic [7:0]         ui_scale1;
  logic [7:0]         ui_scale2;
  logic [7:0]         ui_scale3;
  logic [15:0]        skew_min;
  logic [15:0]        skew_max;
  logic               seq_stb_en;
  logic               seq_toggle;
  logic               seq_slip;
  logic               seq_loop_enable;
  logic               seq_vote_clear;
  logic               seq_c_load;
  logic [5:0]         seq_c_load_value;
  logic               idle_active;
  logic               idle_toggle;
  logic               idle_park;
  logic               idle_data_park;
  logic               idle_gate;
  logic               idle_marker;
  logic               idle_loop_hold;
  logic               idle_vote_clear;
  logic               idle_c_load;
  logic [5:0]         idle_c_load_value;
  logic               idle_slip;
  logic               guard_clear;
  logic [3:0]         idle_state;
  logic               wake_done;
  logic               wake_timed_out;
  logic               wake_misaligned;
  logic               moved_up;
  logic               moved_down;
  logic [15:0]        wake_words;
  logic [15:0]        idles;
  logic [15:0]        flush_words;
  logic [15:0]        wake_timeout;
  logic               gate_request;
  logic [5:0]         code_c;
  logic [5:0]         code_s;
  logic [5:0]         vref_code;
  logic [5:0]         code_r_active;
  logic [5:0]         code_s_active;
  logic [5:0]         vref_code_active;
  logic               code_r_settled;
  logic               code_s_settled;
  logic               vref_code_settled;
  logic               lines_settled;
  logic               c_step;
  logic [5:0]         discard_words;

  // --------------------------------------------------------------------------
  // Loop
  // --------------------------------------------------------------------------
  loop_retime retime (
    .clk      (clk),
    .rst_n    (reset_n),
    .dec      (dec),
    .flag     (flag),
    .flag_clr (flag_clr),
    .fresh    (fresh),
    .decision (decision)
  );

  // C steps at the next edge: a load, or a vote the counter takes
  assign c_step = c_load
               || (loop_enable && ((vote_up && code_c != 6'd63) || (vote_down && code_c != 6'd0)));

  loop_vote vote (
    .clk       (clk),
    .rst_n     (reset_n),
    .clear     (vote_clear),
    .fresh     (fresh),
    .decision  (decision),
    .threshold (threshold),
    .step      (c_step),
    .discard   (discard_words),
    .done      (vote_done),
    .up        (vote_up),
    .down      (vote_down)
  );

  loop_counter counter (
    .clk           (clk),
    .rst_n         (reset_n),
    .load          (c_load),
    .load_value    (c_load_value),
    .enable        (loop_enable),
    .up            (vote_up),
    .down          (vote_down),
    .code          (code_c),
    .saturate_up   (saturate_up),
    .saturate_down (saturate_down)
  );

  line_offset line_s (
    .clk           (clk),
    .rst_n         (reset_n),
    .code_c        (code_c),
    .offset        (offset),
    .override      (s_override),
    .override_code (s_override_code),
    .code_s        (code_s),
    .saturated     (line_saturated)
  );

  // --------------------------------------------------------------------------
  // DAC codes, each output's two tap trees written in turn
  // --------------------------------------------------------------------------
  // A new code goes into the idle tree and the output's mux swaps to it a
  // word later, so the tree driving a line never sees its bits change. Every
  // source of a code resets to 32, and so do both trees.
  dac_pingpong #(.RESET_CODE(6'd32)) line_r_dac (
    .clk     (clk),
    .rst_n   (reset_n),
    .code    (code_c),
    .code_a  (code_r_a),
    .code_b  (code_r_b),
    .sel     (code_r_sel),
    .active  (code_r_active),
    .settled (code_r_settled)
  );

  dac_pingpong #(.RESET_CODE(6'd32)) line_s_dac (
    .clk     (clk),
    .rst_n   (reset_n),
    .code    (code_s),
    .code_a  (code_s_a),
    .code_b  (code_s_b),
    .sel     (code_s_sel),
    .active  (code_s_active),
    .settled (code_s_settled)
  );

  dac_pingpong #(.RESET_CODE(6'd32)) vref_dac (
    .clk     (clk),
    .rst_n   (reset_n),
    .code    (vref_code),
    .code_a  (vref_code_a),
    .code_b  (vref_code_b),
    .sel     (vref_code_sel),
    .active  (vref_code_active),
    .settled (vref_code_settled)
  );

  // Both lines at the codes asked for. A load of C is registered before
  // the counter takes it, and line S follows C a clock later while line R's
  // swap is still pending, so the lines read settled only once the last
  // swap of a load has been made.
  assign lines_settled = code_r_settled && code_s_settled && !c_load;

  trim_select trims (
    .clk      (clk),
    .rst_n    (reset_n),
    .ui_wide  (ui_mean),
    .limit0   (trim_limit0),
    .limit1   (trim_limit1),
    .limit2   (trim_limit2),
    .scale0   (ui_scale0),
    .scale1   (ui_scale1),
    .scale2   (ui_scale2),
    .scale3   (ui_scale3),
    .trim     (trim_choice),
    .ui_codes (ui_codes),
    .ui_units (ui_units)
  );

  // --------------------------------------------------------------------------
  // Data
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      rx_held <= 16'h0000;
      tx_word <= 16'h0000;
    end else begin
      rx_held <= rx_word;
      tx_word <= pattern_select || idle_marker ? ALIGN_PATTERN : prbs_word;
    end
  end

  prbs_gen #(.ORDER(7)) generator (
    .clk   (clk),
    .rst_n (reset_n),
    .word  (prbs_word)
  );

  prbs_check #(.ORDER(7)) error_check (
    .clk    (clk),
    .rst_n  (reset_n),
    .word   (rx_held),
    .error  (word_error),
    .errors ()
  );

  word_align align (
    .word    (rx_held),
    .pattern (ALIGN_PATTERN),
    .found   (align_found),
    .shift   (align_shift)
  );

  // --------------------------------------------------------------------------
  // Sweep scans
  // --------------------------------------------------------------------------
  eye_centre eye (
    .clk         (clk),
    .rst_n       (reset_n),
    .start       (eye_start),
    .errors      (sweep_errors),
    .ui_units    (ui_units),
    .steps       (steps),
    .done        (eye_done),
    .found       (eye_found),
    .fallback    (eye_fallback),
    .centre      (eye_code),
    .centre_fine (eye_code_fine)
  );

  run_middle vref_run (
    .clk     (clk),
    .rst_n   (reset_n),
    .start   (vref_start),
    .errors  (sweep_errors),
    .done    (vref_done),
    .found   (vref_found),
    .middle  (vref_middle),
    .bounded (vref_bounded)
  );

  skew_divide line_s_delay (
    .clk      (clk),
    .rst_n    (reset_n),
    .start    (divide_start),
    .dividend ({code_s, 5'd0}),
    .divisor  (ui_codes),
    .done     (divide_done),
    .quotient (line_s_fraction)
  );

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  train_seq sequencer (
    .clk             (clk),
    .rst_n           (reset_n),
    .start           (train_start),
    .fresh           (fresh),
    .decision        (decision),
    .vote_done       (vote_done),
    .vote_up         (vote_up),
    .vote_down       (vote_down),
    .code_c          (code_c),
    .saturate_up     (saturate_up),
    .saturate_down   (saturate_down),
    .code_s          (code_s),
    .line_saturated  (line_saturated),
    .word_error      (word_error),
    .align_found     (align_found),
    .align_shift     (align_shift),
    .trim_choice     (trim_choice),
    .ui_codes        (ui_codes),
    .ui_units        (ui_units),
    .steps           (steps),
    .sweep_errors    (sweep_errors),
    .eye_start       (eye_start),
    .eye_done        (eye_done),
    .eye_found       (eye_found),
    .eye_fallback    (eye_fallback),
    .eye_code        (eye_code),
    .eye_code_fine   (eye_code_fine),
    .vref_start      (vref_start),
    .vref_done       (vref_done),
    .vref_found      (vref_found),
    .vref_middle     (vref_middle),
    .vref_bounded    (vref_bounded),
    .vref_dwell      (vref_dwell),
    .vref_wait       (vref_wait),
    .vref_inset      (vref_inset),
    .divide_start    (divide_start),
    .divide_done     (divide_done),
    .line_s_fraction (line_s_fraction),
    .reset_words     (reset_words),
    .settle_words    (settle_words),
    .timeouts        (timeouts),
    .guard           (guard),
    .vref_default    (vref_default),
    .skew_min        (skew_min),
    .skew_max        (skew_max),
    .guard_clear     (guard_clear),
    .rx_reset        (rx_reset),
    .stb_en          (seq_stb_en),
    .stb_toggle      (seq_toggle),
    .slip            (seq_slip),
    .trim            (trim),
    .vref_code       (vref_code),
    .loop_enable     (seq_loop_enable),
    .vote_clear      (seq_vote_clear),
    .c_load          (seq_c_load),
    .c_load_value    (seq_c_load_value),
    .s_override      (s_override),
    .s_override_code (s_override_code),
    .offset          (offset),
    .pattern_select  (pattern_select),
    .step            (step),
    .done            (done),
    .fail            (fail),
    .flags           (flags),
    .timed_out       (timed_out),
    .ui_wide         (ui_wide),
    .ui_mean         (ui_mean),
    .c_lock          (c_lock),
    .c_eye           (c_eye),
    .slips           (slips),
    .total_skew      (total_skew),
    .train_words     (train_words),
    .lock_words      (lock_words),
    .vref_line_s     (vref_line_s)
  );

  // --------------------------------------------------------------------------
  // Idle and wake
  // --------------------------------------------------------------------------
  idle_wake idle_control (
    .clk             (clk),
    .rst_n           (reset_n),
    .start           (train_start),
    .idle_request    (idle_request),
    .wake_request    (wake_request),
    .trained         (trained),
    .guard_flag      (flags[8]),
    .guard           (guard),
    .code_c          (code_c),
    .code_s          (code_s),
    .ui_codes        (ui_codes),
    .lines_settled   (lines_settled),
    .word_error      (word_error),
    .align_found     (align_found),
    .align_shift     (align_shift),
    .flush_words     (flush_words),
    .wake_timeout    (wake_timeout),
    .active          (idle_active),
    .strobe_toggle   (idle_toggle),
    .strobe_park     (idle_park),
    .data_park       (idle_data_park),
    .gate            (idle_gate),
    .fifo_hold       (fifo_hold),
    .marker          (idle_marker),
    .loop_hold       (idle_loop_hold),
    .vote_clear      (idle_vote_clear),
    .c_load          (idle_c_load),
    .c_load_value    (idle_c_load_value),
    .slip            (idle_slip),
    .slip_back       (slip_back),
    .guard_clear     (guard_clear),
    .state           (idle_state),
    .parked          (idle),
    .wake_done       (wake_done),
    .wake_timed_out  (wake_timed_out),
    .wake_misaligned (wake_misaligned),
    .moved_up        (moved_up),
    .moved_down      (moved_down),
    .wake_words      (wake_words),
    .idles           (idles)
  );

  // the idle sequence takes the lane from training while it runs
  assign stb_toggle   = idle_active ? idle_toggle : seq_toggle;
  assign stb_park     = idle_active && idle_park;
  assign dq_park      = idle_active && idle_data_park;
  assign gate_request = idle_active ? idle_gate : seq_stb_en;
  assign slip         = seq_slip | idle_slip;
  assign loop_enable  = seq_loop_enable && !idle_loop_hold;
  assign vote_clear   = seq_vote_clear | idle_vote_clear;
  assign c_load       = seq_c_load | idle_c_load;
  assign c_load_value = idle_c_load ? idle_c_load_value : seq_c_load_value;

  // The gate request changes on the rising edge at the start of a static
  // strobe word; taken on the falling edge, the gate moves half a word
  // later, in the middle of that word, away from any strobe transition
  // whatever the flight time (70 to 105 ps against 667 ps). This is a
  // half-cycle path from the word-clock flops.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)
      stb_en <= 1'b0;
    else
      stb_en <= gate_request;
  end

  // --------------------------------------------------------------------------
  // Registers and status
  // --------------------------------------------------------------------------
  loop_regs registers (
    .clk          (clk),
    .rst_n        (reset_n),
    .address      (reg_address),
    .write_data   (reg_write_data),
    .write        (reg_write),
    .read_data    (reg_read_data),
    .done         (done),
    .fail         (fail),
    .flags        (flags),
    .timed_out    (timed_out),
    .step         (step),
    .code_c       (code_c),
    .code_s       (code_s),
    .offset       (offset),
    .trim         (trim),
    .vref_code    (vref_code),
    .ui_wide      (ui_wide),
    .ui_codes     (ui_codes),
    .ui_mean      (ui_mean),
    .c_lock       (c_lock),
    .c_eye        (c_eye),
    .slips        (slips),
    .total_skew   (total_skew),
    .train_words  (train_words),
    .lock_words   (lock_words),
    .threshold    (threshold),
    .guard        (guard),
    .reset_words  (reset_words),
    .settle_words (settle_words),
    .vref_default (vref_default),
    .timeouts     (timeouts),
    .trim_limit0  (trim_limit0),
    .trim_limit1  (trim_limit1),
    .trim_limit2  (trim_limit2),
    .ui_scale0    (ui_scale0),
    .ui_scale1    (ui_scale1),
    .ui_scale2    (ui_scale2),
    .ui_scale3    (ui_scale3),
    .skew_min     (skew_min),
    .skew_max     (skew_max),
    .steps        (steps),
    .idle_status  ({4'd0, idle_state, 2'd0, moved_down, moved_up, wake_misaligned, wake_timed_out,
                    wake_done, idle}),
    .wake_words   (wake_words),
    .idles        (idles),
    .flush_words  (flush_words),
    .wake_timeout (wake_timeout),
    .vref_dwell   (vref_dwell),
    .vref_wait    (vref_wait),
    .vref_inset   (vref_inset),
    .vref_line_s  (vref_line_s),
    .discard_words (discard_words)
  );

  assign trained    = done && !fail;
  assign train_fail = fail;
  assign track_flag = flags[8] | flags[9];
  assign wake_fail  = wake_timed_out | wake_misaligned;

endmodule
