# Channel measurement pitfalls

The time of the pulse response's peak moved by 37 ps between two section counts of the short channel, because its response is nearly flat over the 625 ps pulse. The main cursor is therefore timed at the midpoint of the two half-peak crossings, which moved by less than 10 ps.

ngspice returns exit status 0 after ignoring a malformed netlist line or failing a `wrdata`. The channel scripts therefore treat any error or warning line in the log as a failed run.
