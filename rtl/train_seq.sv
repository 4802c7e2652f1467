// ----------------------------------------------------------------------------
// train_seq.sv : training sequencer, steps one to seven and tracking
// ----------------------------------------------------------------------------
module train_seq (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,

  // loop
  input  logic               fresh,
  input  logic               decision,
  input  logic               vote_done,
  input  logic               vote_up,
  input  logic               vote_down,
  input  logic [5:0]         code_c,
  input  logic               saturate_up,
  input  logic               saturate_down,
  input  logic [5:0]         code_s,
  input  logic               line_saturated,

  // received data
  input  logic               word_error,
  input  logic               align_found,
  input  logic [3:0]         align_shift,

  // trim choice and the step table
  input  logic [1:0]         trim_choice,
  input  logic [6:0]         ui_codes,
  input  logic [10:0]        ui_units,
  input  logic [255:0]       steps,

  // sweep scans
  output logic [63:0]        sweep_errors,
  output logic               eye_start,
  input  logic               eye_done,
  input  logic               eye_found,
  input  logic               eye_fallback,
  input  logic [5:0]         eye_code,
  input  logic [9:0]         eye_code_fine,
  output logic               vref_start,
  input  logic               vref_done,
  input  logic               vref_found,
  input  logic [5:0]         vref_middle,
  input  logic               vref_bounded,

  // line S delay in 1/32 UI
  output logic               divide_start,
  input  logic               divide_done,
  input  logic [10:0]        line_s_fraction,

  // registers
  input  logic [15:0]        reset_words,
  input  logic [15:0]        settle_words,
  input  logic [111:0]       timeouts,
  input  logic [5:0]         guard,
  input  logic [5:0]         vref_default,
  input  logic [15:0]        vref_dwell,
  input  logic [15:0]        vref_wait,
  input  logic [5:0]         vref_inset,
  input  logic [15:0]        skew_min,
  input  logic [15:0]        skew_max,
  input  logic               guard_clear,

  // analog side and loop control
  output logic               rx_reset,
  output logic               stb_en,
  output logic               stb_toggle,
  output logic               slip,
  output logic [1:0]         trim,
  output logic [5:0]         vref_code,
  output logic               loop_enable,
  output logic               vote_clear,
  output logic               c_load,
  output logic [5:0]         c_load_value,
  output logic               s_override,
  output logic [5:0]         s_override_code,
  output logic signed [6:0]  offset,
  output logic               pattern_select,

  // status
  output logic [2:0]         step,
  output logic               done,
  output logic               fail,
  output logic [11:0]        flags,
  output logic [7:1]         timed_out,
  output logic [6:0]         ui_wide,
  output logic [6:0]         ui_mean,
  output logic [5:0]         c_lock,
  output logic [5:0]         c_eye,
  output logic [3:0]         slips,
  output logic [15:0]        total_skew,
  output logic [15:0]        train_words,
  output logic [15:0]        lock_words,
  output logic [5:0]         vref_line_s
);

  // --------------------------------------------------------------------------
  // States and flags
  // --------------------------------------------------------------------------
  localparam logic [4:0] IDLE          = 5'd0;
  localparam logic [4:0] RESET         = 5'd1;
  localparam logic [4:0] UI_SETTLE     = 5'd2;
  localparam logic [4:0] UI_VOTE       = 5'd3;
  localparam logic [4:0] UI_NEXT       = 5'd4;
  localparam logic [4:0] LOCK_START    = 5'd5;
  localparam logic [4:0] LOCK          = 5'd6;
  localparam logic [4:0] EYE_SETTLE    = 5'd7;
  localparam logic [4:0] EYE_CHECK     = 5'd8;
  localparam logic [4:0] EYE_SCAN      = 5'd9;
  localparam logic [4:0] REBASE_MOVE   = 5'd10;
  localparam logic [4:0] REBASE_SETTLE = 5'd11;
  localparam logic [4:0] VREF_SETTLE   = 5'd12;
  localparam logic [4:0] VREF_CHECK    = 5'd13;
  localparam logic [4:0] VREF_SCAN     = 5'd14;
  localparam logic [4:0] ALIGN_FIND    = 5'd15;
  localparam logic [4:0] ALIGN_SLIP    = 5'd16;
  localparam logic [4:0] ALIGN_TOTAL   = 5'd17;
  localparam logic [4:0] DONE          = 5'd18;
  localparam logic [4:0] FAIL          = 5'd19;
  localparam logic [4:0] RESTART_FIND  = 5'd20;
  localparam logic [4:0] REBASE_MEAN   = 5'd21;
  localparam logic [4:0] TRIM_WAIT     = 5'd22;
  localparam logic [4:0] VREF_EDGE     = 5'd23;
  localparam logic [4:0] VREF_PLACE    = 5'd24;
  localparam logic [4:0] VREF_WAIT     = 5'd25;
  localparam logic [4:0] VREF_FINAL    = 5'd26;

  localparam int UI_FAIL        = 0;
  localparam int RESTARTED      = 1;
  localparam int SECOND_SAT     = 2;
  localparam int MISSING_DATA   = 3;
  localparam int MISSING_STROBE = 4;
  localparam int CAL_FAIL       = 5;
  localparam int VREF_FAIL      = 6;
  localparam int SKEW_WINDOW    = 7;
  localparam int TRACK_GUARD    = 8;
  localparam int TRACK_SAT      = 9;
  localparam int EYE_FALLBACK   = 10;
  localparam int VREF_UNBOUNDED = 11;

  // VREF searches at one line S code, then one code further in or out
  localparam logic [1:0] VREF_TRIES = 2'd3;

  localparam logic [1:0] LEVEL_NONE = 2'd0;
  localparam logic [1:0] LEVEL_DOWN = 2'd1;
  localparam logic [1:0] LEVEL_UP   = 2'd2;

  localparam logic [3:0] LOCK_HOLDS = 4'd8;

  // votes after the lock vote over which C is averaged, sixteen values in all
  localparam logic [3:0] MEAN_VOTES = 4'd14;

  logic [4:0]  state;
  logic [15:0] wait_words;
  logic [15:0] step_words;
  logic [5:0]  sweep_code;
  logic        check_errors;

  // UI measurement, positions in half codes and in twice the table delay
  // (a whole curve is 504 table units, so twice that needs ten bits)
  logic [1:0]  level;
  logic [1:0]  rise_count;
  logic [1:0]  fall_count;
  logic [5:0]  confident;
  logic [8:0]  sweep_delay;
  logic [8:0]  confident_delay;
  logic [6:0]  rise_first;
  logic [6:0]  rise_second;
  logic [6:0]  fall_first;
  logic [6:0]  fall_second;
  logic [9:0]  rise_first_delay;
  logic [9:0]  rise_second_delay;
  logic [9:0]  fall_first_delay;
  logic [9:0]  fall_second_delay;
  logic [6:0]  position;
  logic [9:0]  position_delay;

  // lock watch; the walk reaches one UI of table units (eleven bits) and a step
  logic [15:0] since_fresh;
  logic [11:0] walk;
  logic [1:0]  last_direction;
  logic [3:0]  holds;
  logic [5:0]  target;
  logic        rebase_retried;

  // restart one UI of delay from the end that was hit
  logic        find_down;
  logic [5:0]  find_code;
  logic [11:0] find_delay;
  logic [3:0]  find_step;

  // C summed over sixteen votes (at most 16 x 63), and the eye centre, both
  // in 1/16 code
  logic [3:0]  mean_votes;
  logic [9:0]  c_sum;
  logic [9:0]  c_eye_fine;

  // VREF search: the edge of line S's error-free run it is made beside, the
  // codes inside that edge, the searches made, the sweep's direction, and
  // the step's time-out, which scales with the dwell
  logic [5:0]  edge_code;
  logic        edge_high;
  logic [5:0]  search_inset;
  logic [1:0]  vref_tries;
  logic        sweep_down;
  logic [15:0] vref_timeout;

  // alignment
  logic [2:0]  agree;
  logic [3:0]  last_shift;
  logic [3:0]  to_slip;

  // --------------------------------------------------------------------------
  // Derived values
  // --------------------------------------------------------------------------
  logic [15:0] timeout_now;
  logic        lock_event;
  logic [5:0]  next_c;
  logic [6:0]  rise_span;
  logic [6:0]  fall_span;
  logic [7:0]  both_spans;
  logic [9:0]  rise_span_delay;
  logic [9:0]  fall_span_delay;
  logic [10:0] both_spans_delay;
  logic signed [9:0] gap_twice;
  logic signed [9:0] ui_signed;
  logic [15:0] lock_timeout;
  logic        watching;
  logic        after_lock;
  logic        missing_data_now;
  logic        missing_strobe_now;
  logic        any_up;
  logic        active;
  logic [15:0] total_now;

  assign timeout_now = step == 3'd0 ? 16'hffff
                     : step == 3'd6 ? vref_timeout
                     : timeouts[{step - 3'd1, 4'd0} +: 16];

  // Line S code of the search, inset codes inside the run's edge; line S is
  // held there while C goes on tracking, since C's dither of a code about
  // its lock point would move the eye under the sweep. The time-out of one
  // search is its two sweeps of dwell and check at 64 codes, three waits,
  // and the register's margin.
  logic [6:0]  search_code;
  logic [19:0] search_words;

  assign search_code  = edge_high ? {1'b0, edge_code} - {1'b0, search_inset}
                                  : {1'b0, edge_code} + {1'b0, search_inset};
  assign search_words = {({4'd0, vref_dwell} + 20'd8), 7'd0} + 20'({4'd0, vref_wait} * 3)
                      + {4'd0, timeouts[5*16 +: 16]};

  // step-table delay from a code to the next
  function automatic logic [3:0] step_after(input logic [255:0] step_table, input logic [5:0] code);
    step_after = code == 6'd63 ? 4'd0 : step_table[{code, 2'b00} +: 4];
  endfunction

  // lock, a reversal or a run of holding votes
  assign lock_event = vote_done
                   && ((vote_up && last_direction == LEVEL_DOWN)
                    || (vote_down && last_direction == LEVEL_UP)
                    || (!vote_up && !vote_down && holds == LOCK_HOLDS - 4'd1));

  always_comb begin
    next_c = code_c;
    if (vote_done && vote_up && code_c != 6'd63)
      next_c = code_c + 6'd1;
    else if (vote_done && vote_down && code_c != 6'd0)
      next_c = code_c - 6'd1;
  end

  // A transition is placed midway between the last code of the old level
  // and the first of the new, in half codes. The vote threshold then shifts
  // both like transitions alike, even where the step size differs.
  assign position   = {1'b0, confident} + {1'b0, sweep_code};
  assign rise_span  = rise_second - rise_first;
  assign fall_span  = fall_second - fall_first;
  assign both_spans = {1'b0, rise_span} + {1'b0, fall_span} + 8'd2;

  // The same in delay through the step table, where a mean code is 16 of
  // twice the table's units: this is the UI in mean codes that the trim
  // rule is written in, whatever part of the curve the transitions fall on.
  assign position_delay   = {1'b0, confident_delay} + {1'b0, sweep_delay};
  assign rise_span_delay  = rise_second_delay - rise_first_delay;
  assign fall_span_delay  = fall_second_delay - fall_first_delay;
  assign both_spans_delay = {1'b0, rise_span_delay} + {1'b0, fall_span_delay} + 11'd16;

  // twice the distance from the lock point to C_eye, against one UI
  assign gap_twice = $signed({3'b000, c_eye, 1'b0}) - $signed({3'b000, target, 1'b0});
  assign ui_signed = $signed({3'b000, ui_codes});

  // No fresh decision within the lock time-out, in steps 2 and 3. After
  // lock the training's own patterns (PRBS7, then the alignment word) put a
  // data edge in every word, so in steps 4 to 7 a sixteenth of that time-out
  // without one is data that stopped, flagged before the sweeps read it as a
  // closed eye. Tracking has no such watch: DBI-AC may hold a wire static.
  assign lock_timeout     = timeouts[2*16 +: 16];
  assign watching         = state == UI_SETTLE || state == UI_VOTE || state == UI_NEXT || state == LOCK;
  assign after_lock       = step >= 3'd4 && active;
  assign missing_data_now = (watching && since_fresh >= lock_timeout)
                         || (after_lock && since_fresh >= {4'd0, lock_timeout[15:4]});
  assign active           = state != IDLE && state != DONE && state != FAIL;

  // C tracks from step 6; line S follows it from step 7, once the VREF
  // search has let it go and the wait after the search has passed
  logic tracking_c;
  logic tracking_s;

  assign tracking_s = state == ALIGN_FIND || state == ALIGN_SLIP || state == ALIGN_TOTAL || state == DONE;
  assign tracking_c = tracking_s || state == VREF_EDGE || state == VREF_PLACE || state == VREF_WAIT
                   || state == VREF_SETTLE || state == VREF_CHECK || state == VREF_SCAN
                   || state == VREF_FINAL;

  // A lock that walks down passes the UP window within the DOWN window,
  // less than one UI of delay; a walk of a whole UI with no UP decision
  // means no strobe edge reaches the detector, however slow the walk.
  assign missing_strobe_now = state == LOCK && walk >= {1'b0, ui_units};

  // step of the next code of the restart search
  assign find_step = step_after(steps, find_down ? find_code - 6'd1 : find_code);

  // offset in codes, the eye centre less the mean of C, rounded; the last
  // vote's C completes the sixteen
  logic signed [12:0] offset_sixteenths;
  logic signed [6:0]  offset_mean;

  assign offset_sixteenths = $signed({3'b000, c_eye_fine}) - $signed({3'b000, c_sum})
                           - $signed({7'd0, next_c});
  assign offset_mean       = 7'((offset_sixteenths + 13'sd8) >>> 4);

  // total skew in 1/32 UI, slips plus the line S delay
  assign total_now        = {7'd0, slips, 5'd0} + {5'd0, line_s_fraction};

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      wait_words      <= 16'd0;
      step_words      <= 16'd0;
      sweep_code      <= 6'd0;
      check_errors    <= 1'b0;
      level           <= LEVEL_NONE;
      rise_count      <= 2'd0;
      fall_count      <= 2'd0;
      confident       <= 6'd0;
      sweep_delay     <= 9'd0;
      confident_delay <= 9'd0;
      rise_first      <= 7'd0;
      rise_second     <= 7'd0;
      fall_first      <= 7'd0;
      fall_second     <= 7'd0;
      rise_first_delay  <= 10'd0;
      rise_second_delay <= 10'd0;
      fall_first_delay  <= 10'd0;
      fall_second_delay <= 10'd0;
      since_fresh     <= 16'd0;
      walk            <= 12'd0;
      find_down       <= 1'b0;
      find_code       <= 6'd0;
      find_delay      <= 12'd0;
      mean_votes      <= 4'd0;
      c_sum           <= 10'd0;
      c_eye_fine      <= 10'd512;
      any_up          <= 1'b0;
      last_direction  <= LEVEL_NONE;
      holds           <= 4'd0;
      target          <= 6'd32;
      rebase_retried  <= 1'b0;
      agree           <= 3'd0;
      last_shift      <= 4'd0;
      to_slip         <= 4'd0;
      edge_code       <= 6'd0;
      edge_high       <= 1'b0;
      search_inset    <= 6'd0;
      vref_tries      <= 2'd0;
      sweep_down      <= 1'b0;
      vref_timeout    <= 16'hffff;
      vref_line_s     <= 6'd0;
      sweep_errors    <= 64'd0;
      eye_start       <= 1'b0;
      vref_start      <= 1'b0;
      divide_start    <= 1'b0;
      rx_reset        <= 1'b1;
      stb_en          <= 1'b0;
      stb_toggle      <= 1'b0;
      slip            <= 1'b0;
      trim            <= 2'd3;
      vref_code       <= 6'd32;
      loop_enable     <= 1'b0;
      vote_clear      <= 1'b0;
      c_load          <= 1'b0;
      c_load_value    <= 6'd32;
      s_override      <= 1'b0;
      s_override_code <= 6'd0;
      offset          <= 7'sd0;
      pattern_select  <= 1'b0;
      step            <= 3'd0;
      done            <= 1'b0;
      fail            <= 1'b0;
      flags           <= 12'd0;
      timed_out       <= 7'd0;
      ui_wide         <= 7'd0;
      ui_mean         <= 7'd0;
      c_lock          <= 6'd32;
      c_eye           <= 6'd32;
      slips           <= 4'd0;
      total_skew      <= 16'd0;
      train_words     <= 16'd0;
      lock_words      <= 16'd0;
    end else begin

      // pulses and counters
      eye_start    <= 1'b0;
      vref_start   <= 1'b0;
      divide_start <= 1'b0;
      slip         <= 1'b0;
      vote_clear   <= 1'b0;
      c_load       <= 1'b0;
      wait_words   <= wait_words + 16'd1;
      if (step_words != 16'hffff)
        step_words <= step_words + 16'd1;
      if (active && train_words != 16'hffff)
        train_words <= train_words + 16'd1;

      // fresh decisions in steps 2 to 7
      if (watching || after_lock) begin
        since_fresh <= fresh ? 16'd0 : since_fresh + 16'd1;
        if (fresh && decision)
          any_up <= 1'b1;
        if (missing_data_now) begin
          flags[MISSING_DATA] <= 1'b1;
          state               <= FAIL;
        end
      end

      // tracking watch once line S follows C, cleared by a move at idle; line
      // S is watched once the VREF search has put it back at the eye centre
      if (tracking_c) begin
        if (code_c < guard || code_c > 6'd63 - guard)
          flags[TRACK_GUARD] <= 1'b1;
        if (tracking_s && (code_s < guard || code_s > 6'd63 - guard))
          flags[TRACK_GUARD] <= 1'b1;
        if (line_saturated || saturate_up || saturate_down)
          flags[TRACK_SAT] <= 1'b1;
      end
      if (guard_clear)
        flags[TRACK_GUARD] <= 1'b0;

      case (state)

        // --------------------------------------------------------------------
        // Step 1, receiver resets released with the strobe gated. The strobe
        // is static until the gate has opened in the middle of the word
        // before its first toggling word, so the dividers count from a word
        // boundary, as at wake.
        // --------------------------------------------------------------------
        RESET: begin
          if (wait_words >= reset_words)
            rx_reset <= 1'b0;
          if (wait_words + 16'd1 >= {reset_words[14:0], 1'b0})
            stb_en <= 1'b1;
          if (wait_words >= {reset_words[14:0], 1'b0})
            stb_toggle <= 1'b1;
          if (wait_words >= {reset_words[14:0], 1'b0} + reset_words) begin
            state        <= UI_SETTLE;
            step         <= 3'd2;
            step_words   <= 16'd0;
            wait_words   <= 16'd0;
            trim         <= 2'd3;
            sweep_code   <= 6'd0;
            sweep_delay  <= 9'd0;
            confident    <= 6'd0;
            confident_delay <= 9'd0;
            c_load       <= 1'b1;
            c_load_value <= 6'd0;
            level        <= LEVEL_NONE;
            rise_count   <= 2'd0;
            fall_count   <= 2'd0;
            since_fresh  <= 16'd0;
            any_up       <= 1'b0;
          end
        end

        // --------------------------------------------------------------------
        // Step 2, one UI in codes at the widest trim, loop open
        // --------------------------------------------------------------------
        // The detector answers within the synchroniser's two words, so half
        // the receive path's settling is enough here. C is loaded at edge 1
        // (counting from the edge that registers the load), line R's
        // ping-pong writes its idle tree at edge 2 and swaps at edge 3, and
        // the line settles over the word after the swap; the vote is cleared
        // at edge h + 2 for a wait of h words and takes the decisions made
        // from the word starting at edge h, so h must be at least 4. Half of
        // the default 11 settle words is 5. The vote's own discard after the
        // load drops the same decisions.
        UI_SETTLE: begin
          if (wait_words >= {1'b0, settle_words[15:1]}) begin
            state      <= UI_VOTE;
            vote_clear <= 1'b1;
          end
        end

        UI_VOTE: begin
          if (vote_done) begin
            state <= UI_NEXT;
            if (vote_up || vote_down) begin
              confident       <= sweep_code;
              confident_delay <= sweep_delay;
            end
            if (vote_up) begin
              level <= LEVEL_UP;
              if (level == LEVEL_DOWN && rise_count != 2'd2) begin
                if (rise_count == 2'd0) begin
                  rise_first       <= position;
                  rise_first_delay <= position_delay;
                end else begin
                  rise_second       <= position;
                  rise_second_delay <= position_delay;
                end
                rise_count <= rise_count + 2'd1;
              end
            end else if (vote_down) begin
              level <= LEVEL_DOWN;
              if (level == LEVEL_UP && fall_count != 2'd2) begin
                if (fall_count == 2'd0) begin
                  fall_first       <= position;
                  fall_first_delay <= position_delay;
                end else begin
                  fall_second       <= position;
                  fall_second_delay <= position_delay;
                end
                fall_count <= fall_count + 2'd1;
              end
            end
          end
        end

        UI_NEXT: begin
          if (sweep_code == 6'd63) begin
            // a whole sweep without one UP is a missing strobe
            if (!any_up) begin
              flags[MISSING_STROBE] <= 1'b1;
              state                 <= FAIL;
            end else if (rise_count == 2'd2 && fall_count == 2'd2) begin
              ui_wide <= both_spans[7:2];
              ui_mean <= {1'b0, both_spans_delay[10:5]};
              state   <= TRIM_WAIT;
            end else if (rise_count == 2'd2) begin
              ui_wide <= (rise_span + 7'd1) >> 1;
              ui_mean <= 7'((rise_span_delay + 10'd8) >> 4);
              state   <= TRIM_WAIT;
            end else if (fall_count == 2'd2) begin
              ui_wide <= (fall_span + 7'd1) >> 1;
              ui_mean <= 7'((fall_span_delay + 10'd8) >> 4);
              state   <= TRIM_WAIT;
            end else begin
              flags[UI_FAIL] <= 1'b1;
              state          <= FAIL;
            end
          end else begin
            sweep_code   <= sweep_code + 6'd1;
            sweep_delay  <= sweep_delay + {5'd0, step_after(steps, sweep_code)};
            c_load       <= 1'b1;
            c_load_value <= sweep_code + 6'd1;
            wait_words   <= 16'd0;
            state        <= UI_SETTLE;
          end
        end

        // --------------------------------------------------------------------
        // Step 3, lock from 32 at the chosen trim
        // --------------------------------------------------------------------
        // the trim choice is registered from the UI just measured
        TRIM_WAIT:
          state <= LOCK_START;

        LOCK_START: begin
          state          <= LOCK;
          step           <= 3'd3;
          step_words     <= 16'd0;
          trim           <= trim_choice;
          c_load         <= 1'b1;
          c_load_value   <= 6'd32;
          vote_clear     <= 1'b1;
          loop_enable    <= 1'b1;
          since_fresh    <= 16'd0;
          walk           <= 12'd0;
          last_direction <= LEVEL_NONE;
          holds          <= 4'd0;
        end

        LOCK: begin
          // delay walked down since the last UP decision; a restart moves C
          // by one UI, to the same phase, so the walk goes on across it
          if (fresh && decision)
            walk <= 12'd0;
          else if (vote_done && vote_down && code_c != 6'd0)
            walk <= walk + {8'd0, step_after(steps, code_c - 6'd1)};

          // missing data, missing strobe, saturation, then lock
          if (missing_data_now) begin
            state <= FAIL;
          end else if (missing_strobe_now) begin
            flags[MISSING_STROBE] <= 1'b1;
            state                 <= FAIL;
          end else if (saturate_up || saturate_down) begin
            if (flags[RESTARTED]) begin
              flags[SECOND_SAT] <= 1'b1;
              state             <= FAIL;
            end else begin
              // restart one UI of delay back from the end that was hit
              flags[RESTARTED] <= 1'b1;
              loop_enable      <= 1'b0;
              find_down        <= saturate_up;
              find_code        <= saturate_up ? 6'd63 : 6'd0;
              find_delay       <= 12'd0;
              state            <= RESTART_FIND;
            end
          end else if (lock_event) begin
            c_lock          <= code_c;
            lock_words      <= step_words;
            since_fresh     <= 16'd0;
            loop_enable     <= 1'b0;
            state           <= EYE_SETTLE;
            step            <= 3'd4;
            step_words      <= 16'd0;
            wait_words      <= 16'd0;
            sweep_code      <= 6'd0;
            s_override      <= 1'b1;
            s_override_code <= 6'd0;
          end else if (vote_done) begin
            if (vote_up) begin
              last_direction <= LEVEL_UP;
              holds          <= 4'd0;
            end else if (vote_down) begin
              last_direction <= LEVEL_DOWN;
              holds          <= 4'd0;
            end else begin
              holds <= holds + 4'd1;
            end
          end
        end

        // One code a clock from the end that was hit, stopping at the code
        // nearest one UI of delay away.
        RESTART_FIND: begin
          if (find_code == (find_down ? 6'd0 : 6'd63)
              || {find_delay, 1'b0} + {9'd0, find_step} >= {1'b0, ui_units, 1'b0}) begin
            state          <= LOCK;
            c_load         <= 1'b1;
            c_load_value   <= find_code;
            vote_clear     <= 1'b1;
            loop_enable    <= 1'b1;
            step_words     <= 16'd0;
            since_fresh    <= 16'd0;
            last_direction <= LEVEL_NONE;
            holds          <= 4'd0;
          end else begin
            find_delay <= find_delay + {8'd0, find_step};
            find_code  <= find_down ? find_code - 6'd1 : find_code + 6'd1;
          end
        end

        // --------------------------------------------------------------------
        // Step 4, line S swept with the PRBS7 checker, C held
        // --------------------------------------------------------------------
        // Counting from the edge that moves the sweep code (edge 0), the
        // override takes it at edge 1, line S's register at edge 2, its
        // ping-pong writes the idle tree at edge 3 and swaps at edge 4, and
        // the line settles over the word after the swap, so the first word
        // sampled at the new code and settled starts at edge 5. The check
        // reads the checker's error for the received words of the words from
        // edge s - 1 for s settle words (the received word, its register and
        // the checker's), whose first bits are predicted from the word before;
        // the FIFO reads each word three words after its strobe edges, so the
        // oldest sample checked was taken in the word from edge s - 5, and s
        // must be at least 10. The default of 11 keeps the word of margin that
        // 8 had before the ping-pong, when line S took its code at edge 2.
        EYE_SETTLE: begin
          s_override_code <= sweep_code;
          if (wait_words >= settle_words) begin
            state        <= EYE_CHECK;
            wait_words   <= 16'd0;
            check_errors <= 1'b0;
          end
        end

        EYE_CHECK: begin
          check_errors <= check_errors | word_error;
          if (wait_words == 16'd7) begin
            sweep_errors[sweep_code] <= check_errors | word_error;
            wait_words               <= 16'd0;
            if (sweep_code == 6'd63) begin
              state     <= EYE_SCAN;
              eye_start <= 1'b1;
            end else begin
              sweep_code <= sweep_code + 6'd1;
              state      <= EYE_SETTLE;
            end
          end
        end

        EYE_SCAN: begin
          if (eye_done) begin
            if (!eye_found) begin
              flags[CAL_FAIL] <= 1'b1;
              state           <= FAIL;
            end else begin
              c_eye               <= eye_code;
              c_eye_fine          <= eye_code_fine;
              flags[EYE_FALLBACK] <= eye_fallback;
              target              <= c_lock;
              rebase_retried      <= 1'b0;
              state               <= REBASE_MOVE;
              step                <= 3'd5;
              step_words          <= 16'd0;
            end
          end
        end

        // --------------------------------------------------------------------
        // Step 5, the lock point nearest C_eye and the offset
        // --------------------------------------------------------------------
        REBASE_MOVE: begin
          if (gap_twice > ui_signed && {1'b0, target} + ui_codes <= 7'd63) begin
            target <= target + ui_codes[5:0];
          end else if (gap_twice < -ui_signed && {1'b0, target} >= ui_codes) begin
            target <= target - ui_codes[5:0];
          end else begin
            state          <= REBASE_SETTLE;
            c_load         <= 1'b1;
            c_load_value   <= target;
            vote_clear     <= 1'b1;
            loop_enable    <= 1'b1;
            last_direction <= LEVEL_NONE;
            holds          <= 4'd0;
          end
        end

        // A move of one UI in mean codes can miss the next lock point where
        // the steps are uneven, so a saturation returns once to the lock
        // point of step 3, which is known to hold.
        REBASE_SETTLE: begin
          if ((saturate_up || saturate_down) && !rebase_retried && target != c_lock) begin
            rebase_retried <= 1'b1;
            target         <= c_lock;
            c_load         <= 1'b1;
            c_load_value   <= c_lock;
            vote_clear     <= 1'b1;
            last_direction <= LEVEL_NONE;
            holds          <= 4'd0;
          end else if (saturate_up || saturate_down) begin
            flags[SECOND_SAT] <= 1'b1;
            state             <= FAIL;
          end else if (lock_event) begin
            state      <= REBASE_MEAN;
            mean_votes <= 4'd0;
            c_sum      <= {4'd0, next_c};
          end else if (vote_done) begin
            if (vote_up) begin
              last_direction <= LEVEL_UP;
              holds          <= 4'd0;
            end else if (vote_down) begin
              last_direction <= LEVEL_DOWN;
              holds          <= 4'd0;
            end else begin
              holds <= holds + 4'd1;
            end
          end
        end

        // C rests dithering about the lock point, so the offset is taken
        // between the eye centre and the mean of C over sixteen votes, both
        // in 1/16 code: the mean of line S then lies within half a code of
        // the centre.
        REBASE_MEAN: begin
          if (saturate_up || saturate_down) begin
            flags[SECOND_SAT] <= 1'b1;
            state             <= FAIL;
          end else if (vote_done && mean_votes == MEAN_VOTES) begin
            offset       <= offset_mean;
            s_override   <= 1'b0;
            state        <= VREF_EDGE;
            step         <= 3'd6;
            step_words   <= 16'd0;
            wait_words   <= 16'd0;
            vref_timeout <= 16'hffff;
            edge_code    <= c_eye;
            edge_high    <= 1'b0;
            search_inset <= vref_inset;
            vref_tries   <= 2'd0;
          end else if (vote_done) begin
            mean_votes <= mean_votes + 4'd1;
            c_sum      <= c_sum + {4'd0, next_c};
          end
        end

        // --------------------------------------------------------------------
        // Step 6, VREF swept with the loop tracking
        // --------------------------------------------------------------------
        // At the eye centre the eye is taller than the DAC's range, so the
        // search is made near an edge of line S's error-free run from step 4,
        // found by walking from C_eye over the clean codes, one a clock: the
        // low edge, or the high one where the run reaches code 0.
        VREF_EDGE: begin
          if (!edge_high && edge_code != 6'd0 && !sweep_errors[edge_code - 6'd1]) begin
            edge_code <= edge_code - 6'd1;
          end else if (!edge_high && edge_code == 6'd0) begin
            edge_high <= 1'b1;
            edge_code <= c_eye;
          end else if (edge_high && edge_code != 6'd63 && !sweep_errors[edge_code + 6'd1]) begin
            edge_code <= edge_code + 6'd1;
          end else begin
            state <= VREF_PLACE;
          end
        end

        // Line S held at the search code, the map cleared, VREF to code 0.
        // A search code beyond the range, or a run clean from end to end,
        // leaves line S at the eye centre, where the search must then find
        // both boundaries or flag.
        VREF_PLACE: begin
          s_override <= 1'b1;
          if (search_code <= 7'd63 && !(edge_high && edge_code == 6'd63)) begin
            s_override_code <= search_code[5:0];
            vref_line_s     <= search_code[5:0];
          end else begin
            s_override_code <= c_eye;
            vref_line_s     <= c_eye;
          end
          sweep_errors <= 64'd0;
          sweep_code   <= 6'd0;
          sweep_down   <= 1'b0;
          vref_code    <= 6'd0;
          step_words   <= 16'd0;
          vref_timeout <= search_words > 20'h0ffff ? 16'hffff : search_words[15:0];
          wait_words   <= 16'd0;
          state        <= VREF_WAIT;
        end

        // five time constants at the first code of each sweep, and line S's
        // own settling
        VREF_WAIT: begin
          vref_code <= sweep_code;
          if (wait_words >= vref_wait && wait_words >= settle_words) begin
            state        <= VREF_CHECK;
            wait_words   <= 16'd0;
            check_errors <= 1'b0;
          end
        end

        VREF_SETTLE: begin
          vref_code <= sweep_code;
          if (wait_words >= vref_dwell) begin
            state        <= VREF_CHECK;
            wait_words   <= 16'd0;
            check_errors <= 1'b0;
          end
        end

        // A code's errors from both sweeps go into one map: the sweep up
        // reads VREF below its code and the sweep down above it, so the
        // run between the two sets of boundaries is centred on the eye.
        VREF_CHECK: begin
          check_errors <= check_errors | word_error;
          if (wait_words == 16'd7) begin
            sweep_errors[sweep_code] <= sweep_errors[sweep_code] | check_errors | word_error;
            wait_words               <= 16'd0;
            if (!sweep_down && sweep_code == 6'd63) begin
              sweep_down <= 1'b1;
              state      <= VREF_WAIT;
            end else if (sweep_down && sweep_code == 6'd0) begin
              state      <= VREF_SCAN;
              vref_start <= 1'b1;
            end else begin
              sweep_code <= sweep_down ? sweep_code - 6'd1 : sweep_code + 6'd1;
              state      <= VREF_SETTLE;
            end
          end
        end

        // No clean code: search one code further into the eye. A run not
        // bounded on both sides: one code further out, where the eye is
        // shorter. Each after three searches flags and stops.
        VREF_SCAN: begin
          if (vref_done) begin
            if (vref_found && vref_bounded) begin
              vref_code   <= vref_middle;
              s_override  <= 1'b0;
              wait_words <= 16'd0;
              state      <= VREF_FINAL;
            end else if (vref_tries != VREF_TRIES - 2'd1
                         && (!vref_found || search_inset != 6'd0)) begin
              vref_tries   <= vref_tries + 2'd1;
              search_inset <= vref_found ? search_inset - 6'd1 : search_inset + 6'd1;
              state        <= VREF_PLACE;
            end else begin
              flags[VREF_FAIL]      <= !vref_found;
              flags[VREF_UNBOUNDED] <= vref_found;
              vref_code             <= vref_default;
              s_override            <= 1'b0;
              state                 <= FAIL;
            end
          end
        end

        // VREF settles to the code found, and line S returns to C + offset
        VREF_FINAL: begin
          if (wait_words >= vref_wait && wait_words >= settle_words) begin
            state          <= ALIGN_FIND;
            step           <= 3'd7;
            step_words     <= 16'd0;
            wait_words     <= 16'd0;
            pattern_select <= 1'b1;
            agree          <= 3'd0;
          end
        end

        // --------------------------------------------------------------------
        // Step 7, word alignment and the skew window
        // --------------------------------------------------------------------
        ALIGN_FIND: begin
          if (wait_words >= settle_words) begin
            if (!align_found) begin
              agree <= 3'd0;
            end else if (agree != 3'd0 && align_shift == last_shift) begin
              agree <= agree + 3'd1;
            end else begin
              agree      <= 3'd1;
              last_shift <= align_shift;
            end
          end
          if (agree == 3'd4) begin
            agree <= 3'd0;
            if (last_shift != 4'd0) begin
              to_slip <= last_shift;
              state   <= ALIGN_SLIP;
            end else begin
              divide_start <= 1'b1;
              state        <= ALIGN_TOTAL;
            end
          end
        end

        ALIGN_TOTAL: begin
          if (divide_done) begin
            total_skew     <= total_now;
            pattern_select <= 1'b0;
            if (total_now < skew_min || total_now > skew_max) begin
              flags[SKEW_WINDOW] <= 1'b1;
              state              <= FAIL;
            end else begin
              state <= DONE;
            end
          end
        end

        ALIGN_SLIP: begin
          if (to_slip != 4'd0) begin
            slip    <= 1'b1;
            slips   <= slips + 4'd1;
            to_slip <= to_slip - 4'd1;
          end else begin
            state      <= ALIGN_FIND;
            wait_words <= 16'd0;
            agree      <= 3'd0;
          end
        end

        // --------------------------------------------------------------------
        // Trained and tracking, or stopped on a flag
        // --------------------------------------------------------------------
        DONE: begin
          done        <= 1'b1;
          loop_enable <= 1'b1;
        end

        FAIL: begin
          done        <= 1'b1;
          fail        <= 1'b1;
          loop_enable <= 1'b0;
        end

        default: begin
          rx_reset   <= 1'b1;
          stb_en     <= 1'b0;
          stb_toggle <= 1'b0;
        end

      endcase

      // data that stopped after lock ends the training in whatever state
      if (after_lock && missing_data_now)
        state <= FAIL;

      // step time-out, missing data taking precedence
      if (active && !missing_data_now && step_words >= timeout_now) begin
        timed_out[step] <= 1'b1;
        state           <= FAIL;
      end

      // training start clears every result
      if (start) begin
        state          <= RESET;
        step           <= 3'd1;
        step_words     <= 16'd0;
        wait_words     <= 16'd0;
        train_words    <= 16'd0;
        lock_words     <= 16'd0;
        rx_reset       <= 1'b1;
        stb_en         <= 1'b0;
        stb_toggle     <= 1'b0;
        loop_enable    <= 1'b0;
        s_override     <= 1'b0;
        pattern_select <= 1'b0;
        offset         <= 7'sd0;
        vref_code      <= vref_default;
        vref_line_s    <= 6'd0;
        slips          <= 4'd0;
        done           <= 1'b0;
        fail           <= 1'b0;
        flags          <= 12'd0;
        timed_out      <= 7'd0;
      end
    end
  end

endmodule
