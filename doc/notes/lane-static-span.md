# Lane: no static span for the reset release at slow

The first slow lane with the read burst stopped before its transient with "a clk_c delay of 2860 ps leaves no static span for the release in 4 static strobe bits". With the strobe table that measures every coarse tap, the logic's joint sweep at slow centred on the window at dqs codes 129 and 130, one UI later than the window at 76 that the earlier table gave, and the line's delay grew to about 2.9 ns.

The release must fall where both DQS at the reader's pad and the reader's clk_c are static, from the last flush edge on clk_c (the last flush crossing plus the line's delay) to the burst's first DQS crossing. Four static strobe bits gave 3.1 ns, which is shorter than the delay plus the two 150 ps margins.

The burst now holds DQS static for six bits (4.4 ns). That leaves at least 1 ns of span at the longest delay of the line (about 3.3 ns at slow, code 255), and the lane deck grows by 1.25 ns. With it the slow lane made 0 errors in 128 bits (`signoff sim signoff/cedova.toml lane --corner slow` on commit 82b18d7, schematic).
