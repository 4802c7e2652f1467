// ----------------------------------------------------------------------------
// loop_vote.sv : sixteen-decision vote with a threshold
// ----------------------------------------------------------------------------
module loop_vote (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       fresh,
  input  logic       decision,
  input  logic [4:0] threshold,
  // C steps or loads at this edge, and the fresh decisions to drop after it
  input  logic       step,
  input  logic [5:0] discard,
  output logic       done,
  output logic       up,
  output logic       down
);

  logic [3:0] count;
  logic [4:0] ups;
  logic [4:0] total_up;
  logic [4:0] total_down;
  logic [5:0] to_discard;

  assign total_up   = ups + {4'd0, decision};
  assign total_down = 5'd16 - total_up;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count      <= 4'd0;
      ups        <= 5'd0;
      to_discard <= 6'd0;
      done       <= 1'b0;
      up         <= 1'b0;
      down       <= 1'b0;
    end else begin
      done <= 1'b0;
      up   <= 1'b0;
      down <= 1'b0;

      // The decisions that reach the vote in the words after a step of C
      // were made, or begun, before line R's tree took the new code, so
      // they are dropped, the one at the step's own edge the first of
      // them, and the window restarts after them. A restart of the window
      // leaves the count of decisions still to drop as it is.
      if (step && discard != 6'd0) begin
        count      <= 4'd0;
        ups        <= 5'd0;
        to_discard <= discard - {5'd0, fresh};

      // window restart
      end else if (clear) begin
        count <= 4'd0;
        ups   <= 5'd0;
        if (fresh && to_discard != 6'd0)
          to_discard <= to_discard - 6'd1;

      // a stale decision
      end else if (to_discard != 6'd0) begin
        if (fresh)
          to_discard <= to_discard - 6'd1;

      // last decision of the window
      end else if (fresh && count == 4'd15) begin
        done  <= 1'b1;
        up    <= total_up >= threshold;
        down  <= total_up < threshold && total_down >= threshold;
        count <= 4'd0;
        ups   <= 5'd0;

      // accumulate
      end else if (fresh) begin
        count <= count + 4'd1;
        ups   <= total_up;
      end
    end
  end

endmodule
