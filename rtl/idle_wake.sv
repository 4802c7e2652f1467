// ----------------------------------------------------------------------------
// idle_wake.sv : idle entry, held lane and wake without retraining
// ----------------------------------------------------------------------------
module idle_wake (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        idle_request,
  input  logic        wake_request,
  input  logic        trained,

  // tracking guard and the codes it moves
  input  logic        guard_flag,
  input  logic [5:0]  guard,
  input  logic [5:0]  code_c,
  input  logic [5:0]  code_s,
  input  logic [6:0]  ui_codes,
  input  logic        lines_settled,

  // received data
  input  logic        word_error,
  input  logic        align_found,
  input  logic [3:0]  align_shift,

  // registers
  input  logic [15:0] flush_words,
  input  logic [15:0] wake_timeout,

  // lane while idle or waking
  output logic        active,
  output logic        strobe_toggle,
  output logic        strobe_park,
  output logic        data_park,
  output logic        gate,
  output logic        fifo_hold,
  output logic        marker,
  output logic        loop_hold,
  output logic        vote_clear,
  output logic        c_load,
  output logic [5:0]  c_load_value,
  output logic        slip,
  output logic        slip_back,
  output logic        guard_clear,

  // status
  output logic [3:0]  state,
  output logic        parked,
  output logic        wake_done,
  output logic        wake_timed_out,
  output logic        wake_misaligned,
  output logic        moved_up,
  output logic        moved_down,
  output logic [15:0] wake_words,
  output logic [15:0] idles
);

  // --------------------------------------------------------------------------
  // States
  // --------------------------------------------------------------------------
  localparam logic [3:0] RUN         = 4'd0;
  localparam logic [3:0] FLUSH       = 4'd1;
  localparam logic [3:0] STOP_STATIC = 4'd2;
  localparam logic [3:0] PARK        = 4'd3;
  localparam logic [3:0] WAKE_STATIC = 4'd4;
  localparam logic [3:0] PREAMBLE    = 4'd5;
  localparam logic [3:0] MARKER      = 4'd6;
  localparam logic [3:0] MARKER_TWO  = 4'd7;
  localparam logic [3:0] CHECK       = 4'd8;
  localparam logic [3:0] WAKE_FAIL   = 4'd9;

  logic [15:0] count;
  logic        wake_pending;
  logic        wake_waiting;
  logic [2:0]  marker_age;

  // --------------------------------------------------------------------------
  // Lines settled before the gate opens
  // --------------------------------------------------------------------------
  // A move of the lines at idle reaches each line through its DAC's
  // ping-pong, which writes the idle tree and swaps the trees a word later;
  // the line then settles for about seven time constants of the tree, which
  // fit in one word. The wake's static word, whose middle opens the gate,
  // starts only once both ping-pongs have been settled for MOVE_SETTLE_WORDS
  // whole words, so the gate opens at least one and a half words after the
  // last swap and the first strobe edges through it meet lines settled at
  // their new codes. lines_settled is low from the load of C until line S's
  // swap; it is steady through each word, and quiet counts the whole words
  // before this one in which it was high.
  localparam logic [2:0] MOVE_SETTLE_WORDS = 3'd1;

  logic [1:0] quiet;
  logic       lines_ready;

  assign lines_ready = lines_settled && {1'b0, quiet} + 3'd1 >= MOVE_SETTLE_WORDS;

  // --------------------------------------------------------------------------
  // One-UI move at idle
  // --------------------------------------------------------------------------
  // Both lines move one UI of codes towards mid-range: down where their sum
  // lies in the upper half, where the words then arrive one bit earlier and
  // the 8:16 stage slips back one bit, else up with a forward slip. The
  // guard flag is cleared once the wake ends, when line S has followed C.
  logic       move_down;
  logic       move_fits;
  logic [6:0] c_wide;
  logic [6:0] s_wide;

  assign c_wide    = {1'b0, code_c};
  assign s_wide    = {1'b0, code_s};
  assign move_down = c_wide + s_wide > 7'd63;
  assign move_fits = move_down ? (c_wide >= ui_codes && s_wide >= ui_codes)
                               : (c_wide + ui_codes <= 7'd63 && s_wide + ui_codes <= 7'd63);

  // --------------------------------------------------------------------------
  // Lane outputs of each state
  // --------------------------------------------------------------------------
  // The strobe stops and restarts on word boundaries, so only whole words
  // of 16 edges reach the dividers. The gate request changes in the static
  // words; the top registers it on the falling edge, so the gate itself
  // switches half a word into them.
  assign active        = state != RUN;
  assign strobe_toggle = state == FLUSH || state == PREAMBLE || state == MARKER
                      || state == MARKER_TWO || state == CHECK || state == WAKE_FAIL;
  assign strobe_park   = state == PARK;
  assign data_park     = state == STOP_STATIC || state == PARK || state == WAKE_STATIC || state == PREAMBLE;
  assign gate          = state != STOP_STATIC && state != PARK;
  assign fifo_hold     = state == STOP_STATIC || state == PARK || state == WAKE_STATIC;
  assign marker        = state == PREAMBLE || state == MARKER;
  assign loop_hold     = state != RUN && state != FLUSH;
  assign parked        = state == PARK;

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= RUN;
      count           <= 16'd0;
      wake_pending    <= 1'b0;
      wake_waiting    <= 1'b0;
      marker_age      <= 3'd0;
      vote_clear      <= 1'b0;
      c_load          <= 1'b0;
      c_load_value    <= 6'd32;
      slip            <= 1'b0;
      slip_back       <= 1'b0;
      guard_clear     <= 1'b0;
      wake_done       <= 1'b0;
      wake_timed_out  <= 1'b0;
      wake_misaligned <= 1'b0;
      moved_up        <= 1'b0;
      moved_down      <= 1'b0;
      wake_words      <= 16'd0;
      idles           <= 16'd0;
      quiet           <= 2'd0;
    end else begin

      // whole words with both lines settled, from the last swap
      if (!lines_settled)
        quiet <= 2'd0;
      else if (quiet != 2'd3)
        quiet <= quiet + 2'd1;

      // pulses and the word count of each state
      vote_clear  <= 1'b0;
      c_load      <= 1'b0;
      slip        <= 1'b0;
      slip_back   <= 1'b0;
      guard_clear <= 1'b0;
      if (count != 16'hffff)
        count <= count + 16'd1;
      if (wake_request && state != RUN && state != PARK)
        wake_pending <= 1'b1;

      case (state)

        RUN: begin
          if (idle_request && trained) begin
            state           <= flush_words == 16'd0 ? STOP_STATIC : FLUSH;
            count           <= 16'd1;
            wake_pending    <= 1'b0;
            wake_done       <= 1'b0;
            wake_timed_out  <= 1'b0;
            wake_misaligned <= 1'b0;
            moved_up        <= 1'b0;
            moved_down      <= 1'b0;
            wake_words      <= 16'd0;
          end
        end

        // data words with the strobe running push the last word out
        FLUSH: begin
          if (count >= flush_words)
            state <= STOP_STATIC;
        end

        // one static word with the gate closing in its middle
        STOP_STATIC: begin
          state <= PARK;
          count <= 16'd0;
          idles <= idles + 16'd1;
          if (guard_flag && move_fits) begin
            c_load       <= 1'b1;
            c_load_value <= move_down ? code_c - ui_codes[5:0] : code_c + ui_codes[5:0];
            slip_back    <= move_down;
            slip         <= !move_down;
            moved_down   <= move_down;
            moved_up     <= !move_down;
          end
        end

        // Both legs low, codes, dividers and FIFO pointers held. A wake
        // asked for while the lines still move waits for them, and the
        // words it waits count towards the wake from the first of them.
        PARK: begin
          if (wake_request || wake_pending) begin
            if (lines_ready) begin
              state        <= WAKE_STATIC;
              wake_pending <= 1'b0;
              wake_waiting <= 1'b0;
              if (!wake_waiting)
                count <= 16'd1;
            end else if (!wake_waiting) begin
              wake_pending <= 1'b1;
              wake_waiting <= 1'b1;
              count        <= 16'd1;
            end
          end
        end

        // one static word with the gate opening in its middle
        WAKE_STATIC: state <= PREAMBLE;

        // eight strobe cycles, sixteen edges, while the line settles
        PREAMBLE: state <= MARKER;

        // Two alignment words, then data. A wrong number of edges shifts
        // the received words, and only a repeated pattern turns any shift
        // into a rotation that the alignment finds: one word would be read
        // with data bits in it.
        MARKER: state <= MARKER_TWO;

        MARKER_TWO: begin
          state      <= CHECK;
          marker_age <= 3'd0;
        end

        // The first word holding the pattern must hold it unrotated, and the
        // second data word after the markers must check clean: the checker's
        // error lags its word by one clock, and the first data word is
        // predicted from the marker's bits, which PRBS7 never matches.
        CHECK: begin
          if (marker_age == 3'd0 && align_found) begin
            if (align_shift == 4'd0) begin
              marker_age <= 3'd1;
            end else begin
              wake_misaligned <= 1'b1;
              wake_words      <= count;
              state           <= WAKE_FAIL;
            end
          end else if (marker_age != 3'd0 && marker_age != 3'd4) begin
            marker_age <= marker_age + 3'd1;
          end else if (marker_age == 3'd4 && !word_error) begin
            wake_done   <= 1'b1;
            wake_words  <= count;
            vote_clear  <= 1'b1;
            guard_clear <= moved_up | moved_down;
            state       <= RUN;
          end
          if (count >= wake_timeout) begin
            wake_timed_out <= 1'b1;
            wake_words     <= count;
            state          <= WAKE_FAIL;
          end
        end

        // strobe running, loop held, until a new training
        WAKE_FAIL: begin
        end

        default: state <= RUN;

      endcase

      // a training start ends any idle
      if (start) begin
        state        <= RUN;
        wake_pending <= 1'b0;
        wake_waiting <= 1'b0;
      end
    end
  end

endmodule
