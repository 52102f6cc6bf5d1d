// Transmit and receive gearbox

module gearbox (
  input  logic        clk,
  input  logic        clk200,
  input  logic        reset_n,

  // transmit, 16 bits at 100 MHz to 8 bits at 200 MHz
  input  logic [15:0] tx_word,
  output logic [7:0]  tx_data,

  // receive, bytes from the FIFO to words at 100 MHz
  input  logic        rx_reset,
  input  logic [7:0]  rx_byte,
  input  logic        rx_byte_valid,
  input  logic [3:0]  bit_slip,
  output logic [15:0] raw_word,
  output logic        raw_valid,
  output logic [15:0] aligned_word
);

  // Mark each new transmit word
  logic tx_toggle, tx_toggle_seen;
  logic [7:0]  tx_hold;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) tx_toggle <= 1'b0;
    else          tx_toggle <= ~tx_toggle;

  // Send the first byte on the cycle that sees a new word
  always_ff @(posedge clk200 or negedge reset_n)
    if (!reset_n) begin
      tx_toggle_seen <= 1'b0;
      tx_hold        <= 8'hFF;
      tx_data        <= 8'hFF;
    end else if (tx_toggle != tx_toggle_seen) begin
      tx_toggle_seen <= tx_toggle;
      tx_hold        <= tx_word[7:0];
      tx_data        <= tx_word[15:8];
    end else begin
      tx_data        <= tx_hold;
    end

  // Pair receive bytes, first byte high
  logic        second_byte;
  logic [7:0]  first_byte;
  logic [15:0] pair_word;
  logic        pair_toggle;

  always_ff @(posedge clk200 or posedge rx_reset)
    if (rx_reset) begin
      second_byte <= 1'b0;
      first_byte  <= 8'hFF;
      pair_word   <= 16'hFFFF;
      pair_toggle <= 1'b0;
    end else if (rx_byte_valid) begin
      second_byte <= ~second_byte;
      if (!second_byte) first_byte <= rx_byte;
      else begin
        pair_word   <= {first_byte, rx_byte};
        pair_toggle <= ~pair_toggle;
      end
    end

  // Take words into the 100 MHz domain
  // The pair word is held for at least two 200 MHz cycles, so the word clock can sample it directly.
  logic        pair_toggle_seen;
  logic [15:0] previous_word;

  always_ff @(posedge clk or posedge rx_reset)
    if (rx_reset) begin
      pair_toggle_seen <= 1'b0;
      raw_word         <= 16'hFFFF;
      previous_word    <= 16'hFFFF;
      raw_valid        <= 1'b0;
    end else begin
      raw_valid <= pair_toggle != pair_toggle_seen;
      if (pair_toggle != pair_toggle_seen) begin
        pair_toggle_seen <= pair_toggle;
        previous_word    <= raw_word;
        raw_word         <= pair_word;
      end
    end

  // Apply the bit slip
  logic [31:0] joined;
  assign joined       = {previous_word, raw_word} << bit_slip;
  assign aligned_word = joined[31:16];

endmodule
