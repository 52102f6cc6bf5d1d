// Strobe training

module strobe_training #(
  parameter int TRIM_CODES = 32
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       start,
  input  logic [7:0] previous_t,
  input  logic [7:0] previous_c,
  output logic       busy,
  output logic       done,
  output logic       store,
  output logic       fail,
  output logic       trim_fail_t,
  output logic       trim_fail_c,
  output logic [7:0] code_t,
  output logic [7:0] code_c,

  // read burst checks
  output logic       check_start,
  output logic       check_held,
  output logic [1:0] check_lines,
  input  logic       check_done,
  input  logic       check_pass
);

  typedef enum logic [3:0] {
    IDLE, SWEEP, SWEEP_END, CENTRE, TRIM_T, TRIM_T_END, TRIM_C, TRIM_C_END, FINISH
  } state_t;
  state_t state;

  logic       issue, waiting;
  logic [7:0] code, last_code, joint_code;

  // Trim span around the joint centre, clamped to the code range
  logic [7:0] span_low, span_high;
  assign span_low  = joint_code < 8'(TRIM_CODES) ? 8'd0 : joint_code - 8'(TRIM_CODES);
  assign span_high = joint_code > 8'(255 - TRIM_CODES) ? 8'd255 : joint_code + 8'(TRIM_CODES);

  logic tracker_clear, tracker_sample, tracker_found;
  logic [7:0] tracker_centre;
  logic result;

  run_tracker tracker (
    .clk       (clk),
    .reset_n   (reset_n),
    .clear     (tracker_clear),
    .sample    (tracker_sample),
    .pass      (check_pass),
    .code      (code),
    .last      (code == last_code),
    .allow_cut (state != SWEEP),
    .found     (tracker_found),
    .centre    (tracker_centre)
  );

  assign busy           = state != IDLE;
  assign result         = waiting && check_done;
  assign tracker_sample = result && (state == SWEEP || state == TRIM_T || state == TRIM_C);
  assign check_held     = state == TRIM_T || state == TRIM_C;
  assign check_lines    = state == TRIM_T ? 2'd1 : state == TRIM_C ? 2'd2 : 2'd0;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      issue         <= 1'b0;
      waiting       <= 1'b0;
      code          <= '0;
      last_code     <= '0;
      joint_code    <= '0;
      code_t        <= '0;
      code_c        <= '0;
      check_start   <= 1'b0;
      tracker_clear <= 1'b0;
      done          <= 1'b0;
      store         <= 1'b0;
      fail          <= 1'b0;
      trim_fail_t   <= 1'b0;
      trim_fail_c   <= 1'b0;
    end else begin
      check_start   <= 1'b0;
      tracker_clear <= 1'b0;
      done          <= 1'b0;
      store         <= 1'b0;

      // Issue one check at the codes just set
      if (issue) begin
        issue       <= 1'b0;
        check_start <= 1'b1;
        waiting     <= 1'b1;
      end
      if (result) waiting <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            state         <= SWEEP;
            code          <= '0;
            code_t        <= '0;
            code_c        <= '0;
            last_code     <= 8'd255;
            issue         <= 1'b1;
            tracker_clear <= 1'b1;
            fail          <= 1'b0;
            trim_fail_t   <= 1'b0;
            trim_fail_c   <= 1'b0;
          end

        // Sweep both lines together on whole words
        SWEEP:
          if (result) begin
            if (code != last_code) begin
              code   <= code + 1'b1;
              code_t <= code + 1'b1;
              code_c <= code + 1'b1;
              issue  <= 1'b1;
            end else state <= SWEEP_END;
          end

        // Centre the widest whole run, or keep the previous codes
        SWEEP_END:
          if (!tracker_found) begin
            fail   <= 1'b1;
            code_t <= previous_t;
            code_c <= previous_c;
            state  <= FINISH;
          end else begin
            joint_code <= tracker_centre;
            code_t     <= tracker_centre;
            code_c     <= tracker_centre;
            issue      <= 1'b1;
            state      <= CENTRE;
          end

        // Find and hold the slip at the joint centre
        CENTRE:
          if (result) begin
            if (!check_pass) begin
              fail   <= 1'b1;
              code_t <= previous_t;
              code_c <= previous_c;
              state  <= FINISH;
            end else begin
              state         <= TRIM_T;
              code          <= span_low;
              code_t        <= span_low;
              last_code     <= span_high;
              tracker_clear <= 1'b1;
              issue         <= 1'b1;
            end
          end

        // Trim the even line on its own bits
        TRIM_T:
          if (result) begin
            if (code != last_code) begin
              code   <= code + 1'b1;
              code_t <= code + 1'b1;
              issue  <= 1'b1;
            end else state <= TRIM_T_END;
          end

        TRIM_T_END: begin
          trim_fail_t   <= !tracker_found;
          code_t        <= tracker_found ? tracker_centre : joint_code;
          code          <= span_low;
          code_c        <= span_low;
          tracker_clear <= 1'b1;
          issue         <= 1'b1;
          state         <= TRIM_C;
        end

        // Trim the odd line with the even line at its new code
        TRIM_C:
          if (result) begin
            if (code != last_code) begin
              code   <= code + 1'b1;
              code_c <= code + 1'b1;
              issue  <= 1'b1;
            end else state <= TRIM_C_END;
          end

        TRIM_C_END: begin
          trim_fail_c <= !tracker_found;
          code_c      <= tracker_found ? tracker_centre : joint_code;
          store       <= 1'b1;
          state       <= FINISH;
        end

        FINISH: begin
          state <= IDLE;
          done  <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
