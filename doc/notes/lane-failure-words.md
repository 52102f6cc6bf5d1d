# ngspice failure words

The lane runner first treated any line with "singular matrix" as a failed run. ngspice prints
"Warning: singular matrix" while it steps gmin for an operating point, and then goes on to a good
solution, so a sound behavioural lane was reported as failed.

The runner now fails a run on lines that begin with "error" or "fatal", on "timestep too small", a
missing vector, a missing model, or an aborted or interrupted simulation, and on a non-zero exit. A
missing output file fails when it is read.
