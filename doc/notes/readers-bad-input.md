# Readers that passed bad input

Probes of every reader with garbled, missing and non-finite input found several that returned a
figure instead of failing. The route count skipped a violation line it could not parse and returned
an earlier iteration's count. The channel and the device characterisation each had their own ngspice
runner and wave reader, and both runners passed a deck with an unknown command or a failed `wrdata`,
because ngspice exits 0 after either. The finger merge wrote infinite, NaN and 1E+32 sizes, let a
repeated parameter win and dropped `m`, so two fingers of `m=2` came out at half their width. The
strobe step reader passed 1E+32, which then counted as runt and extra pulses. The stage impedance
script passed an infinite window, the training codes reader passed a NaN or 'N/A' cycle count, the
eye height at given instants dropped a NaN instant with only a numpy warning, and the energy of a
NaN window was NaN.

## Fix

One ngspice runner (`model/spice.py`) and one wave reader (`read_wrdata` in `model/measure.py`) now
serve the whole project, and every reader fails with the file and line of the value it rejects. The
wave reader takes both layouts that the decks write: a header of vector names with one scale, and
scale and value pairs without a header (the strobe step deck). It rejects an unreadable value, NaN,
inf, 1E+32, a repeated vector name, a missing named vector and a scale that goes back.

The other readers were changed as follows.

| Reader | Now rejects |
|---|---|
| route count (`flow/flow.py`) | a violation line that does not parse, an iteration without its count, a last route that does not complete |
| channel runs (`model/channel.py`) | whatever the project's runner rejects, and any warning or error line in the log |
| characterisation runs (`char/sweep.py`) | the same, plus singular matrices and failed steps, as before |
| finger merge (`layout/merge_fingers.py`) | a size that is not finite and positive, a repeated or unknown parameter, an `m` that is no whole count; `m` now counts as that many fingers |
| strobe step wave (`benches/strobe_steps.py`) | everything the wave reader rejects, and a time step that does not advance |
| impedance window (`layout/stage_impedance.py`) | a bound that is not a finite, positive number |
| training codes (`model/lane_training.py`) | a cycle count that is no whole number and a flag that is neither true, false nor a count |
| eye height at instants, energy (`model/measure.py`) | a NaN, infinite or 1E+32 instant, launch, delay, window or supply |

The characterisation runs use the project's runner with an empty `.spiceinit`, because the committed
tables were made without `ngbehavior=hsa`. Its tables, regenerated in a scratch copy with
`char/gmid.py`, `char/inverter.py` and `char/switch.py` at all three corners, were unchanged, all 18.
The channel's `report` printed the same figures before and after the change, and its AC, pulse and
crosstalk waveforms were bit-identical, although the channel decks now run with the project's init.
The merged output stage from `make layout` matched the earlier merge byte for byte (325 fingers into
66 devices), and `make stage-impedance` still read 44.991 ohm inside 41.85 to 48.15 ohm.

The route count was run on the route log of a `python3 flow/flow.py` run (five iterations, 0
violations after 43). With its last count removed, the earlier parser returned 43, and the present
one fails. The detailed-route part of that log is kept in `tests/fixtures/`.
