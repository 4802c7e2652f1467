// ----------------------------------------------------------------------------
// eye_centre.sv : eye-centre code from a line S error sweep, centred in delay
// ----------------------------------------------------------------------------
// The step varies about 3 to 1 over the range, so the middle of a run in
// codes is not its middle in time. Delay D(c) is the sum of the step table
// below code c, in 1/8 of a mean code. The first pass picks the run and the
// delay to aim at, four times over: the two edges of a bounded run, each
// halfway between its last error code and first clean code, or for the
// fallback the error run's middle plus or minus half a UI. The second pass
// finds the last code at or below that delay, and the fraction of its step
// that reaches the aim is found in sixteenths by repeated subtraction.
module eye_centre (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic [63:0]  errors,
  input  logic [10:0]  ui_units,
  input  logic [255:0] steps,
  output logic         done,
  output logic         found,
  output logic         fallback,
  output logic [5:0]   centre,
  output logic [9:0]   centre_fine
);

  localparam logic [1:0] SCAN   = 2'd0;
  localparam logic [1:0] FIND   = 2'd1;
  localparam logic [1:0] DIVIDE = 2'd2;

  // scan state
  logic        busy;
  logic [1:0]  phase;
  logic [6:0]  index;
  logic [8:0]  delay;
  logic [8:0]  delay_before;
  logic        in_run;
  logic        bounded;
  logic [5:0]  run_start;
  logic [9:0]  run_low_twice;
  logic        have_best;
  logic [6:0]  best_distance;
  logic [10:0] best_four;
  logic        any_clean;
  logic        any_error;
  logic [8:0]  first_error_delay;
  logic [12:0] aim_four;

  // the code below the aim, what is left of the aim above it, and its step
  logic [5:0]  below;
  logic [5:0]  left_four;
  logic [3:0]  below_step;
  logic [4:0]  sixteenths;
  logic [8:0]  divide_limit;
  logic [8:0]  divide_sum;

  // step from the present code to the next, none from code 63
  logic [3:0] step;
  assign step = index < 7'd63 ? steps[{index[5:0], 2'b00} +: 4] : 4'd0;

  // a bounded run closing at this code: its middle in codes for the choice
  // nearest mid-range, and four times its middle in delay
  logic [6:0]  twice_middle;
  logic [6:0]  distance;
  logic [10:0] run_four;

  assign twice_middle = {1'b0, run_start} + index - 7'd1;
  assign distance     = twice_middle > 7'd63 ? twice_middle - 7'd63 : 7'd63 - twice_middle;
  assign run_four     = {1'b0, run_low_twice} + {2'b00, delay_before} + {2'b00, delay};

  // fallback, the error run's middle plus or minus half a UI, where the
  // whole range is four times the last delay. The two ends are registered
  // at each error code of the scan, so that only the choice between them is
  // left to the clock that sets the aim: as one path from the error delays
  // to the aim it took the whole word clock at the slow corner.
  logic signed [13:0] error_four;
  logic signed [13:0] half_ui_four;
  logic signed [13:0] range_four;
  logic signed [13:0] low_four;
  logic signed [13:0] high_four;
  logic signed [13:0] error_four_now;
  logic               low_in_range;
  logic               high_in_range;
  logic signed [13:0] low_room;
  logic signed [13:0] high_room;
  logic [12:0]        fallback_four;

  // the error run from its first error code to this one
  assign error_four_now = $signed({4'd0, any_error ? first_error_delay : delay, 1'b0}) + $signed({4'd0, delay, 1'b0});
  assign half_ui_four   = $signed({2'b00, ui_units, 1'b0});
  assign range_four     = $signed({3'd0, delay, 2'b00});
  assign low_in_range  = low_four >= 0;
  assign high_in_range = high_four <= range_four;
  assign low_room      = low_four < range_four - low_four ? low_four : range_four - low_four;
  assign high_room     = high_four < range_four - high_four ? high_four : range_four - high_four;

  always_comb begin
    if (low_in_range && high_in_range)
      fallback_four = high_room > low_room ? 13'(high_four) : 13'(low_four);
    else if (low_in_range)
      fallback_four = 13'(low_four);
    else if (high_in_range)
      fallback_four = 13'(high_four);
    else
      fallback_four = error_four < range_four - error_four ? 13'(range_four) : 13'd0;
  end

  // the centre, the code below plus sixteenths of its step, rounded to a code
  logic [9:0] fine;
  assign fine = {below, 4'd0} + {5'd0, sixteenths};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy              <= 1'b0;
      phase             <= SCAN;
      index             <= 7'd0;
      delay             <= 9'd0;
      delay_before      <= 9'd0;
      in_run            <= 1'b0;
      bounded           <= 1'b0;
      run_start         <= 6'd0;
      run_low_twice     <= 10'd0;
      have_best         <= 1'b0;
      best_distance     <= 7'd0;
      best_four         <= 11'd0;
      any_clean         <= 1'b0;
      any_error         <= 1'b0;
      first_error_delay <= 9'd0;
      error_four        <= 14'sd0;
      low_four          <= 14'sd0;
      high_four         <= 14'sd0;
      aim_four          <= 13'd0;
      below             <= 6'd0;
      left_four         <= 6'd0;
      below_step        <= 4'd0;
      sixteenths        <= 5'd0;
      divide_limit      <= 9'd0;
      divide_sum        <= 9'd0;
      done              <= 1'b0;
      found             <= 1'b0;
      fallback          <= 1'b0;
      centre            <= 6'd32;
      centre_fine       <= 10'd512;
    end else begin
      done <= 1'b0;

      // scan start
      if (start) begin
        busy         <= 1'b1;
        phase        <= SCAN;
        index        <= 7'd0;
        delay        <= 9'd0;
        delay_before <= 9'd0;
        in_run       <= 1'b0;
        bounded      <= 1'b0;
        have_best    <= 1'b0;
        any_clean    <= 1'b0;
        any_error    <= 1'b0;

      // first pass, one code a clock
      end else if (busy && phase == SCAN && index < 7'd64) begin
        if (errors[index[5:0]]) begin
          if (!any_error)
            first_error_delay <= delay;
          any_error  <= 1'b1;
          error_four <= error_four_now;
          low_four   <= error_four_now - half_ui_four;
          high_four  <= error_four_now + half_ui_four;
          if (in_run && bounded && (!have_best || distance < best_distance)) begin
            have_best     <= 1'b1;
            best_distance <= distance;
            best_four     <= run_four;
          end
          in_run <= 1'b0;
        end else begin
          any_clean <= 1'b1;
          if (!in_run) begin
            in_run        <= 1'b1;
            run_start     <= index[5:0];
            bounded       <= index != 7'd0;
            run_low_twice <= {1'b0, delay_before} + {1'b0, delay};
          end
        end
        delay_before <= delay;
        delay        <= delay + {5'd0, step};
        index        <= index + 7'd1;

      // the delay to aim at, or the result where there is nothing to find
      end else if (busy && phase == SCAN) begin
        if (!any_clean || !any_error) begin
          busy        <= 1'b0;
          done        <= 1'b1;
          found       <= any_clean;
          fallback    <= 1'b0;
          centre      <= 6'd32;
          centre_fine <= 10'd512;
        end else begin
          phase    <= FIND;
          aim_four <= have_best ? {2'b00, best_four} : fallback_four;
          fallback <= !have_best;
          index    <= 7'd0;
          delay    <= 9'd0;
        end

      // second pass, the last code whose delay does not pass the aim
      end else if (busy && phase == FIND && index < 7'd64) begin
        if ({2'b00, delay, 2'b00} <= aim_four) begin
          below      <= index[5:0];
          left_four  <= 6'(aim_four - {2'b00, delay, 2'b00});
          below_step <= step;
        end
        delay <= delay + {5'd0, step};
        index <= index + 7'd1;

      // sixteenths of the step, rounded: the count of k from 1 to 16 with
      // (2k - 1) x step <= 8 x left, each k adding two steps to the sum
      end else if (busy && phase == FIND) begin
        phase        <= DIVIDE;
        sixteenths   <= 5'd0;
        divide_limit <= {left_four, 3'b000};
        divide_sum   <= {5'd0, below_step};
      end else if (busy && below_step != 4'd0 && sixteenths != 5'd16 && divide_sum <= divide_limit) begin
        sixteenths <= sixteenths + 5'd1;
        divide_sum <= divide_sum + {4'd0, below_step, 1'b0};

      // result, a half rounding up
      end else if (busy) begin
        busy        <= 1'b0;
        done        <= 1'b1;
        found       <= 1'b1;
        centre_fine <= fine;
        centre      <= 6'((fine + 10'd8) >> 4);
      end
    end
  end

endmodule
