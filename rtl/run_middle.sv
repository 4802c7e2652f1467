// ----------------------------------------------------------------------------
// run_middle.sv : middle of the longest error-free run
// ----------------------------------------------------------------------------
// bounded is set where that run has an error code on both sides, so that its
// middle is the middle of an eye and not of the range searched.
module run_middle (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [63:0] errors,
  output logic        done,
  output logic        found,
  output logic [5:0]  middle,
  output logic        bounded
);

  logic       busy;
  logic [6:0] index;
  logic       in_run;
  logic [5:0] run_start;
  logic [6:0] best_length;
  logic [6:0] best_twice;
  logic       best_bounded;
  logic [6:0] length;
  logic [6:0] twice_middle;

  // run closing before this code
  assign length       = index - {1'b0, run_start};
  assign twice_middle = {1'b0, run_start} + index - 7'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy        <= 1'b0;
      index       <= 7'd0;
      in_run      <= 1'b0;
      run_start   <= 6'd0;
      best_length <= 7'd0;
      best_twice  <= 7'd0;
      done        <= 1'b0;
      found       <= 1'b0;
      middle      <= 6'd32;
      best_bounded <= 1'b0;
      bounded     <= 1'b0;
    end else begin
      done <= 1'b0;

      // scan start
      if (start) begin
        busy        <= 1'b1;
        index       <= 7'd0;
        in_run      <= 1'b0;
        best_length <= 7'd0;

      // one code a clock, and the end closes an open run
      end else if (busy && index <= 7'd64) begin
        if (index == 7'd64 || errors[index[5:0]]) begin
          if (in_run && length > best_length) begin
            best_length  <= length;
            best_twice   <= twice_middle;
            best_bounded <= run_start != 6'd0 && index != 7'd64;
          end
          in_run <= 1'b0;
        end else if (!in_run) begin
          in_run    <= 1'b1;
          run_start <= index[5:0];
        end
        index <= index + 7'd1;

      // result
      end else if (busy) begin
        busy   <= 1'b0;
        done   <= 1'b1;
        found   <= best_length != 7'd0;
        middle  <= best_twice[6:1];
        bounded <= best_length != 7'd0 && best_bounded;
      end
    end
  end

endmodule
