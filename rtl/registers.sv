// Registers

module registers (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        busy,

  // bus
  input  logic        write,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,

  // commands
  output logic        channel_select,
  output logic        channel_switch,
  output logic        train,
  output logic        zq_only,
  output logic        strobe_only,
  output logic        read_check,
  output logic        write_burst,
  output logic        vref_only,
  output logic        trim_only,

  // results
  input  logic [15:0] status,
  output logic        refused,
  input  logic [5:0]  pu_code,
  input  logic [5:0]  pd_code,
  input  logic [9:0]  zq_cycles,
  input  logic        store_vref,
  input  logic [5:0]  new_vref,
  input  logic        store_strobe,
  input  logic [7:0]  new_dqs_t,
  input  logic [7:0]  new_dqs_c,
  input  logic        store_slip,
  input  logic [3:0]  new_slip,
  input  logic        check_done,
  input  logic        check_pass,
  input  logic [7:0]  check_errors,
  input  logic        store_trim,
  input  logic [5:0]  new_trim_t,
  input  logic [5:0]  new_trim_c,
  input  logic [2:0]  new_trim_flags,

  // selected channel
  output logic [5:0]  vref_code,
  output logic [7:0]  dqs_code_t,
  output logic [7:0]  dqs_code_c,
  output logic [3:0]  bit_slip,
  output logic [5:0]  trim_t,
  output logic [5:0]  trim_c
);

  localparam logic [3:0] CONTROL       = 4'h0;
  localparam logic [3:0] STATUS        = 4'h1;
  localparam logic [3:0] ZQ_CODES      = 4'h2;
  localparam logic [3:0] ZQ_CYCLES     = 4'h3;
  localparam logic [3:0] ERRORS        = 4'hC;
  localparam logic [3:0] FAILED_CHECKS = 4'hD;
  localparam logic [3:0] TRIM_0        = 4'hE;
  localparam logic [3:0] TRIM_1        = 4'hF;

  localparam int REFUSED_BIT = 12;

  localparam logic [5:0] VREF_RESET = 6'd32;
  localparam logic [7:0] DQS_RESET  = 8'd0;
  localparam logic [5:0] TRIM_RESET = 6'd32;

  logic [5:0]  vref   [2];
  logic [7:0]  dqs_t  [2];
  logic [7:0]  dqs_c  [2];
  logic [3:0]  slip   [2];
  logic [5:0]  offset_t [2];
  logic [5:0]  offset_c [2];
  logic        range_t [2];
  logic        range_c [2];
  logic        silent  [2];
  logic [7:0]  last_errors;
  logic [15:0] failed_checks;

  // Channel registers sit at 4 + 4 * channel
  logic       channel_write;
  logic       channel_index;
  logic [1:0] field;
  assign channel_write = write && (address[3:2] == 2'b01 || address[3:2] == 2'b10);
  assign channel_index = address[3];
  assign field         = address[1:0];

  // Hold the select and the active channel from a command's own write until the command ends
  // busy rises a clock after the command bits, so a pending command locks the registers too.
  logic locked, control_write, active_write, accepted;
  assign locked        = busy || channel_switch || train || zq_only || strobe_only || read_check
                         || write_burst || vref_only || trim_only;
  assign control_write = write && address == CONTROL;
  assign active_write  = channel_write && channel_index == channel_select;
  assign accepted      = !locked || !(control_write || active_write);

  assign vref_code  = vref[channel_select];
  assign dqs_code_t = dqs_t[channel_select];
  assign dqs_code_c = dqs_c[channel_select];
  assign bit_slip   = slip[channel_select];
  assign trim_t     = offset_t[channel_select];
  assign trim_c     = offset_c[channel_select];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      channel_select <= 1'b0;
      channel_switch <= 1'b0;
      train          <= 1'b0;
      zq_only        <= 1'b0;
      strobe_only    <= 1'b0;
      read_check     <= 1'b0;
      write_burst    <= 1'b0;
      vref_only      <= 1'b0;
      trim_only      <= 1'b0;
      for (int i = 0; i < 2; i++) begin
        vref[i]         <= VREF_RESET;
        dqs_t[i]        <= DQS_RESET;
        dqs_c[i]        <= DQS_RESET;
        slip[i]         <= '0;
        offset_t[i]     <= TRIM_RESET;
        offset_c[i]     <= TRIM_RESET;
        range_t[i]      <= 1'b0;
        range_c[i]      <= 1'b0;
        silent[i]       <= 1'b0;
      end
      last_errors   <= '0;
      failed_checks <= '0;
      refused       <= 1'b0;
    end else begin
      channel_switch <= 1'b0;
      train          <= 1'b0;
      zq_only        <= 1'b0;
      strobe_only    <= 1'b0;
      read_check     <= 1'b0;
      write_burst    <= 1'b0;
      vref_only      <= 1'b0;
      trim_only      <= 1'b0;

      // Flag a refused write until the user clears it
      if (!accepted)                                                refused <= 1'b1;
      else if (write && address == STATUS && write_data[REFUSED_BIT]) refused <= 1'b0;

      // Control writes, command bits clear themselves
      if (control_write && accepted) begin
        channel_select <= write_data[0];
        channel_switch <= write_data[0] != channel_select;
        train          <= write_data[1];
        zq_only        <= write_data[2];
        strobe_only    <= write_data[3];
        read_check     <= write_data[4];
        write_burst    <= write_data[5];
        vref_only      <= write_data[6];
        trim_only      <= write_data[7];
      end

      if (channel_write && accepted)
        case (field)
          2'd0: vref[channel_index]  <= write_data[5:0];
          2'd1: dqs_t[channel_index] <= write_data[7:0];
          2'd2: dqs_c[channel_index] <= write_data[7:0];
          2'd3: slip[channel_index]  <= write_data[3:0];
        endcase

      // Training results go to the selected channel
      if (store_vref) vref[channel_select] <= new_vref;
      if (store_strobe) begin
        dqs_t[channel_select] <= new_dqs_t;
        dqs_c[channel_select] <= new_dqs_c;
      end
      if (store_slip) slip[channel_select] <= new_slip;
      if (store_trim) begin
        offset_t[channel_select] <= new_trim_t;
        offset_c[channel_select] <= new_trim_c;
        range_t[channel_select]  <= new_trim_flags[0];
        range_c[channel_select]  <= new_trim_flags[1];
        silent[channel_select]   <= new_trim_flags[2];
      end

      if (check_done) begin
        last_errors <= check_errors;
        if (!check_pass && failed_checks != '1) failed_checks <= failed_checks + 1'b1;
      end
    end

  always_comb
    case (address)
      CONTROL:       read_data = {15'd0, channel_select};
      STATUS:        read_data = status;
      ZQ_CODES:      read_data = {2'd0, pd_code, 2'd0, pu_code};
      ZQ_CYCLES:     read_data = {6'd0, zq_cycles};
      ERRORS:        read_data = {8'd0, last_errors};
      FAILED_CHECKS: read_data = failed_checks;
      4'h4, 4'h8:    read_data = {10'd0, vref[channel_index]};
      4'h5, 4'h9:    read_data = {8'd0, dqs_t[channel_index]};
      4'h6, 4'hA:    read_data = {8'd0, dqs_c[channel_index]};
      4'h7, 4'hB:    read_data = {12'd0, slip[channel_index]};
      TRIM_0:        read_data = {silent[0], range_c[0], offset_c[0], 1'b0, range_t[0], offset_t[0]};
      TRIM_1:        read_data = {silent[1], range_c[1], offset_c[1], 1'b0, range_t[1], offset_t[1]};
      default:       read_data = '0;
    endcase

endmodule
