// Receive FIFO, strobe domain to 200 MHz

module rx_fifo (
  input  logic       rx_clk,
  input  logic       rx_reset,
  input  logic [7:0] rx_data,
  input  logic       clk200,
  output logic [7:0] read_data,
  output logic       read_valid,
  output logic       overflow
);

  logic [7:0] memory [4];
  logic [2:0] write_pointer, write_gray;
  logic [2:0] read_pointer;
  logic [2:0] write_gray_meta, write_gray_sync, write_pointer_sync;

  function automatic logic [2:0] to_gray(input logic [2:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [2:0] from_gray(input logic [2:0] value);
    return {value[2], value[2] ^ value[1], value[2] ^ value[1] ^ value[0]};
  endfunction

  // Write side, held by rx_reset with the divide-by-4
  // The write side has no full flag, because a read pointer synchronised back lags by two
  // cycles and would stop a 4-entry FIFO at the full write rate. Overruns are caught on the read side.
  always_ff @(posedge rx_clk or posedge rx_reset)
    if (rx_reset) begin
      write_pointer <= '0;
      write_gray    <= '0;
    end else begin
      write_pointer <= write_pointer + 1'b1;
      write_gray    <= to_gray(write_pointer + 1'b1);
    end

  always_ff @(posedge rx_clk)
    if (!rx_reset) memory[write_pointer[1:0]] <= rx_data;

  // Read side, one byte a cycle while not empty
  assign write_pointer_sync = from_gray(write_gray_sync);

  always_ff @(posedge clk200 or posedge rx_reset)
    if (rx_reset) begin
      read_pointer    <= '0;
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      read_data       <= 8'hFF;
      read_valid      <= 1'b0;
      overflow        <= 1'b0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      read_valid      <= 1'b0;
      if (3'(write_pointer_sync - read_pointer) > 3'd4) overflow <= 1'b1;
      if (write_pointer_sync != read_pointer) begin
        read_data    <= memory[read_pointer[1:0]];
        read_valid   <= 1'b1;
        read_pointer <= read_pointer + 1'b1;
      end
    end

endmodule
