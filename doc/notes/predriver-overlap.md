# Predriver: break before make and matched pad delays

The first predriver decoded a pull-up select and a pull-down select in separate gates and skewed the select buffers for break before make. Each pad edge then followed the on edge of its own array through a different set of stages. The overlap stayed at 37 ps at typical, the rising edge reached 134 ps at slow, and the pad's rising and falling delays differed by 100 ps to 140 ps, which is duty-cycle distortion of a fifth of the eye.

The predriver now builds one shared node, send, and takes the edges of both arrays from it. The skew for break before make sits in the group stages after send, so it is fixed by design and the same in both directions.

Two things were found while tuning it:

- Break before make is judged at 0.4 V from the off rail, so the midpoints of the two gates must be about 30 ps apart for zero overlap at typical. A gap at the rising pad edge hands the pad to the 45 ohm termination and slows the rising edge, so the rising side is set to a small overlap and the falling side, where a gap costs nothing, to a gap.
- The difference between the rise and fall delays moved by 15 ps to 20 ps from slow to fast when the rising path had more NMOS-driven stages than the falling path, because NMOS delay changes more across corners than PMOS delay. A wider input PMOS and a weaker send_b pull-down even out the NMOS and PMOS shares of the two paths.

## Overlap at the fast corner

At the fast corner the overlap at the rising pad edge is 24.4 ps against the 20 ps budget (`benches/predriver.sp` through `signoff sim`, schematic, code 18), while at slow it is 1.4 ps with the rising edge at 79.4 ps against 80 ps. The gap between the two gate edges grows from slow to fast by about 23 ps. Delaying the pull-up's on edge by the 5 ps needed at fast would open a gap at slow, hand the rising edge to the termination and push it past 80 ps, so the sizes are unchanged and the overlap stays open. A fix needs the two paths to track across corners. The pull-up path's three-high NAND stack against the pull-down path's two-high stack is the likely cause, but it has not been separated by simulation.
