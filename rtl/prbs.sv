// PRBS7 word source

module prbs #(
  parameter logic [6:0] SEED = 7'h3F
) (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        restart,
  input  logic        advance,
  output logic [15:0] word
);

  logic [6:0] state;
  logic [6:0] next_state;

  // Step x^7 + x^6 + 1 sixteen times, first bit in word[15]
  function automatic logic [22:0] sixteen_steps(input logic [6:0] start);
    logic [6:0]  lfsr;
    logic [15:0] bits;
    lfsr = start;
    for (int i = 15; i >= 0; i--) begin
      bits[i] = lfsr[6];
      lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    end
    return {lfsr, bits};
  endfunction

  assign {next_state, word} = sixteen_steps(state);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)     state <= SEED;
    else if (restart) state <= SEED;
    else if (advance) state <= next_state;

endmodule
