# Model: strobe line does not settle at slow

At the slow corner the model bench stops in its strobe deck. Every transient of that deck, from code 0 up, ends with clk_t rising 1.38 ns after its previous rise, where a running line rises once a strobe period (1.25 ns). At code 0 the last two rises come 1.12 ns and 1.25 ns after the DQS edges that fired them, so the delay is still moving after four strobe edges from the supply ramp. At code 255 the line passed only one edge after the ramp. An earlier version of the deck, which accepted a run with one rise fewer than the strobe edges, measured a table that a direct run at code 255 contradicted by 2332 ps on clk_t, and a clk_c table 214 ps longer than clk_t at code 0 (the shared line's duty error at slow).

This agrees with the slow lane, where the line's low pulse collapses as the code grows and clk_t and clk_c are 709 to 999 ps apart. The bench now requires the last two clock rises of every run to lie one strobe period apart within 20 ps, and it fails when the separable table is more than 20 ps off the direct run at code 255, so the model never trains on delays that the line does not have.

Still open. The matched two-line strobe path is expected to remove the duty error. A run with more strobe edges at slow would show whether the line settles at low codes at all; it was not made.
