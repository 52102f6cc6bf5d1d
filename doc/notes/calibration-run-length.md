# Calibration run length

The calibration stand-in first stepped every code of each phase, 36 steps of 10 ns, in one transient,
and judged the landing afterwards. The codes after the landing are never judged, yet they were half
of the simulated time.

Each phase now stops one step after the lower comparator first trips (ngspice `stop when`, then
`resume` to the end of the next step), and the decisions are read from the waveform only at the
steps that the run reached. A phase that never trips still runs to its last code and is flagged as
pinned.
