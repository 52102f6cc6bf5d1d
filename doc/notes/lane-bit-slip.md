# Lane: words still aligned by the testbench

The lane runs with the codes that the logic trained on the model, but it does not use the logic's bit slip. The testbench still finds the word rotation itself by comparing the received words with those sent, and its output says so on a `note:` line. This is open.

The logic's slip only holds if the lane follows the logic's read burst and the plant rotates the bits as the transistor deserializer does. Neither is true today:

- The logic releases `rx_reset` while the far end holds DQS static, with ones on DQ through 8 toggling strobe cycles before the first PRBS bit (seed 0x3F). The lane sends two words of 0101 before a PRBS7 from seed 0x7F and releases `rx_reset` one word into that preamble, on a running strobe.
- The writer's strobe serializers in `dq_serializers` take fixed 1010 words from the rails, so the lane's DQS toggles from the first clock. Holding it static needs strobe word ports on `dq_serializers` and `lane`.
- The plant starts the divide-by-4 two clk_t edges after the release and builds each byte from four strobe cycles from there. The transistor deserializer retimes `rx_reset` through two flip-flops on clk_c and captures at the clk_t edge of its Johnson counter's state 10. The two have not been compared edge by edge.

To close it, the lane needs the burst of the logic's read protocol (static DQS at the release, the 0x3F PRBS after 16 ones), a check that the slip the plant gives for that release matches the rotation the transistor lane shows, and then a comparison at the logic's slip with no search.
