// ----------------------------------------------------------------------------
// loop_bench.sv : packed ports of loop_top for the cocotb bench
// ----------------------------------------------------------------------------
module loop_bench (
  output logic        clk,
  input  logic        rst_n,
  input  logic        train_start,
  input  logic [17:0] answer,
  input  logic [5:0]  reg_address,
  input  logic [15:0] reg_write_data,
  input  logic        reg_write,
  output logic [15:0] reg_read_data,
  output logic [42:0] request
);

  // The word clock runs here rather than in cocotb, and one vector each way
  // keeps the bench to two accesses a word: both cut the bench's CPU time.
  initial clk = 1'b0;
  always #667 clk = ~clk;

  logic        flag_clr;
  logic        stb_en;
  logic        rx_reset;
  logic        slip;
  logic [5:0]  code_r;
  logic [5:0]  code_s;
  logic [1:0]  trim;
  logic [5:0]  vref_code;
  logic [15:0] tx_word;
  logic        trained;
  logic        train_fail;
  logic        track_flag;

  loop_top logic_top (
    .clk            (clk),
    .rst_n          (rst_n),
    .train_start    (train_start),
    .dec            (answer[17]),
    .flag           (answer[16]),
    .flag_clr       (flag_clr),
    .rx_word        (answer[15:0]),
    .stb_en         (stb_en),
    .rx_reset       (rx_reset),
    .slip           (slip),
    .code_r         (code_r),
    .code_s         (code_s),
    .trim           (trim),
    .vref_code      (vref_code),
    .tx_word        (tx_word),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_write      (reg_write),
    .reg_read_data  (reg_read_data),
    .trained        (trained),
    .train_fail     (train_fail),
    .track_flag     (track_flag)
  );

  assign request = {track_flag, train_fail, trained, rx_reset, slip, stb_en, flag_clr,
                    tx_word, vref_code, trim, code_s, code_r};

endmodule
