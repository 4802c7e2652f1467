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
  output logic       done,
  output logic       up,
  output logic       down
);

  logic [3:0] count;
  logic [4:0] ups;
  logic [4:0] total_up;
  logic [4:0] total_down;

  assign total_up   = ups + {4'd0, decision};
  assign total_down = 5'd16 - total_up;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 4'd0;
      ups   <= 5'd0;
      done  <= 1'b0;
      up    <= 1'b0;
      down  <= 1'b0;
    end else begin
      done <= 1'b0;
      up   <= 1'b0;
      down <= 1'b0;

      // window restart
      if (clear) begin
        count <= 4'd0;
        ups   <= 5'd0;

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
