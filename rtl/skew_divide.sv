// ----------------------------------------------------------------------------
// skew_divide.sv : line S code in 1/32 UI, restoring division
// ----------------------------------------------------------------------------
module skew_divide (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [10:0] dividend,
  input  logic [6:0]  divisor,
  output logic        done,
  output logic [10:0] quotient
);

  logic       busy;
  logic [3:0] count;
  logic [10:0] shift;
  logic [6:0] remainder;
  logic [7:0] trial;

  // one quotient bit a clock, eleven in all
  assign trial = {remainder, shift[10]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      count     <= 4'd0;
      shift     <= 11'd0;
      remainder <= 7'd0;
      quotient  <= 11'd0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy      <= 1'b1;
        count     <= 4'd11;
        shift     <= dividend;
        remainder <= 7'd0;
        quotient  <= 11'd0;
      end else if (busy) begin
        if (trial >= {1'b0, divisor}) begin
          remainder <= 7'(trial - {1'b0, divisor});
          quotient  <= {quotient[9:0], 1'b1};
        end else begin
          remainder <= trial[6:0];
          quotient  <= {quotient[9:0], 1'b0};
        end
        shift <= {shift[9:0], 1'b0};
        count <= count - 4'd1;
        if (count == 4'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
