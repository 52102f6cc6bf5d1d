// ZQ sequencer

module zq_sequencer (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       start,
  input  logic       abort,
  input  logic       zq_high,
  input  logic       zq_low,
  output logic       zq_en,
  output logic       zq_select,
  output logic [5:0] pu_code,
  output logic [5:0] pd_code,
  output logic       busy,
  output logic       done,
  output logic       pu_fail,
  output logic       pd_fail,
  output logic       pu_crossed,
  output logic       pd_crossed,
  output logic [9:0] cycles
);

  localparam logic [5:0] CODE_MAX = 6'd35;
  localparam int STEP_CLOCKS = 6;
  localparam int READ_CLOCK  = STEP_CLOCKS - 1;
  localparam int TIMEOUT_CLOCKS = 48 * STEP_CLOCKS;

  typedef enum logic [1:0] {IDLE, PULLUP, PULLDOWN} phase_t;
  phase_t phase;

  logic [2:0] step_timer;
  logic [8:0] phase_timer;
  logic       first_read;

  // Comparator synchronisers
  // The comparators are unclocked and decide slowly near their threshold, so each output passes two
  // flip-flops. With the read on the step edge, the first one samples 30 ns after the pins move.
  logic high_meta, high_sync, low_meta, low_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {high_meta, high_sync, low_meta, low_sync} <= '0;
    else          {high_meta, high_sync, low_meta, low_sync} <= {zq_high, high_meta, zq_low, low_meta};

  // Outcome of the read in this cycle
  logic read_now, node_reached, at_end, timed_out;
  assign read_now     = phase != IDLE && step_timer == READ_CLOCK[2:0];
  assign node_reached = low_sync;
  assign at_end       = phase == PULLUP ? pu_code == CODE_MAX : pd_code == 6'd0;
  assign timed_out    = phase_timer == TIMEOUT_CLOCKS[8:0] - 1'b1;

  // A node above the band at the start code has no code to land on.
  logic finish, failed, crossed;
  always_comb begin
    finish  = 1'b0;
    failed  = 1'b0;
    crossed = 1'b0;
    if (timed_out) begin
      finish = 1'b1;
      failed = 1'b1;
    end else if (node_reached) begin
      finish  = 1'b1;
      crossed = high_sync;
      failed  = high_sync && first_read;
    end else if (at_end) begin
      finish = 1'b1;
      failed = 1'b1;
    end
  end

  assign busy      = phase != IDLE;
  assign zq_select = phase == PULLDOWN;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase       <= IDLE;
      step_timer  <= '0;
      phase_timer <= '0;
      first_read  <= 1'b0;
      zq_en       <= 1'b0;
      pu_code     <= 6'd0;
      pd_code     <= CODE_MAX;
      done        <= 1'b0;
      pu_fail     <= 1'b0;
      pd_fail     <= 1'b0;
      pu_crossed  <= 1'b0;
      pd_crossed  <= 1'b0;
      cycles      <= '0;
    end else if (abort) begin
      // Stop on the watchdog with the end codes of both sweeps
      phase   <= IDLE;
      zq_en   <= 1'b0;
      pu_code <= CODE_MAX;
      pd_code <= 6'd0;
    end else if (phase != IDLE && phase != PULLUP && phase != PULLDOWN) begin
      // Leave the unused phase without a result, which the watchdog then ends
      phase <= IDLE;
      zq_en <= 1'b0;
    end else begin
      done <= 1'b0;

      // Start both phases from their low-node ends
      if (start && phase == IDLE) begin
        phase       <= PULLUP;
        zq_en       <= 1'b1;
        pu_code     <= 6'd0;
        pd_code     <= CODE_MAX;
        step_timer  <= '0;
        phase_timer <= '0;
        first_read  <= 1'b1;
        pu_fail     <= 1'b0;
        pd_fail     <= 1'b0;
        pu_crossed  <= 1'b0;
        pd_crossed  <= 1'b0;
        cycles      <= '0;
      end

      if (phase != IDLE) begin
        step_timer  <= read_now ? '0 : step_timer + 1'b1;
        phase_timer <= phase_timer + 1'b1;
        if (cycles != '1) cycles <= cycles + 1'b1;
      end

      // Judge the node on each step edge, five clocks after the code reached the pins
      if (phase != IDLE && (read_now || timed_out)) begin
        first_read <= 1'b0;

        if (finish && phase == PULLUP) begin
          pu_fail     <= failed;
          pu_crossed  <= crossed;
          phase       <= PULLDOWN;
          step_timer  <= '0;
          phase_timer <= '0;
          first_read  <= 1'b1;
        end else if (finish) begin
          pd_fail     <= failed;
          pd_crossed  <= crossed;
          phase       <= IDLE;
          zq_en       <= 1'b0;
          done        <= 1'b1;
        end else if (phase == PULLUP) begin
          pu_code <= pu_code + 1'b1;
        end else begin
          pd_code <= pd_code - 1'b1;
        end
      end
    end

endmodule
