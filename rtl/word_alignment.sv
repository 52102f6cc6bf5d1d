// Word alignment and read burst check

module word_alignment #(
  parameter int READ_LATENCY  = 4,
  parameter int COMPARE_WORDS = 7,
  parameter int WINDOW_CLOCKS = 13,
  parameter int BURST_TIMEOUT = 40
) (
  input  logic        clk,
  input  logic        reset_n,

  // check request
  input  logic        start,
  input  logic        held,
  input  logic [1:0]  lines,
  input  logic        vref_settled,
  output logic        busy,
  output logic        done,
  output logic        pass,
  output logic [7:0]  error_count,
  output logic [3:0]  bit_slip,

  // slice and far end
  output logic        rx_reset,
  output logic        fifo_reset,
  output logic        read_command,
  output logic        code_load,

  // gearbox
  input  logic [15:0] raw_word,
  input  logic        raw_valid,
  input  logic [15:0] aligned_word,
  input  logic        overflow
);

  localparam logic [1:0] LINES_BOTH = 2'd0;
  localparam logic [1:0] LINES_T    = 2'd1;

  typedef enum logic [2:0] {IDLE, LOAD, COMMAND, MARKER, COMPARE, DRAIN, FINISH} state_t;
  state_t state;

  logic [5:0] timer;
  logic [3:0] word_index;
  logic [3:0] marker_index;
  logic [3:0] compared;
  logic [7:0] errors;
  logic       found;

  // Fixed-seed reference
  logic        reference_restart, reference_advance;
  logic [15:0] reference_word;

  prbs reference (
    .clk     (clk),
    .reset_n (reset_n),
    .restart (reference_restart),
    .advance (reference_advance),
    .word    (reference_word)
  );

  // Leading ones of the marker word give the slip
  function automatic logic [3:0] leading_ones(input logic [15:0] value);
    logic [3:0] count;
    logic       seen_zero;
    count = '0;
    seen_zero = 1'b0;
    for (int i = 15; i >= 0; i--) begin
      if (!value[i]) seen_zero = 1'b1;
      if (!seen_zero) count = count + 1'b1;
    end
    return count;
  endfunction

  function automatic logic [4:0] ones_count(input logic [15:0] value);
    logic [4:0] count;
    count = '0;
    for (int i = 0; i < 16; i++) count = count + value[i];
    return count;
  endfunction

  // Bits of one slicer only, from the slip parity
  logic [15:0] mask, t_mask;
  assign t_mask = bit_slip[0] ? 16'h5555 : 16'hAAAA;
  always_comb
    case (lines)
      LINES_BOTH: mask = 16'hFFFF;
      LINES_T:    mask = t_mask;
      default:    mask = ~t_mask;
    endcase

  // Compare in two cycles: mismatch bits of the word, then their count into the sum
  logic [15:0] mismatch;
  logic        mismatch_valid;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      mismatch       <= '0;
      mismatch_valid <= 1'b0;
    end else begin
      mismatch       <= (aligned_word ^ reference_word) & mask;
      mismatch_valid <= state == COMPARE && raw_valid && timer != 6'(BURST_TIMEOUT);
    end

  // Keep a FIFO overflow seen during the burst
  logic overflow_meta, overflow_sync, overflow_seen;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {overflow_meta, overflow_sync} <= '0;
    else          {overflow_meta, overflow_sync} <= {overflow, overflow_meta};

  assign busy              = state != IDLE;
  assign reference_restart = state == MARKER;
  assign reference_advance = state == COMPARE && raw_valid;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      timer        <= '0;
      word_index   <= '0;
      marker_index <= '0;
      compared     <= '0;
      errors       <= '0;
      found        <= 1'b0;
      bit_slip     <= '0;
      done         <= 1'b0;
      pass         <= 1'b0;
      rx_reset     <= 1'b1;
      fifo_reset   <= 1'b1;
      overflow_seen <= 1'b0;
      error_count  <= '0;
      read_command <= 1'b0;
      code_load    <= 1'b0;
    end else begin
      done         <= 1'b0;
      read_command <= 1'b0;
      code_load    <= 1'b0;
      timer        <= timer + 1'b1;
      if (state == MARKER || state == COMPARE) overflow_seen <= overflow_seen | overflow_sync;

      // Stop the divider a clock before the far end releases DQS. The FIFO read side drains after it.
      if ((state == MARKER || state == COMPARE) && timer == 6'(WINDOW_CLOCKS - 1)) rx_reset <= 1'b1;

      if (mismatch_valid) errors <= errors + 8'(ones_count(mismatch));

      case (state)
        IDLE:
          if (start) begin
            state     <= LOAD;
            timer     <= '0;
            code_load <= 1'b1;
          end

        // Let new strobe codes and Vref settle under reset, then call the burst
        LOAD:
          if (timer >= 6'd1 && vref_settled) begin
            state        <= COMMAND;
            read_command <= 1'b1;
            timer        <= '0;
          end

        // Release the divider while the far end holds DQS static
        COMMAND:
          if (timer == 6'(READ_LATENCY)) begin
            state      <= MARKER;
            rx_reset   <= 1'b0;
            fifo_reset <= 1'b0;
            timer      <= '0;
            overflow_seen <= 1'b0;
            word_index <= '0;
            found      <= 1'b0;
            errors     <= '0;
            compared   <= '0;
          end

        MARKER:
          if (timer == 6'(BURST_TIMEOUT)) begin
            state      <= FINISH;
            rx_reset   <= 1'b1;
            fifo_reset <= 1'b1;
          end
          else if (raw_valid) begin
            word_index <= word_index + 1'b1;
            if (held ? word_index == marker_index : raw_word != 16'hFFFF) begin
              state <= COMPARE;
              found <= 1'b1;
              if (!held) begin
                bit_slip     <= leading_ones(raw_word);
                marker_index <= word_index;
              end
            end
          end

        COMPARE:
          if (timer == 6'(BURST_TIMEOUT)) begin
            state      <= FINISH;
            rx_reset   <= 1'b1;
            fifo_reset <= 1'b1;
          end else if (raw_valid) begin
            compared <= compared + 1'b1;
            if (compared == 4'(COMPARE_WORDS - 1)) begin
              state      <= DRAIN;
              rx_reset   <= 1'b1;
              fifo_reset <= 1'b1;
            end
          end

        // Add the last word's count before judging
        DRAIN: state <= FINISH;

        FINISH: begin
          state       <= IDLE;
          done        <= 1'b1;
          pass        <= found && compared == 4'(COMPARE_WORDS) && errors == 0 && !overflow_seen;
          error_count <= errors;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
