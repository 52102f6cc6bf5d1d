// Reset test

`timescale 1ps / 1ps

module reset_test;

  logic        clk = 1'b0;
  logic        clk200 = 1'b0;
  logic        reset_n = 1'b1;
  logic        clock_on = 1'b0;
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

  // Clocks start only once reset has been asserted
  always begin
    wait (clock_on);
    #2500 clk200 = 1'b1;
    clk = ~clk;
    #2500 clk200 = 1'b0;
  end

  dq_logic dut (.*);

  // Count outputs holding x or z, one count a bit
  function automatic int unknown_bits(input logic [17:0] value);
    int count = 0;
    for (int i = 0; i < 18; i++) if ($isunknown(value[i])) count++;
    return count;
  endfunction

  task automatic check_outputs(input string when, output int count);
    count = 0;
    count += unknown_bits({2'b0, reg_read_data});
    count += unknown_bits({17'b0, busy});
    count += unknown_bits({10'b0, tx_data});
    count += unknown_bits({16'b0, tx_en, odt_en});
    count += unknown_bits(pu_code);
    count += unknown_bits(pd_code);
    count += unknown_bits({12'b0, vref_code});
    count += unknown_bits({2'b0, dqs_code_t, dqs_code_c});
    count += unknown_bits({14'b0, rx_reset, zq_en, zq_select, read_command});
    count += unknown_bits({2'b0, strobe_t, strobe_c});
    count += unknown_bits({4'b0, rx_en, rx_select, trim_t, trim_c});
    $display("reset test: %0d unknown output bits %s", count, when);
  endtask

  // Assert reset with no clock, then check before the first edge, in reset and after its release
  initial begin
    int unclocked, during, after, registers;
    #1000 reset_n = 1'b0;
    #1000 check_outputs("in reset before the first clock edge", unclocked);
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    check_outputs("after three clocks in reset", during);
    reset_n = 1'b1;
    repeat (4) @(posedge clk);
    check_outputs("four clocks after release", after);
    registers = 0;
    for (int address = 0; address < 16; address++) begin
      @(negedge clk) reg_address = address[3:0];
      #1 registers += unknown_bits({2'b0, reg_read_data});
    end
    $display("reset test: %0d unknown register bits", registers);
    $display("unknown_outputs_after_reset = %0d", unclocked + during + after + registers);
    $finish;
  end

endmodule
