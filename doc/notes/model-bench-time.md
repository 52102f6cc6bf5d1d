# Model bench: time-out with two strobe lines

With the two matched strobe lines the model bench ran past its 20-minute time-out at typical. The strobe deck now holds two receivers and two delay lines and runs 17 transients (taps, seven bisection steps of the sampling instant, the sample, seven fine settings and the check code). It took 949 CPU s in the lane's run at typical, against about 8 CPU s to 29 CPU s for each of the other block decks.

The bench's time-out in `signoff/cedova.toml` is now 40 minutes. KLU was tried on the tap transient alone and gave 53 s of analysis against about 56 s with the default solver, because device evaluation dominates (39 s of matrix load), so it was not taken.

The cost is still open. The lane bench runs the same decks before its transient, so the strobe deck adds about 16 CPU minutes to every lane corner. Holding the delay lines in reset lets the register follow its code from the start, so fewer strobe edges may be enough for a steady line, which would shorten all 17 transients. This has not been tried.

## Status

The two-line deck has been replaced by one run with the registers held open and the codes stepped between strobe edges, and a small deck for the sampling instant (Model: strobe deck cost). Together they take 82 to 110 CPU s a corner in `signoff sim`.
