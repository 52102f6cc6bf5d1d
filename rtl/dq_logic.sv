// DQ slice logic

module dq_logic (
  input  logic        clk,
  input  logic        clk200,
  input  logic        reset_n,

  // register bus
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic        busy,

  // slice
  output logic [7:0]  tx_data,
  output logic        tx_en,
  output logic        odt_en,
  output logic [7:0]  strobe_t,
  output logic [7:0]  strobe_c,
  output logic        rx_en,
  output logic        rx_select,
  output logic [5:0]  trim_t,
  output logic [5:0]  trim_c,
  output logic [17:0] pu_code,
  output logic [17:0] pd_code,
  output logic [5:0]  vref_code,
  output logic [7:0]  dqs_code_t,
  output logic [7:0]  dqs_code_c,
  output logic        rx_reset,
  output logic        zq_en,
  output logic        zq_select,
  input  logic        zq_high,
  input  logic        zq_low,
  input  logic [7:0]  rx_data,
  input  logic        rx_clk,

  // far end
  output logic        read_command,

  // controller's strobe words and receiver enable, passed on outside the offset trim
  input  logic [7:0]  ctrl_strobe_t,
  input  logic [7:0]  ctrl_strobe_c,
  input  logic        ctrl_rx_en
);

  localparam int WRITE_WORDS = 11;
  localparam logic [3:0] VREF_SETTLE_CLOCKS = 4'd10;
  localparam int ZQ_WATCHDOG_CLOCKS = 640;

  typedef enum logic [3:0] {
    IDLE, ZQ, STROBE_FIRST, VREF, STROBE_SECOND, VERIFY, WRITE, TRIM, VREF_SECOND
  } state_t;
  state_t state;

  // Registers
  logic        channel_switch;
  logic        train, zq_only, strobe_only, vref_only, read_check, write_burst, trim_only;
  logic [15:0] status;
  logic [5:0]  stored_vref;
  logic [7:0]  stored_dqs_t, stored_dqs_c;
  logic [3:0]  stored_slip;
  logic        slip_moved, verify_fail;

  logic [5:0]  zq_pu, zq_pd;
  logic [9:0]  zq_cycles;
  logic        zq_start, zq_done, zq_abort, zq_watchdog;
  logic [9:0]  zq_watch;
  logic        refused;
  logic        pu_fail, pd_fail, pu_crossed, pd_crossed;

  logic        strobe_start, strobe_done, strobe_store;
  logic        strobe_fail, trim_fail_t, trim_fail_c;
  logic [7:0]  trained_t, trained_c;
  logic        strobe_check_start, strobe_check_held;
  logic [1:0]  strobe_check_lines;

  logic        vref_start, vref_done, vref_store, vref_fail;
  logic [5:0]  vref_trial;
  logic        vref_check_start;

  logic        fifo_reset;
  logic        write_tx_en, write_odt_en;
  logic [3:0]  vref_quiet;
  logic [5:0]  vref_previous;
  logic        check_start, check_done, check_pass, code_load;
  logic [7:0]  check_errors;
  logic [3:0]  check_slip;
  logic        verify_start;

  logic        trim_start, trim_done, trim_store, trim_loopback;
  logic        trim_range_t, trim_range_c, trim_silent, offset_fail;
  logic [5:0]  trim_trial_t, trim_trial_c, stored_trim_t, stored_trim_c;
  logic        trim_rx_reset, trim_fifo_reset, burst_rx_reset, burst_fifo_reset;

  registers register_file (
    .clk            (clk),
    .reset_n        (reset_n),
    .busy           (busy),
    .write          (reg_write),
    .address        (reg_address),
    .write_data     (reg_write_data),
    .read_data      (reg_read_data),
    .channel_select (),
    .channel_switch (channel_switch),
    .train          (train),
    .zq_only        (zq_only),
    .strobe_only    (strobe_only),
    .read_check     (read_check),
    .write_burst    (write_burst),
    .vref_only      (vref_only),
    .trim_only      (trim_only),
    .status         (status),
    .refused        (refused),
    .pu_code        (zq_pu),
    .pd_code        (zq_pd),
    .zq_cycles      (zq_cycles),
    .store_vref     (vref_store),
    .new_vref       (vref_trial),
    .store_strobe   (strobe_store),
    .new_dqs_t      (trained_t),
    .new_dqs_c      (trained_c),
    .store_slip     (state == VERIFY && check_done && check_pass),
    .new_slip       (check_slip),
    .check_done     (check_done),
    .check_pass     (check_pass),
    .check_errors   (check_errors),
    .store_trim     (trim_store),
    .new_trim_t     (trim_trial_t),
    .new_trim_c     (trim_trial_c),
    .new_trim_flags ({trim_silent, trim_range_c, trim_range_t}),
    .vref_code      (stored_vref),
    .dqs_code_t     (stored_dqs_t),
    .dqs_code_c     (stored_dqs_c),
    .bit_slip       (stored_slip),
    .trim_t         (stored_trim_t),
    .trim_c         (stored_trim_c)
  );

  assign status = {2'd0, offset_fail, refused, zq_watchdog, slip_moved, verify_fail, vref_fail, trim_fail_c,
                   trim_fail_t, strobe_fail, pd_crossed, pu_crossed, pd_fail, pu_fail, busy};

  // Calibration
  zq_sequencer calibration (
    .clk        (clk),
    .reset_n    (reset_n),
    .start      (zq_start),
    .abort      (zq_abort),
    .zq_high    (zq_high),
    .zq_low     (zq_low),
    .zq_en      (zq_en),
    .zq_select  (zq_select),
    .pu_code    (zq_pu),
    .pd_code    (zq_pd),
    .busy       (),
    .done       (zq_done),
    .pu_fail    (pu_fail),
    .pd_fail    (pd_fail),
    .pu_crossed (pu_crossed),
    .pd_crossed (pd_crossed),
    .cycles     (zq_cycles)
  );

  // Calibration watchdog
  // A phase register upset in flight leaves the sequencer idle without done. The watchdog ends such
  // a calibration after both phases' time-outs (2 x 288 word clocks) with the sweeps' end codes.
  assign zq_abort = state == ZQ && !zq_done && zq_watch == 10'(ZQ_WATCHDOG_CLOCKS - 1);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)            zq_watch <= '0;
    else if (state != ZQ)    zq_watch <= '0;
    else if (!zq_abort)      zq_watch <= zq_watch + 1'b1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)      zq_watchdog <= 1'b0;
    else if (zq_start) zq_watchdog <= 1'b0;
    else if (zq_abort) zq_watchdog <= 1'b1;

  // Decode codes to 17 thermometer legs and the half leg
  function automatic logic [17:0] legs(input logic [5:0] code);
    logic [17:0] decoded;
    for (int i = 0; i < 17; i++) decoded[i] = i < (code >> 1);
    decoded[17] = code[0];
    return decoded;
  endfunction

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pu_code <= legs(6'd0);
      pd_code <= legs(6'd35);
    end else begin
      pu_code <= legs(zq_pu);
      pd_code <= legs(zq_pd);
    end

  // Training
  strobe_training strobe (
    .clk          (clk),
    .reset_n      (reset_n),
    .start        (strobe_start),
    .previous_t   (stored_dqs_t),
    .previous_c   (stored_dqs_c),
    .busy         (),
    .done         (strobe_done),
    .store        (strobe_store),
    .fail         (strobe_fail),
    .trim_fail_t  (trim_fail_t),
    .trim_fail_c  (trim_fail_c),
    .code_t       (trained_t),
    .code_c       (trained_c),
    .check_start  (strobe_check_start),
    .check_held   (strobe_check_held),
    .check_lines  (strobe_check_lines),
    .check_done   (check_done),
    .check_pass   (check_pass)
  );

  vref_training vref (
    .clk         (clk),
    .reset_n     (reset_n),
    .start       (vref_start),
    .previous    (stored_vref),
    .busy        (),
    .done        (vref_done),
    .store       (vref_store),
    .fail        (vref_fail),
    .vref_code   (vref_trial),
    .check_start (vref_check_start),
    .check_done  (check_done),
    .check_pass  (check_pass)
  );

  // Read bursts
  logic [15:0] raw_word, aligned_word;
  logic        raw_valid;
  logic [7:0]  fifo_byte;
  logic        fifo_valid, fifo_overflow;
  logic        strobe_phase;
  logic [15:0] tx_word;

  assign strobe_phase = state == STROBE_FIRST || state == STROBE_SECOND;
  assign check_start  = strobe_check_start || vref_check_start || verify_start;

  word_alignment alignment (
    .clk          (clk),
    .reset_n      (reset_n),
    .start        (check_start),
    .held         (strobe_phase && strobe_check_held),
    .lines        (strobe_phase ? strobe_check_lines : 2'd0),
    .vref_settled (vref_quiet == VREF_SETTLE_CLOCKS),
    .busy         (),
    .done         (check_done),
    .pass         (check_pass),
    .error_count  (check_errors),
    .bit_slip     (check_slip),
    .rx_reset     (burst_rx_reset),
    .fifo_reset   (burst_fifo_reset),
    .read_command (read_command),
    .code_load    (code_load),
    .raw_word     (raw_word),
    .raw_valid    (raw_valid),
    .aligned_word (aligned_word),
    .overflow     (fifo_overflow)
  );

  rx_fifo fifo (
    .rx_clk     (rx_clk),
    .rx_reset   (fifo_reset),
    .rx_data    (rx_data),
    .clk200     (clk200),
    .read_data  (fifo_byte),
    .read_valid (fifo_valid),
    .overflow   (fifo_overflow)
  );

  gearbox words (
    .clk           (clk),
    .clk200        (clk200),
    .reset_n       (reset_n),
    .tx_word       (tx_word),
    .tx_data       (tx_data),
    .rx_reset      (fifo_reset),
    .rx_byte       (fifo_byte),
    .rx_byte_valid (fifo_valid),
    .bit_slip      (check_slip),
    .raw_word      (raw_word),
    .raw_valid     (raw_valid),
    .aligned_word  (aligned_word)
  );

  // Offset trim
  offset_trim trim (
    .clk          (clk),
    .reset_n      (reset_n),
    .start        (trim_start),
    .vref_settled (vref_quiet == VREF_SETTLE_CLOCKS),
    .busy         (),
    .done         (trim_done),
    .store        (trim_store),
    .loopback     (trim_loopback),
    .code_t       (trim_trial_t),
    .code_c       (trim_trial_c),
    .range_t      (trim_range_t),
    .range_c      (trim_range_c),
    .silent       (trim_silent),
    .rx_reset     (trim_rx_reset),
    .fifo_reset   (trim_fifo_reset),
    .raw_word     (raw_word),
    .raw_valid    (raw_valid)
  );

  // Either owner releases the divider and FIFO, the other holds its reset high. An AND, unlike a
  // mux, can't glitch low while the owner changes.
  assign rx_reset   = burst_rx_reset & trim_rx_reset;
  assign fifo_reset = burst_fifo_reset & trim_fifo_reset;

  // Loopback: the slice's own write strobe into its receive path, both slicer inputs on Vref
  assign rx_select = trim_loopback;
  assign rx_en     = trim_loopback | ctrl_rx_en;
  assign strobe_t  = trim_loopback ? 8'hAA : ctrl_strobe_t;
  assign strobe_c  = trim_loopback ? 8'h55 : ctrl_strobe_c;
  assign tx_en     = write_tx_en | trim_loopback;
  assign odt_en    = write_odt_en & !trim_loopback;

  // Trim codes of the selected channel, or the trial codes while the trim runs
  // The trial codes still hold the last trim's landing on the start clock, so they wait a clock.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trim_t <= 6'd32;
      trim_c <= 6'd32;
    end else if (state == TRIM && !trim_start) begin
      trim_t <= trim_trial_t;
      trim_c <= trim_trial_c;
    end else begin
      trim_t <= stored_trim_t;
      trim_c <= stored_trim_c;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)        offset_fail <= 1'b0;
    else if (trim_start) offset_fail <= 1'b0;
    else if (trim_done)  offset_fail <= trim_range_t | trim_range_c | trim_silent;

  // Apply strobe codes only under the divider and FIFO reset
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      dqs_code_t <= '0;
      dqs_code_c <= '0;
    end else if (code_load && rx_reset) begin
      dqs_code_t <= strobe_phase ? trained_t : stored_dqs_t;
      dqs_code_c <= strobe_phase ? trained_c : stored_dqs_c;
    end

  // Count quiet clocks since the last Vref change
  // Every burst waits for them, so a Vref move between phases has settled before its data arrive.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                            vref_quiet <= '0;
    else if (vref_code != vref_previous)     vref_quiet <= '0;
    else if (vref_quiet != VREF_SETTLE_CLOCKS) vref_quiet <= vref_quiet + 1'b1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) vref_previous <= 6'd32;
    else          vref_previous <= vref_code;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                  vref_code <= 6'd32;
    else if (state == STROBE_FIRST) vref_code <= 6'd32;
    else if (state == VREF || state == VREF_SECOND) vref_code <= vref_trial;
    else                            vref_code <= stored_vref;

  // Write bursts: idle ones, eight PRBS words, idle ones
  logic [3:0]  write_count;
  logic [15:0] write_prbs;
  logic        write_restart, write_advance;

  prbs transmit_prbs (
    .clk     (clk),
    .reset_n (reset_n),
    .restart (write_restart),
    .advance (write_advance),
    .word    (write_prbs)
  );

  assign write_restart = state != WRITE;
  assign write_advance = state == WRITE && write_count >= 4'd2 && write_count < 4'd10;
  assign tx_word       = write_advance ? write_prbs : 16'hFFFF;

  // Sequence
  logic       full_training;
  logic       switching;
  logic [3:0] last_slip;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      busy          <= 1'b0;
      full_training <= 1'b0;
      switching     <= 1'b0;
      zq_start      <= 1'b0;
      strobe_start  <= 1'b0;
      vref_start    <= 1'b0;
      verify_start  <= 1'b0;
      verify_fail   <= 1'b0;
      slip_moved    <= 1'b0;
      last_slip     <= '0;
      write_count   <= '0;
      write_tx_en   <= 1'b0;
      write_odt_en  <= 1'b1;
      trim_start    <= 1'b0;
    end else begin
      zq_start     <= 1'b0;
      strobe_start <= 1'b0;
      vref_start   <= 1'b0;
      verify_start <= 1'b0;
      trim_start   <= 1'b0;

      case (state)
        IDLE:
          if (train || zq_only) begin
            state         <= ZQ;
            full_training <= train;
            zq_start      <= 1'b1;
            busy          <= 1'b1;
          end else if (strobe_only) begin
            state        <= STROBE_SECOND;
            strobe_start <= 1'b1;
            busy         <= 1'b1;
          end else if (vref_only) begin
            state         <= VREF;
            full_training <= 1'b0;
            vref_start    <= 1'b1;
            busy          <= 1'b1;
          end else if (read_check || channel_switch) begin
            state        <= VERIFY;
            verify_start <= 1'b1;
            last_slip    <= stored_slip;
            switching    <= channel_switch;
            busy         <= 1'b1;
          end else if (write_burst) begin
            state       <= WRITE;
            write_count <= '0;
            busy        <= 1'b1;
          end else if (trim_only) begin
            state         <= TRIM;
            full_training <= 1'b0;
            trim_start    <= 1'b1;
            busy          <= 1'b1;
          end

        // Calibration, then strobe at the middle Vref
        ZQ:
          if (zq_done || zq_abort) begin
            if (full_training) begin
              state        <= STROBE_FIRST;
              strobe_start <= 1'b1;
            end else begin
              state <= IDLE;
              busy  <= 1'b0;
            end
          end

        STROBE_FIRST:
          if (strobe_done) begin
            state      <= VREF;
            vref_start <= 1'b1;
          end

        // Trim each slicer at the trained Vref, then train Vref again on the trimmed slicers
        VREF:
          if (vref_done && full_training) begin
            state      <= TRIM;
            trim_start <= 1'b1;
          end else if (vref_done) begin
            state        <= VERIFY;
            verify_start <= 1'b1;
            last_slip    <= stored_slip;
          end

        TRIM:
          if (trim_done && full_training) begin
            state      <= VREF_SECOND;
            vref_start <= 1'b1;
          end else if (trim_done) begin
            state <= IDLE;
            busy  <= 1'b0;
          end

        VREF_SECOND:
          if (vref_done) begin
            state        <= STROBE_SECOND;
            strobe_start <= 1'b1;
          end

        // Load the stored codes and find the slip again
        STROBE_SECOND:
          if (strobe_done) begin
            state        <= VERIFY;
            verify_start <= 1'b1;
            last_slip    <= stored_slip;
          end

        VERIFY:
          if (check_done) begin
            verify_fail <= !check_pass;
            slip_moved  <= switching && check_pass && check_slip != last_slip;
            switching   <= 1'b0;
            state       <= IDLE;
            busy        <= 1'b0;
          end

        // Drive the pad, termination off while writing
        WRITE: begin
          write_count  <= write_count + 1'b1;
          write_tx_en  <= write_count < 4'(WRITE_WORDS);
          write_odt_en <= write_count >= 4'(WRITE_WORDS);
          if (write_count == 4'(WRITE_WORDS)) begin
            state <= IDLE;
            busy  <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
