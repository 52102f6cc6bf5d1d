# Strobe delay: register writes a period late at slow

The register is written by the selected rising edge after it leaves the fine stage, and a one-code step is clean only if the changed select level switches while the old and the new tap agree. For a step up, that is after the new tap has risen and before the old tap falls, counted at the level that changes.

## What was seen

At slow the every-code sweep is not monotonic. At coarse boundaries whose Gray step changes the first or second select level (codes 8, 16, 24, 40, 48 and so on), the boundary step reads 1 to 4 ps or slightly negative and the next step 18 to 25 ps, against fine steps of about 12 ps. Boundaries at the third level and above (code 32) are clean. The step testbench at slow counted one lost pulse and no runts.

## Cause

A probe run at slow (strobe_receiver and strobe_delay, code stepped from 7 to 8 on a running strobe, edges at half supply) gave these times after tap 0 rises:

| Point | Time (ps) |
|---|---|
| select output (selected) | 590 |
| fine stage output (fine2) | 820 |
| slave enable (s) | 981 |
| first-level select lines (g0, g0b) | 1249, 1346 |

The first-level select therefore switches one strobe period after the edge that wrote it, just as the next rising edge leaves tap 0 and before it reaches tap 1. The first output edge at the new code passes a select that is still moving, so it comes early. The tree levels also sit about 500 ps apart at slow, more than the 435 ps window that a single write instant has to fall in for every level.

## Status

Closed by a change of register rather than of timing. The logic loads codes only under rx_reset, so the flip-flops written by the line's own edge were replaced by latches that are open under reset, and the testbenches now read each code after it has settled (Strobe delay line, Code register). On the settled sweep at slow the boundary steps read 2.8 to 8.6 ps, the fine steps 10.2 to 14.7 ps, and the line is monotonic. The flip-flop register's figures above are kept for the record.
