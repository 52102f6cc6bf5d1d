// Slicer offset trim

module offset_trim #(
  parameter int START_CLOCKS  = 10,
  parameter int SETTLE_CLOCKS = 2,
  parameter int CODE_CLOCKS   = 16,
  parameter int COUNT_WORDS   = 8,
  parameter int STOP_CLOCKS   = 2
) (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        start,
  input  logic        vref_settled,
  output logic        busy,
  output logic        done,
  output logic        store,
  output logic        loopback,
  output logic [5:0]  code_t,
  output logic [5:0]  code_c,
  output logic        range_t,
  output logic        range_c,
  output logic        silent,

  // receive path
  output logic        rx_reset,
  output logic        fifo_reset,
  input  logic [15:0] raw_word,
  input  logic        raw_valid
);

  localparam logic [5:0] MIDDLE = 6'd32;
  localparam logic [6:0] HALF   = 7'd32;

  // clk_t's decisions come first in each pair of a byte, high bit first
  localparam logic [15:0] T_BITS = 16'hAAAA;

  typedef enum logic [2:0] {IDLE, START, SETTLE, COUNT, STOP} state_t;
  state_t state;

  logic [4:0] timer;
  logic [3:0] words;
  logic       first;
  logic [6:0] ones [2];
  logic [6:0] last [2];
  logic [5:0] code [2];
  logic       searching [2], up [2], range_end [2];

  function automatic logic [3:0] ones_count(input logic [15:0] value);
    logic [3:0] count;
    count = '0;
    for (int i = 0; i < 16; i++) count = count + 4'(value[i]);
    return count;
  endfunction

  function automatic logic [6:0] distance(input logic [6:0] count);
    return count > HALF ? count - HALF : HALF - count;
  endfunction

  // Sums with this word added, so the last word is judged on its own edge
  logic [6:0] sum [2];
  logic       last_word;
  assign sum[0]    = ones[0] + 7'(ones_count(raw_word & T_BITS));
  assign sum[1]    = ones[1] + 7'(ones_count(raw_word & ~T_BITS));
  assign last_word = state == COUNT && raw_valid && words == 4'(COUNT_WORDS - 1);

  // Land, step or give up on each slicer once its count is in
  logic [5:0] next_code [2];
  logic       next_searching [2], next_up [2], next_range [2];

  always_comb
    for (int i = 0; i < 2; i++) begin
      next_code[i]      = code[i];
      next_searching[i] = searching[i];
      next_up[i]        = up[i];
      next_range[i]     = range_end[i];
      if (searching[i]) begin
        if (first) begin
          next_up[i] = sum[i] > HALF;
          if (sum[i] == HALF)    next_searching[i] = 1'b0;
          else if (sum[i] > HALF) next_code[i] = code[i] + 1'b1;
          else                    next_code[i] = code[i] - 1'b1;
        end else if (up[i] ? sum[i] <= HALF : sum[i] >= HALF) begin
          // crossed, keep whichever of the two codes sits nearer to half
          next_searching[i] = 1'b0;
          if (distance(last[i]) < distance(sum[i])) next_code[i] = up[i] ? code[i] - 1'b1 : code[i] + 1'b1;
        end else if (code[i] == (up[i] ? 6'd63 : 6'd0)) begin
          next_searching[i] = 1'b0;
          next_range[i]     = 1'b1;
        end else begin
          next_code[i] = up[i] ? code[i] + 1'b1 : code[i] - 1'b1;
        end
      end
    end

  assign busy    = state != IDLE;
  assign code_t  = code[0];
  assign code_c  = code[1];
  assign range_t = range_end[0];
  assign range_c = range_end[1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state      <= IDLE;
      timer      <= '0;
      words      <= '0;
      first      <= 1'b0;
      loopback   <= 1'b0;
      rx_reset   <= 1'b1;
      fifo_reset <= 1'b1;
      silent     <= 1'b0;
      done       <= 1'b0;
      store      <= 1'b0;
      for (int i = 0; i < 2; i++) begin
        ones[i]      <= '0;
        last[i]      <= '0;
        code[i]      <= MIDDLE;
        searching[i] <= 1'b0;
        up[i]        <= 1'b0;
        range_end[i] <= 1'b0;
      end
    end else begin
      done  <= 1'b0;
      store <= 1'b0;
      timer <= timer + 1'b1;

      case (state)
        IDLE:
          if (start) begin
            state    <= START;
            timer    <= '0;
            first    <= 1'b1;
            loopback <= 1'b1;
            silent   <= 1'b0;
            for (int i = 0; i < 2; i++) begin
              code[i]      <= MIDDLE;
              searching[i] <= 1'b1;
              range_end[i] <= 1'b0;
            end
          end

        // Let the loopback strobe and Vref settle before the first count
        START:
          if (timer >= 5'(START_CLOCKS - 1) && vref_settled) begin
            state <= SETTLE;
            timer <= '0;
          end

        // Codes set under reset, then release the divider and the FIFO
        SETTLE:
          if (timer == 5'(SETTLE_CLOCKS - 1)) begin
            state      <= COUNT;
            rx_reset   <= 1'b0;
            fifo_reset <= 1'b0;
            words      <= '0;
            ones[0]    <= '0;
            ones[1]    <= '0;
          end

        // Count ones over the decisions of eight words
        COUNT:
          if (last_word) begin
            rx_reset   <= 1'b1;
            fifo_reset <= 1'b1;
            first      <= 1'b0;
            timer      <= '0;
            for (int i = 0; i < 2; i++) begin
              code[i]      <= next_code[i];
              searching[i] <= next_searching[i];
              up[i]        <= next_up[i];
              range_end[i] <= next_range[i];
              last[i]      <= sum[i];
            end
            if (next_searching[0] || next_searching[1]) state <= SETTLE;
            else                                        state <= STOP;
          end else if (timer == 5'(CODE_CLOCKS - 1)) begin
            // No count within the budget: no strobe or no decisions, so keep the middle codes
            rx_reset   <= 1'b1;
            fifo_reset <= 1'b1;
            silent     <= 1'b1;
            state      <= STOP;
            timer      <= '0;
            for (int i = 0; i < 2; i++) begin
              code[i]      <= MIDDLE;
              searching[i] <= 1'b0;
              range_end[i] <= 1'b0;
            end
          end else if (raw_valid) begin
            words   <= words + 1'b1;
            ones[0] <= sum[0];
            ones[1] <= sum[1];
          end

        // Keep the strobe running while the divider's retimed reset takes hold
        STOP:
          if (timer == 5'(STOP_CLOCKS - 1)) begin
            state    <= IDLE;
            loopback <= 1'b0;
            store    <= 1'b1;
            done     <= 1'b1;
          end

        default: state <= IDLE;
      endcase
    end

endmodule
