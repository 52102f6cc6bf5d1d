# Strobe training: a one-code change moved the slow corner one UI later

At slow the joint strobe sweep finds five whole passing runs one UI apart, 28 and 29 codes wide. The
logic kept the widest run, the first of equal widths. With device bypass in the model's strobe run the
slow strobe table moved by at most 0.5 ps (Model: strobe deck cost), which made the first run 28 codes
instead of 29 and left the second one the widest. The logic then trained `dqs_code_t` / `dqs_code_c` to
76 / 75 with bit slip 15 instead of 23 / 23 with bit slip 0.

The lane at slow read all 128 bits right at the later codes, but its eye height at the strobe instants
fell from 209.9 mV to 198.2 mV, below the specification's 200 mV, and the model's height error rose from
7.9% to 14.2% (clean-clone run of commit 5400c48, schematic). The best-instant height hardly moved
(255.6 against 253.4 mV). The later window puts the sampling instant behind 53 more codes of the line,
where the slow corner's coarse steps are least regular (Strobe delay: register writes a period late at
slow), so the instants sit further from the model's table.

## Fix

A later run now replaces the one kept only if it is wider by more than an eighth, in `rtl/run_tracker.sv`
and in the model's and the plant's training (`model/plant.py` `kept_run`, used by `model/link.py`).
Windows one UI apart, which differ by a code or two, then keep the earliest, with the shorter delay. A
window that is clearly wider still wins. At typical and fast the first whole run was already kept, so
their codes do not change. The logic bench gained two cases, `strobe_windows_near_equal` (later runs 4%
wider, the earliest kept) and `strobe_windows_later_wider` (a third wider, the later one kept).
