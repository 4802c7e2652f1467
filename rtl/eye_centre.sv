// ----------------------------------------------------------------------------
// eye_centre.sv : eye-centre code from a line S error sweep
// ----------------------------------------------------------------------------
module eye_centre (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [63:0] errors,
  input  logic [6:0]  ui_codes,
  output logic        done,
  output logic        found,
  output logic        fallback,
  output logic [5:0]  centre
);

  // scan state
  logic       busy;
  logic [6:0] index;
  logic       in_run;
  logic       bounded;
  logic [5:0] run_start;
  logic       have_best;
  logic [6:0] best_twice;
  logic [6:0] best_distance;
  logic       any_clean;
  logic       any_error;
  logic [5:0] first_error;
  logic [5:0] last_error;

  // candidate of a bounded run closing at this code
  logic [6:0] twice_middle;
  logic [6:0] distance;

  assign twice_middle = {1'b0, run_start} + index - 7'd1;
  assign distance     = twice_middle > 7'd63 ? twice_middle - 7'd63 : 7'd63 - twice_middle;

  // fallback, middle of the error run plus or minus half a UI
  logic [7:0] error_twice;
  logic [7:0] low_twice;
  logic [7:0] high_twice;
  logic       low_in_range;
  logic       high_in_range;
  logic [5:0] low_code;
  logic [5:0] high_code;
  logic [5:0] low_room;
  logic [5:0] high_room;
  logic [5:0] fallback_code;

  assign error_twice   = {2'b00, first_error} + {2'b00, last_error};
  assign low_in_range  = error_twice >= {1'b0, ui_codes};
  assign high_in_range = error_twice + {1'b0, ui_codes} <= 8'd126;
  assign low_twice     = error_twice - {1'b0, ui_codes};
  assign high_twice    = error_twice + {1'b0, ui_codes};
  assign low_code      = low_twice[6:1];
  assign high_code     = high_twice[6:1];
  assign low_room      = low_code < 6'd32 ? low_code : 6'd63 - low_code;
  assign high_room     = high_code < 6'd32 ? high_code : 6'd63 - high_code;

  always_comb begin
    if (low_in_range && high_in_range)
      fallback_code = high_room > low_room ? high_code : low_code;
    else if (low_in_range)
      fallback_code = low_code;
    else if (high_in_range)
      fallback_code = high_code;
    else
      fallback_code = error_twice < 8'd63 ? 6'd63 : 6'd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy          <= 1'b0;
      index         <= 7'd0;
      in_run        <= 1'b0;
      bounded       <= 1'b0;
      run_start     <= 6'd0;
      have_best     <= 1'b0;
      best_twice    <= 7'd0;
      best_distance <= 7'd0;
      any_clean     <= 1'b0;
      any_error     <= 1'b0;
      first_error   <= 6'd0;
      last_error    <= 6'd0;
      done          <= 1'b0;
      found         <= 1'b0;
      fallback      <= 1'b0;
      centre        <= 6'd32;
    end else begin
      done <= 1'b0;

      // scan start
      if (start) begin
        busy      <= 1'b1;
        index     <= 7'd0;
        in_run    <= 1'b0;
        bounded   <= 1'b0;
        have_best <= 1'b0;
        any_clean <= 1'b0;
        any_error <= 1'b0;

      // one code a clock
      end else if (busy && index < 7'd64) begin
        if (errors[index[5:0]]) begin
          if (!any_error)
            first_error <= index[5:0];
          any_error  <= 1'b1;
          last_error <= index[5:0];
          if (in_run && bounded && (!have_best || distance < best_distance)) begin
            have_best     <= 1'b1;
            best_twice    <= twice_middle;
            best_distance <= distance;
          end
          in_run <= 1'b0;
        end else begin
          any_clean <= 1'b1;
          if (!in_run) begin
            in_run    <= 1'b1;
            run_start <= index[5:0];
            bounded   <= index != 7'd0;
          end
        end
        index <= index + 7'd1;

      // result
      end else if (busy) begin
        busy     <= 1'b0;
        done     <= 1'b1;
        found    <= any_clean;
        fallback <= !have_best && any_error;
        if (have_best)
          centre <= 6'((best_twice + 7'd1) >> 1);
        else if (!any_error)
          centre <= 6'd32;
        else
          centre <= fallback_code;
      end
    end
  end

endmodule
