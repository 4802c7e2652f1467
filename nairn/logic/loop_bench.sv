// ----------------------------------------------------------------------------
// loop_bench.sv : packed ports of loop_top for the cocotb bench
// ----------------------------------------------------------------------------
module loop_bench (
  output logic        clk,
  input  logic        rst_n,
  input  logic        train_start,
  input  logic [19:0] answer,
  input  logic [5:0]  reg_address,
  input  logic [15:0] reg_write_data,
  input  logic        reg_write,
  output logic [15:0] reg_read_data,
  output logic [53:0] request
);

  // The word clock runs here rather than in cocotb, and one vector each way
  // keeps the bench to two accesses a word: both cut the bench's CPU time.
  initial clk = 1'b0;
  always #667 clk = ~clk;

  logic        flag_clr;
  logic        stb_toggle;
  logic        stb_park;
  logic        dq_park;
  logic        stb_en;
  logic        fifo_hold;
  logic        slip_back;
  logic        idle;
  logic        wake_fail;
  logic        gate_seen;
  logic        rx_reset;
  logic        slip;
  logic [5:0]  code_r_a;
  logic [5:0]  code_r_b;
  logic        code_r_sel;
  logic [5:0]  code_s_a;
  logic [5:0]  code_s_b;
  logic        code_s_sel;
  logic [1:0]  trim;
  logic [5:0]  vref_code_a;
  logic [5:0]  vref_code_b;
  logic        vref_code_sel;
  logic [5:0]  code_r;
  logic [5:0]  code_s;
  logic [5:0]  vref_code;
  logic [15:0] tx_word;
  logic        trained;
  logic        train_fail;
  logic        track_flag;

  loop_top logic_top (
    .clk            (clk),
    .rst_n          (rst_n),
    .train_start    (train_start),
    .idle_request   (answer[18]),
    .wake_request   (answer[19]),
    .dec            (answer[17]),
    .flag           (answer[16]),
    .flag_clr       (flag_clr),
    .rx_word        (answer[15:0]),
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
    .tx_word        (tx_word),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_write      (reg_write),
    .reg_read_data  (reg_read_data),
    .trained        (trained),
    .train_fail     (train_fail),
    .track_flag     (track_flag),
    .idle           (idle),
    .wake_fail      (wake_fail)
  );

  // Each line takes the code of the tree its mux selects, so the model is
  // given that code, and the selects, from which the bench sees a swap.
  assign code_r    = code_r_sel ? code_r_b : code_r_a;
  assign code_s    = code_s_sel ? code_s_b : code_s_a;
  assign vref_code = vref_code_sel ? vref_code_b : vref_code_a;

  // The gate moves on the falling edge. Taken again on the rising edge, it
  // is the gate from the middle of the last word to the middle of this one,
  // steady when the bench reads the request half a word later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      gate_seen <= 1'b0;
    else
      gate_seen <= stb_en;
  end

  // edge_flag clears on a rising clr, so the model needs clr in both halves
  // of the word: taken a quarter word into this word's first half, and a
  // quarter word into the last word's second half. Bench timing only.
  logic clr_first_half;
  logic clr_second_half;
  initial begin
    clr_first_half  = 1'b0;
    clr_second_half = 1'b0;
  end
  always @(posedge clk) begin
    #333 clr_first_half = flag_clr;
  end
  always @(negedge clk) begin
    #333 clr_second_half = flag_clr;
  end

  assign request = {vref_code_sel, code_s_sel, code_r_sel,
                    clr_second_half, wake_fail, idle, slip_back, fifo_hold, dq_park, stb_park, stb_toggle,
                    track_flag, train_fail, trained, rx_reset, slip, gate_seen, clr_first_half,
                    tx_word, vref_code, trim, code_s, code_r};

endmodule
