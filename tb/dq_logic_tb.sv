// DQ logic testbench top

`timescale 1ps / 1ps

module dq_logic_tb;

  logic        clk = 1'b0;
  logic        clk200 = 1'b0;
  logic        reset_n = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = '0;
  logic [15:0] reg_write_data = '0;
  logic [15:0] reg_read_data;
  logic        busy;
  logic [7:0]  tx_data;
  logic        tx_en, odt_en;
  logic [7:0]  strobe_t, strobe_c;
  logic        rx_en, rx_select;
  logic [5:0]  trim_t, trim_c;
  logic [7:0]  ctrl_strobe_t = 8'h00;
  logic [7:0]  ctrl_strobe_c = 8'h00;
  logic        ctrl_rx_en = 1'b0;
  logic [17:0] pu_code, pd_code;
  logic [5:0]  vref_code;
  logic [7:0]  dqs_code_t, dqs_code_c;
  logic        rx_reset, zq_en, zq_select;
  logic        zq_high = 1'b0;
  logic        zq_low = 1'b0;
  logic [7:0]  rx_data = 8'hFF;
  logic        rx_clk = 1'b0;
  logic        read_command;

  // Word clock and 200 MHz clock from one source, rising together
  always begin
    #2500 clk200 = 1'b1;
    clk = ~clk;
    #2500 clk200 = 1'b0;
  end

  dq_logic dut (.*);

endmodule
