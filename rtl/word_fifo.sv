// ----------------------------------------------------------------------------
// word_fifo.sv : mesochronous word FIFO from rx_clk to the word clock
// ----------------------------------------------------------------------------
module word_fifo #(
  parameter int WIDTH = 144,
  parameter int DEPTH = 4
) (
  // write side
  input  logic                     rx_clk,
  input  logic                     rx_rst_n,
  input  logic                     write,
  input  logic [WIDTH-1:0]         write_data,

  // read side
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     hold,
  input  logic                     clear,
  output logic [WIDTH-1:0]         read_data,
  output logic                     read_valid,
  output logic                     underflow,
  output logic                     overflow,
  output logic [$clog2(DEPTH):0]   level
);

  // DEPTH is a power of two, four or more. The pointers carry two bits above
  // the address, so the distance between them stays signed and unambiguous
  // one whole FIFO either way.
  localparam int ADDRESS = $clog2(DEPTH);
  localparam int POINTER = ADDRESS + 2;

  function automatic logic [POINTER-1:0] to_gray(input logic [POINTER-1:0] count);
    return count ^ (count >> 1);
  endfunction

  function automatic logic [POINTER-1:0] from_gray(input logic [POINTER-1:0] gray);
    logic [POINTER-1:0] count;
    count[POINTER-1] = gray[POINTER-1];
    for (int i = POINTER - 2; i >= 0; i--)
      count[i] = count[i + 1] ^ gray[i];
    return count;
  endfunction

  // --------------------------------------------------------------------------
  // Write side
  // --------------------------------------------------------------------------
  // rx_rst_n is released only while the strobe gate is closed and rx_clk
  // stands still, so it needs no synchroniser.
  logic [DEPTH-1:0][WIDTH-1:0] entries;
  logic [POINTER-1:0]          write_count;
  logic [POINTER-1:0]          write_next;
  logic [POINTER-1:0]          write_gray;

  assign write_next = write_count + 1'b1;

  // The writer never waits: the read pointer would reach it a word or more
  // late and stop it in normal running. Overflow is found on the read side.
  always_ff @(posedge rx_clk or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      write_count <= '0;
      write_gray  <= '0;
    end else if (write) begin
      write_count <= write_next;
      write_gray  <= to_gray(write_next);
    end
  end

  // The entries have no reset: reading starts only once a word is written,
  // and a reset flop costs a tie cell and a larger cell on asap7.
  always_ff @(posedge rx_clk) begin
    if (write)
      entries[write_count[ADDRESS-1:0]] <= write_data;
  end

  // --------------------------------------------------------------------------
  // Write pointer into the word clock
  // --------------------------------------------------------------------------
  logic [POINTER-1:0] gray_first;
  logic [POINTER-1:0] gray_second;
  logic [POINTER-1:0] write_seen;
  logic [POINTER-1:0] write_before;
  logic               moved_before;
  logic               writing;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_first   <= '0;
      gray_second  <= '0;
      write_before <= '0;
      moved_before <= 1'b0;
    end else begin
      gray_first   <= write_gray;
      gray_second  <= gray_first;
      write_before <= write_seen;
      moved_before <= write_seen != write_before;
    end
  end

  assign write_seen = from_gray(gray_second);

  // writer seen moving
  assign writing = write_seen != write_before || moved_before;

  // --------------------------------------------------------------------------
  // Read side
  // --------------------------------------------------------------------------
  // The synchronised write pointer lags the writer by two to three words.
  // Reading starts when it shows DEPTH / 2 - 1 unread words, one at a depth of
  // four, so the first word is read DEPTH / 2 to DEPTH / 2 + 1 words after it
  // was written, about the middle of the room of zero to DEPTH words. From there
  // one word is read every clock whatever the level, and the level only flags
  // a drift out of that room. The entries cross to the word clock without
  // synchronisers: while the flags are clear a word is read at least a word
  // after it is written.
  logic [POINTER-1:0]        read_count;
  logic signed [POINTER-1:0] ahead;
  logic                      running;
  logic                      read;
  logic                      short;
  logic                      lapped;

  assign ahead = write_seen - read_count;
  assign read = !hold && (running || ahead >= DEPTH / 2 - 1);

  // Underflow: the read pointer has passed the synchronised write pointer,
  // so the word read was written less than a word ago, or not at all.
  assign short = read && ahead < 0;

  // Overflow: with the writer seen moving, a write pointer seen DEPTH - 1
  // words ahead means the writer itself, two words on, has caught the read
  // pointer and written over the word due now. A writer gaining steadily is seen that late, so the
  // flag may trail the first word written over by up to two reads. After a
  // stop the writer's lag is gone, and only a pointer more than DEPTH ahead
  // shows an overwrite.
  assign lapped = (read && writing && ahead >= DEPTH - 1) || ahead > DEPTH;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_count <= '0;
      running    <= 1'b0;
      read_data  <= '0;
      read_valid <= 1'b0;
      underflow  <= 1'b0;
      overflow   <= 1'b0;
    end else begin
      read_valid <= read;
      underflow  <= (underflow && !clear) || short;
      overflow   <= (overflow && !clear) || lapped;
      if (read) begin
        read_count <= read_count + 1'b1;
        running    <= 1'b1;
        read_data  <= entries[read_count[ADDRESS-1:0]];
      end
    end
  end

  // reader's level, zero when behind
  assign level = ahead < 0 ? '0 : ahead[ADDRESS:0];

endmodule
