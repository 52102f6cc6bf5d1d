// Vref training

module vref_training #(
  parameter int SETTLE_CLOCKS = 10
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       start,
  input  logic [5:0] previous,
  output logic       busy,
  output logic       done,
  output logic       store,
  output logic       fail,
  output logic [5:0] vref_code,

  // read burst checks
  output logic       check_start,
  input  logic       check_done,
  input  logic       check_pass
);

  typedef enum logic [2:0] {IDLE, SETTLE, CHECK, SWEEP_END, FINISH} state_t;
  state_t state;

  logic [3:0] settle_timer;
  logic       tracker_clear, tracker_sample, tracker_found;
  logic [7:0] tracker_centre;

  run_tracker tracker (
    .clk       (clk),
    .reset_n   (reset_n),
    .clear     (tracker_clear),
    .sample    (tracker_sample),
    .pass      (check_pass),
    .code      ({2'b00, vref_code}),
    .last      (vref_code == 6'd63),
    .allow_cut (1'b1),
    .found     (tracker_found),
    .centre    (tracker_centre)
  );

  assign busy           = state != IDLE;
  assign tracker_sample = state == CHECK && check_done;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      settle_timer  <= '0;
      vref_code     <= 6'd32;
      tracker_clear <= 1'b0;
      check_start   <= 1'b0;
      done          <= 1'b0;
      store         <= 1'b0;
      fail          <= 1'b0;
    end else begin
      tracker_clear <= 1'b0;
      check_start   <= 1'b0;
      done          <= 1'b0;
      store         <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            state         <= SETTLE;
            vref_code     <= '0;
            settle_timer  <= '0;
            tracker_clear <= 1'b1;
            fail          <= 1'b0;
          end

        // Give the DAC ten word clocks after each code
        SETTLE: begin
          settle_timer <= settle_timer + 1'b1;
          if (settle_timer == 4'(SETTLE_CLOCKS - 1)) begin
            state       <= CHECK;
            check_start <= 1'b1;
          end
        end

        CHECK:
          if (check_done) begin
            if (vref_code != 6'd63) begin
              vref_code    <= vref_code + 1'b1;
              settle_timer <= '0;
              state        <= SETTLE;
            end else state <= SWEEP_END;
          end

        // Centre the passing run, or keep the previous code
        SWEEP_END: begin
          fail      <= !tracker_found;
          store     <= tracker_found;
          vref_code <= tracker_found ? tracker_centre[5:0] : previous;
          state     <= FINISH;
        end

        FINISH: begin
          state <= IDLE;
          done  <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
