# Bench vectors across analyses

The first impedance bench kept its running results in vectors and lost them after the first `op`, because every analysis makes a new current plot and a `let` vector lives in the plot where it was made. The loop counter went the same way. The benches now loop with `foreach` and keep values that must outlive an analysis in `set` variables.

In the pad bench a test between two capacitances always took the same branch, because vectors made in an AC plot from `frequency` are complex and the comparison used them as they were. The capacitance is now computed with `real(frequency)`.

A `meas ... integ` whose window lies outside the run returns zero instead of failing. The gate load bench therefore asks for equal and opposite charges on the two edges before it prints a gate capacitance.
