# Gate capacitance from the operating point

The operating-point value `cgg` of the SKY130 MOSFETs leaves out the overlap capacitances. At W = 5 um and L = 0.15 um with the gate on, `cgg` is 5.1 fF while an AC run at 1 MHz gives 7.6 fF, and the difference is exactly `cgso` plus `cgdo`. The characterisation scripts therefore add `cgso`, `cgdo` and `cgbo` to `cgg` for ft and for the switch gate capacitance.
