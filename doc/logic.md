# Slice logic

The slice logic in `rtl/` calibrates the leg arrays, trains Vref and the two strobe delays, trims the offset of each slicer, aligns receive words and moves words between the controller and the slice. It is synthesisable SystemVerilog, one module a file, with `dq_logic` as its top. It runs on a 100 MHz word clock (`clk`) and a 200 MHz clock (`clk200`) whose rising edges coincide with those of `clk`. The only logic in the strobe domain is the write side of the receive FIFO, clocked by `rx_clk`.

| Module | Function |
|---|---|
| zq_sequencer | comparator synchronisers, pull-up and pull-down calibration phases, time-outs and flags |
| word_alignment | one read burst: reset and preamble, bit slip, fixed-seed PRBS7 compare |
| strobe_training | joint sweep of both strobe codes, then a trim of each line |
| vref_training | Vref sweep at the trained strobe |
| offset_trim | offset trim of both slicers by loopback, one code a count of 64 decisions |
| run_tracker | kept passing run of a sweep and its centre, shared by both trainings |
| prbs | PRBS7 (x^7 + x^6 + 1), 16 bits a word from the seed 0x3F |
| rx_fifo | 4-entry gray-pointer FIFO from `rx_clk` to `clk200` |
| gearbox | 16:8 transmit stage, 8:16 receive stage with the bit slip |
| registers | register file and its bus |
| dq_logic | top, sequence of the phases, calibration watchdog and the pins of the slice |

The logic contains no self-synchronising PRBS checker. A checker that loads its state from the data passes at every UI and at every rotation, which hides both faults that the alignment must find.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk, clk200, reset_n | in | word clock, 200 MHz clock, asynchronous reset (low) |
| reg_write, reg_address[3:0], reg_write_data[15:0] | in | register bus, written on the rising edge of `clk` |
| reg_read_data[15:0] | out | register at `reg_address`, combinational |
| busy | out | a command is running |
| tx_data[7:0], tx_en, odt_en | out | serializer byte at 200 MHz, driver on, termination on |
| strobe_t[7:0], strobe_c[7:0] | out | strobe words of the two strobe serializers at 200 MHz, `ctrl_strobe_t` and `ctrl_strobe_c` outside the trim, 0xAA and 0x55 during it |
| rx_en | out | strobe receivers on, `ctrl_rx_en` outside the trim, high during it |
| rx_select | out | both slicer inputs on Vref, high only during the trim |
| trim_t[5:0], trim_c[5:0] | out | offset trim of clk_t's and clk_c's slicer, offset binary, 32 in the middle |
| ctrl_strobe_t[7:0], ctrl_strobe_c[7:0], ctrl_rx_en | in | the controller's strobe words and receiver enable, passed to the pins without a register |
| pu_code[17:0], pd_code[17:0] | out | 17 thermometer legs (bit 0 first) and the half leg (bit 17) |
| vref_code[5:0], dqs_code_t[7:0], dqs_code_c[7:0] | out | Vref tap and strobe delays of the selected channel |
| rx_reset | out | holds the divide-by-4 and the FIFO write side |
| zq_en, zq_select | out | reference ladder on, comparator input (0 for the ZQ node, 1 for the pull-down node) |
| zq_high, zq_low | in | node at or above the upper and the lower threshold, asynchronous |
| rx_data[7:0], rx_clk | in | deserialised byte and its strobe-domain clock |
| read_command | out | one-clock request to the far end for a read burst |

## Registers

Command bits in CONTROL clear themselves. A write that changes bit 0 switches the channel. Channel registers sit at 4 + 4 x channel. The trim registers at 0xE and 0xF are read-only, and a write to them is ignored.

| Address | Name | Access | Contents | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | bit 0 channel select; commands: bit 1 full training, bit 2 calibration only, bit 3 strobe training only, bit 4 read check, bit 5 write burst, bit 6 Vref training only, bit 7 offset trim only | 0 |
| 0x1 | STATUS | r, bit 12 write 1 to clear | flags, below | 0 |
| 0x2 | ZQ_CODES | r | pull-up code [5:0], pull-down code [13:8] | 0, 35 |
| 0x3 | ZQ_CYCLES | r | word clocks of the last calibration | 0 |
| 0x4, 0x8 | VREF | rw | vref_code of channel 0, 1 | 32 |
| 0x5, 0x9 | DQS_T | rw | dqs_code_t of channel 0, 1 | 0 |
| 0x6, 0xA | DQS_C | rw | dqs_code_c of channel 0, 1 | 0 |
| 0x7, 0xB | SLIP | rw | bit slip of channel 0, 1 | 0 |
| 0xC | ERRORS | r | bit errors of the last read burst | 0 |
| 0xD | FAILED_CHECKS | r | read bursts that failed, saturating | 0 |
| 0xE, 0xF | TRIM | r | trim of channel 0, 1: trim_t [5:0], range_t [6], trim_c [13:8], range_c [14], silent [15] | 32, 32, flags 0 |

| STATUS bit | Flag | Set when |
|---|---|---|
| 0 | busy | a command is running |
| 1, 2 | pu_fail, pd_fail | the phase pinned at its end code below the band, started above the band, or timed out |
| 3, 4 | pu_crossed, pd_crossed | the landing code is also at or above the upper threshold |
| 5 | strobe_fail | the joint sweep found no whole passing run, or the centre failed its check |
| 6, 7 | trim_fail_t, trim_fail_c | the trim of that line found no passing code |
| 8 | vref_fail | no Vref code passed |
| 9 | verify_fail | the read burst that ended the last command failed |
| 10 | slip_moved | a channel switch found a slip other than the stored one |
| 11 | zq_watchdog | the watchdog ended the last calibration, cleared when the next one starts |
| 12 | refused | a CONTROL write or a write to the selected channel's registers was refused while a command ran, held until 1 is written to bit 12 of STATUS |
| 13 | offset_fail | the last offset trim ran out of range on a slicer or received no decisions, cleared when the next trim starts |

## Commands while busy

A command runs on the channel that CONTROL selects when the command is written. From the clock edge that takes the command write until `busy` falls, CONTROL and the selected channel's VREF, DQS_T, DQS_C and SLIP registers hold. `busy` rises one clock after the write, so the hold starts with the command bits themselves. Any write to those registers in that time is refused, leaves the registers and the pins as they were, and sets `refused`. Training results are stored under the channel that was selected when the command was written. The other channel's registers stay writable, and STATUS can be read and cleared at any time.

Commands therefore do not queue. Write a command only after `busy` has fallen, and read `refused` to find out whether a write was lost.

## Calibration

Calibration starts the pull-up at code 0 and the pull-down at 35. The comparators are unclocked, so `zq_high` and `zq_low` each pass a two-flop synchroniser before any other flip-flop uses them. Each phase steps its code by one half leg every 6 word clocks. The code reaches the pins one clock after the step, and the next step edge reads the synchronised outputs, so the first synchroniser flip-flop samples the comparators 30 ns after the pins move. The comparators decide 1 mV in 14.8 to 19.3 ns at the corners. A phase ends at the first code whose node reaches or crosses the lower threshold. A phase that pins at its end code with its node still below the band applies that code and raises its fail flag, and so does a phase whose node is above the band at its start code (an open ZQ pin). The time-out ends a phase 288 word clocks (48 steps) after its start. With 36 codes it fires only if a step is stretched, because a whole phase takes at most 216 word clocks. Both phases together take 210 to 228 word clocks at the corners' codes.

A watchdog in the top level ends a calibration that has not reported done 640 word clocks after it started, later than both phases' time-outs together (576). It stops the sequencer, applies the sweeps' end codes (pull-up 35, pull-down 0), sets `zq_watchdog`, and the command continues as after a normal calibration. The phase register's unused value returns it to idle without a result, which the watchdog then ends.

## Read bursts

Every training step, read check and channel switch is one read burst, run by `word_alignment`. The far end must answer `read_command` as follows (times from the rising edge of `clk` that asserts `read_command`):

| Time | DQS | DQ |
|---|---|---|
| 25 ns to 65 ns | driven static | ones |
| 65 ns, 8 strobe cycles | toggling | ones |
| next 64 strobe cycles | toggling | 128 bits of PRBS7 from the seed, first bit 0 |
| next 24 strobe cycles | toggling | ones |

The logic loads new strobe codes under `rx_reset`, waits until `vref_code` has been steady for 10 word clocks, asserts `read_command`, and releases `rx_reset` 50 ns later, while DQS is static. The divider therefore starts with the toggling, and its phase does not depend on where the release falls against a running strobe. `rx_reset` is asserted again 12 word clocks after its release, one word clock before the far end stops DQS and after the last compared byte's `rx_clk`. The FIFO read side and the 8:16 stage keep running until the check ends.

The first raw word that is not all ones holds the first PRBS bit, and its count of leading ones is the bit slip. The next 7 aligned words (112 bits) are compared with the fixed-seed PRBS7. The compare takes two clocks a word: the aligned word's mismatch bits against the reference are registered, and their count is added to the burst's sum on the next clock, so a burst is judged one clock after its last word's count has been added. A burst passes with zero bit errors, all 7 words received within 40 word clocks of the release, and no FIFO overrun. In a trim the slip and the word of the first PRBS bit are held from the check at the joint centre, and only the bits of the trimmed line are compared.

## Write bursts

A write burst asserts `tx_en` and turns `odt_en` off for 11 words. It sends 2 words of ones, 8 words (128 bits) of PRBS7 from the seed 0x3F, and 1 word of ones, high byte first on `tx_data`. The data pattern is the one that a read burst must carry, ones before the first PRBS bit.

## Training

A full training runs calibration, strobe training with `vref_code` at 32, Vref training at the trained strobe codes, the offset trim at the trained Vref, Vref training again on the trimmed slicers, strobe training again, then a read check that stores the bit slip. Results go to the registers of the selected channel, the trim codes among them.

Strobe training sweeps `dqs_code_t = dqs_code_c` from 0 to 255 on whole words. It centres the widest passing run whose first and last codes both lie inside the sweep. A later run replaces the one kept only if it is wider by more than an eighth, so of windows one UI apart, which differ by a code or two, the earliest is kept, with the shorter delay and the smaller errors of the line. At slow, where the five whole runs are 28 and 29 codes wide, this keeps the training from moving one UI later on a one-code change of the strobe table. It then trims `dqs_code_t` alone over 32 codes each side of that centre with `dqs_code_c` held, and `dqs_code_c` alone with `dqs_code_t` at its new code, each to the centre of its widest passing run. A sweep with no whole run raises `strobe_fail` and keeps the previous codes.

Vref training waits 10 word clocks after each of the 64 codes, then runs a burst, and centres the widest passing run by the same rule. With no passing code it raises `vref_fail` and keeps the previous code.

A channel switch loads the new channel's codes under `rx_reset` and repeats the slip search in a read burst, so a stored slip that has moved is replaced. The new channel's trim codes reach `trim_t` and `trim_c` one clock after the switch is written, while `rx_reset` is high. Termination stays on through the switch.

## Offset trim

Vref training removes only the mean offset of the two slicers, so each slicer has its own trim, set by `offset_trim` on each channel at that channel's trained Vref. The trim needs no far end. It runs as part of a full training, or alone from bit 7 of CONTROL at the stored Vref of the selected channel, without a read burst.

For as long as the trim runs, the logic owns the pins below and sends the slice's own strobe into its receive path, as in a write burst with DQ held high.

| Pin | During the trim | Otherwise |
|---|---|---|
| rx_select | high, both slicer inputs on Vref | low |
| tx_en, odt_en | high, low, as in a write | the write burst's or idle levels |
| tx_data | all ones | write bursts only |
| strobe_t, strobe_c | 0xAA, 0x55 | `ctrl_strobe_t`, `ctrl_strobe_c` |
| rx_en | high | `ctrl_rx_en` |
| rx_reset | released for each count, high in between | the read bursts' |

Termination is held off as in a write, because the driver's pull-up already holds DQ at VDDQ and the predriver ignores `odt_en` while `tx_en` is high. The far end must stay idle.

The trim waits 10 word clocks, and until Vref has been steady for 10, so that the loopback strobe and Vref have settled. Each code then takes at most 16 word clocks. The codes are applied under `rx_reset`, which is released two clocks later together with the FIFO. The logic counts the ones among the decisions of 8 raw words, 64 from each slicer, and raises `rx_reset` again on the clock that brings the eighth word. Of each raw word, the odd-numbered bits (0xAAAA) are clk_t's decisions and the even-numbered bits (0x5555) clk_c's, whatever the divider's phase, because every byte that the deserializer captures starts with a decision of clk_t's slicer, and its first bit arrives on `rx_data[7]`. The loopback counts take about 14 word clocks a code.

Both slicers start at code 32 and step together, each toward balance: up while more than half of its decisions are ones, since a higher code raises the slicer's threshold, and down while fewer are. A slicer lands once its share of ones reaches or crosses one half, on whichever of its last two codes counted nearer to half, the later code on a tie. With exactly half at code 32 it stays there. The other slicer keeps stepping, and its landed code stays on its pin. A slicer that reaches code 63 or 0 without crossing keeps that end code and raises its range flag. A search takes at most 33 codes.

If a count has not received its 8 words 16 word clocks after its codes were applied (no strobe, no clock, no decisions), the trim gives up at once, both slicers keep code 32, and `silent` is raised. The loopback stays on for 2 more word clocks after the last count, so that the divider's retimed reset takes hold while the strobe still runs. The codes and flags are then stored under the selected channel in its TRIM register, and `offset_fail` is raised if any flag was. Trim codes are stored even when a flag is raised. A reset during the trim ends the loopback at once and returns every trim register to 32.

## Running the bench

`python3 tb/logic_bench.py` runs the Icarus reset test and every cocotb case in `tb/test_logic.py`, and ends with the figures `failures`, `cases` and `unknown_outputs`. Give a case name as its argument to run that case alone, and `--corners DIR` to read the corner files from another folder. The cases close the loops around `model/plant.py` at the corner parameter files in `tb/corners/`. Each file is the `plant.json` that the model bench writes at its corner, measured on the schematic block decks, with a note that names the command. `make corners` rewrites all three (`model/corner_files.py`). It runs the model bench at typical, slow and fast at once, 6 to 7.5 CPU minutes a corner, and fails without writing any file if a run fails or leaves a missing or garbled `plant.json`. Run it after a change to a block that the model measures, and commit the three files with the change. The cases that replace the strobe tables place them on each file's own window and data skew, so they keep their number of whole runs when the files change.

Each corner file must carry a `slicer_trim` section, which gives for each channel (`long`, `short`) and each slicer (`t`, `c`) the input-referred threshold at code 32 (`offset_v`) and the volts a code below and above 32 (`step_low_v`, `step_high_v`). The plant refuses a file without it, or with a step that is not a positive finite number, and names the file.

`python3 tb/train.py PARAMS.json CODES.json` runs a full training on one corner parameter file and writes the codes file, the trim codes `trim_t` and `trim_c` of the trained channel among them. It prints its progress and its run time. It refuses a codes file with a missing code or one that is not an integer in its range (NaN among them), exits non-zero with a message that names the file and the code, and removes the file. With `short` as a third argument it trains channel 0 on the long channel's plant, switches to channel 1, trains it on the plant of the file's short-channel section, and ends with a read check that loads channel 1's codes under `rx_reset`. The codes file then holds channel 1's registers, the codes on the pins after that burst, and the flag `pins_differ` if the two disagree. The lane's `lane_short` bench runs over the short channel on these codes.

## Results

Run: `python3 tb/logic_bench.py --corners DIR` on the RTL and bench of commit 63805ca, 42 cases, with the behavioural plant. DIR held copies of the three corner files in `tb/corners/` (model on the schematic block decks, `make corners`) to which a `slicer_trim` section was added by hand, with offsets of -9.4 to +12.3 mV and steps of 0.66 to 0.92 mV a code, because the committed files carry none yet. All cases pass, no rule is broken, no output is unknown after reset, and the run takes 60.5 CPU seconds. On the committed corner files the same bench (commit bb4aafe) fails all 42 cases at their first step, each with the plant's message that the file it names has no `slicer_trim` section, while the reset test still counts no unknown output.

The reset test starts with `reset_n` high and no clock running, asserts `reset_n`, and counts unknown output bits before the first clock edge, after three clocks in reset, four clocks after the release, and on every register. A flip-flop with a synchronous or missing reset leaves its outputs unknown before the first edge (the pull-up code register made synchronous gave 36 unknown bits).

| Case | Checks |
|---|---|
| calibration_typical, _slow, _fast | codes 18/18, 27/29, 10/9, both landings on the lower threshold from below |
| calibration_comparator_28ns | landings unchanged at slow with comparators deciding in 28 ns |
| calibration_decision_phases | comparators deciding 2 to 35 ns after the pins move, around each synchroniser sampling edge: on the landing codes below 30 ns, at most one code late from 30 ns, never a flag or a hang |
| calibration_unknown_for_a_clock | each comparator change held unknown for one word clock, at each corner's decision time and at 12 to 29 ns: the same outcome, and nothing unknown reaches a register |
| calibration_watchdog | the phase register set to idle at the pull-up landing, and to its unused value: the watchdog ends the calibration after 638 word clocks with codes 35 and 0 and `zq_watchdog`, and the next calibration lands |
| calibration_no_resistor | pull-up applies code 0 and flags |
| calibration_resistor_far_low | 18 ohm on ZQ, pull-up pins at 35 and flags |
| calibration_spread_high_slow | +35% at slow pins the pull-up at 35, applied with its flag |
| calibration_spread_low_fast | -35% at fast puts the pull-up above the band at code 0 and pins the pull-down at 0, both applied with their flags |
| strobe_windows_0 to _3 | zero to three whole runs, the flag and kept codes for zero |
| strobe_windows_near_equal | whole runs 4% wider after code 128, the earliest run kept |
| strobe_windows_later_wider | whole runs a third wider after code 128, the later run kept |
| strobe_reset_codes_outside | code 0 outside the window |
| strobe_lines_one_ui_apart | lines preloaded one UI apart, tables 40 ps apart, end on consecutive bits |
| rotations | each of the 16 rotations aligns, the slip follows the rotation |
| strobe_clock_unrelated | 12 bursts on a strobe 150 ppm off, phase moved by 733 ps a burst |
| read_write_read | read, write (PRBS7 checked on `tx_data`), read |
| channel_switch | two channels trained, switched back and forth with their own codes and slips |
| code_change_under_reset | strobe codes reach the pins only under `rx_reset` |
| vref_wait, vref_no_pass | at least 100 ns from each Vref code to its burst, centring, no-pass flag |
| training_typical, _slow, _fast | full training with the trim, about 24,000 to 25,000 word clocks and 867 to 903 bursts each, trim codes on the plant's landing codes |
| writes_refused_during_training | a switch to channel 1 on entering each of the seven training phases and a Vref write in both strobe phases and the trim: each refused and flagged, the pins equal to an undisturbed training on every word clock, results under channel 0, channel 1 untouched |
| back_to_back_writes | a read check, then a channel switch or a strobe training on the next clock: the second write refused and flagged, one burst on channel 0's codes |
| single_error_bursts | one inverted PRBS bit in the first and in the last compared word, and both: 1, 1 and 2 errors counted, each burst failed |
| trim_typical, _slow, _fast | offset trim on each channel (long, short section of the file): each slicer on the plant's landing code, the codes counted in the plant's order, at most 16 word clocks a code, the codes on the pins |
| trim_strobe_phases | the loopback strobe at eight phases across one strobe period: the same landing codes, the longest code 14 word clocks at every phase |
| trim_without_strobe | no loopback strobe after a good trim: both slicers back at 32, `silent` and `offset_fail`, one code counted |
| trim_offset_beyond_range | offsets of +40 and -40 mV: codes 0 and 63, both range flags and `offset_fail` |
| trim_reset | reset while the sixth code is counted: loopback off, `rx_en` and the strobe words back with the controller, trim pins and registers at 32, then a trim that lands |
| trim_channel_switch | each channel trimmed on its own offsets, then switched four times: each channel's trim codes on the pins, both TRIM registers reading their own codes |
| trim_writes_refused | a switch and a Vref write refused and flagged, a write to TRIM ignored, pins equal to an undisturbed trim on every word clock |
| controller_pins_pass_through | `rx_en` and the strobe words follow the controller at once, the trim takes them and `tx_en`, and gives them back |

Every case also fails on a broken rule, which the plant watches: a strobe or trim code change outside `rx_reset`, termination off while not writing, a read command during a burst or while the slice drives its pads, or a calibration code that is not a thermometer (on every clock), `rx_reset` released outside the far end's drive, asserted after the drive has ended, or low when the drive ends (on every edge of `rx_reset` and at the end of each drive), and `rx_reset` released within 5 ns of a trim code change. In the loopback the plant also requires on every clock `tx_en` and `rx_en` high, the strobe words 0xAA and 0x55 and `tx_data` all ones, outside it `rx_en` and the strobe words equal to the controller's, and at each release a strobe that has reached the receivers (8 ns after the loopback starts) and Vref steady for 100 ns. The loopback must end with `rx_reset` high for at least 5 ns, and DQ must stay high throughout.

### Trained codes

<!-- trained codes: generated by tb/trained_table.py, do not edit by hand -->

This table is generated by `python3 tb/trained_table.py`, which runs `tb/train.py` on each corner file in `tb/corners/` over both channels and rewrites the table. The codes come from the logic on the behavioural plant at the parameters in those files.

| Corner file | Channel | pu / pd | vref_code | dqs_code_t / dqs_code_c | bit_slip | trim_t / trim_c | zq_cycles | Flags raised |
|---|---|---|---|---|---|---|---|---|
| typical | long | 18 / 18 | 35 | 72 / 71 | 0 | 31 / 31 | 222 | none |
| typical | short | 18 / 18 | 33 | 68 / 67 | 0 | 31 / 31 | 222 | none |
| slow | long | 27 / 29 | 35 | 24 / 23 | 0 | 31 / 31 | 210 | none |
| slow | short | 27 / 29 | 33 | 76 / 75 | 15 | 31 / 31 | 210 | none |
| fast | long | 10 / 9 | 35 | 37 / 36 | 1 | 31 / 31 | 228 | none |
| fast | short | 10 / 9 | 33 | 120 / 120 | 0 | 31 / 31 | 228 | none |

<!-- end of trained codes -->

## Physical flow

`make flow` (`python3 flow/flow.py`) runs the RTL in `rtl/` through the stock OpenROAD flow scripts in `$FLOW_HOME` on the sky130hd platform. The design's settings are in `flow/config.mk` and its constraints in `flow/dq_logic.sdc`. Every result, log and report goes to `build/flow/`, which each run empties first, and nothing under `$FLOW_HOME` is written. The flow synthesises with Yosys through its built-in slang front end, places at 40% core utilisation, builds the three clock trees, repairs setup and hold, routes, fills, extracts the parasitics with OpenRCX and streams the GDS through KLayout. It uses two cores (`NUM_CORES=2`).

The script then times the routed design (`6_final.odb` with `6_final.spef`) in one OpenROAD session for each Liberty corner, with that corner's library alone. Each session reads the SDC again with the tree built, so every clock is propagated, and prints the worst setup and hold slack, the derate it applied and the nets with antenna violations. The worst paths of each group go to `build/flow/paths_slow.rpt` and `paths_fast.rpt`. The script ends with the figures below and fails without them on a failed step, a missing report or a line it can't read.

| Figure | Meaning |
|---|---|
| setup_slack_slow_ns, hold_slack_slow_ns | worst setup and hold slack at the slow library, recovery, removal and the crossing bounds included |
| setup_slack_fast_ns, hold_slack_fast_ns | the same at the fast library |
| derate_pct | smallest early or late derate that the timing sessions applied, in percent |
| route_violations | violations left after the last detailed-route iteration plus nets with antenna violations |
| cpu_seconds | user and system time of the script and of every process that it started |

`make flow-png` draws the routed block from the flow's GDS into `doc/logic_layout.png` (`layout/gds_png.py`, routing layers only).

![Routed slice logic, li1 to met5](logic_layout.png)

### Liberty corners

The flow repairs and times two corners at once (`CORNERS = slow fast`), with a hold margin of 0.1 ns and a setup margin of 0.05 ns. They are the kit's libraries nearest to the specification's corners. The kit has no sky130_fd_sc_hd library at 125 C or at 1.71 V and 1.89 V.

| Corner | Library | Specification |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | ss, 1.71 V, 125 C |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | ff, 1.89 V, -40 C |

The slow library is 25 C cooler than the specification's corner and 0.11 V lower. The fast library is 0.06 V higher, and nearer than ff_n40C_1v76, which is 0.13 V lower. The platform sets its typical library for synthesis whatever the design asks, so Yosys and ABC map at tt, 1.8 V, 25 C, and only the repairs after it see both corners. All parasitics come from the platform's single OpenRCX rule set, so the corners differ in their cells only.

Adders are mapped to gates rather than to the kit's full and half adder cells (`ADDER_MAP_FILE` empty), because ABC can't restructure those cells and their ripple chains missed setup at slow (Flow: full adder cells on the critical paths).

### Constraints

The platform applies no derate, so the SDC sets 5% early and late on cell and net delays (`set_timing_derate`). The figure `derate_pct` is measured, not copied from the SDC. Each timing session sums the early and the late clock latency at every register with the derate in place and again without it, and reports the two ratios.

| Clock | Port | Period | Relation |
|---|---|---|---|
| clk | clk | 10 ns | word clock |
| clk200 | clk200 | 5 ns | same source as clk, rising edges together, timed against clk as a related clock |
| rx_clk | rx_clk | 5 ns | divided strobe, asynchronous to both |

Port delays other than those of `rx_data` count from the mean clock arrival at the registers (`at_mean_arrival` of the sign-off's `sdc.tcl`). Because that arrival exists only once the tree is built, the flow skips the repair inside clock tree synthesis and, after the tree, reads the SDC again and repairs (`flow/post_cts.tcl`). Inputs are driven by a sky130_fd_sc_hd__buf_2 and outputs load 10 fF.

| Ports | Clock | Input or output delay, max / min |
|---|---|---|
| reg_write, reg_address, reg_write_data, reset_n | clk | 2.0 / 0.0 ns |
| reg_read_data, busy | clk | 2.0 / 0.0 ns |
| tx_en, odt_en, pu_code, pd_code, vref_code, dqs_code_t, dqs_code_c, rx_reset, zq_en, zq_select, read_command, rx_en, rx_select, trim_t, trim_c | clk | 2.0 / 0.0 ns |
| ctrl_rx_en | clk | 2.0 / 0.0 ns |
| tx_data, strobe_t, strobe_c | clk200 | 1.0 / 0.0 ns |
| ctrl_strobe_t, ctrl_strobe_c | clk200 | 1.0 / 0.0 ns |
| rx_data | rx_clk, from the port | 1.0 / 0.0 ns |
| zq_high, zq_low | clk | 0.0 / 0.0 ns, bounded below |

The controller must release `reset_n` on its `clk`, since the logic has no reset synchroniser, so `reset_n` is timed like the bus. The deserializer launches `rx_data` on the edge that it sends out as `rx_clk`, so that delay counts from the `rx_clk` port and the tree's insertion delay is skew that the flow must repair.

The asynchronous crossings are bounded with `set_max_delay -ignore_clock_latency`, counted from register to register without the tree, and their hold checks are removed with `set_false_path -hold`. Clock groups or false paths are not used, because they would drop the bounds. Every bound is 5 ns, one period of the 200 MHz clocks, the fastest in the block.

| Crossing | From | To | Bound |
|---|---|---|---|
| FIFO Gray write pointer and entries | rx_clk registers | clk200 registers | 5 ns, no hold check |
| FIFO reset of the write side | clk registers | rx_clk registers | 5 ns, no hold check |
| divider reset | clk registers | rx_reset port | 5 ns, with its output delay |
| comparator outputs | zq_high, zq_low ports | their first synchroniser stage | 5 ns, hold check kept |

The Gray pointer's bound covers the path from `write_gray` into `write_gray_meta`. The FIFO entries that the read side takes have passed both pointer stages by then, so the same bound is far from binding on them.

### Results

Run: `python3 flow/flow.py` (`make flow`) on the RTL and flow files of commit 63805ca, with the offset trim. Every flow row is met. It was not run through `signoff sim` or a clean-clone CI.

| Figure | Value | Row |
|---|---|---|
| setup_slack_slow_ns | 0.3119 ns | at least 0 |
| hold_slack_slow_ns | 0.1902 ns | at least 0 |
| setup_slack_fast_ns | 2.2030 ns | at least 0 |
| hold_slack_fast_ns | 0.1516 ns | at least 0 |
| derate_pct | 5.000% | at least 5 |
| route_violations | 0 | at most 0 |
| cpu_seconds | 991.2 s | |

The worst setup check at slow is the recovery of `strobe.state[0]` against `reset_n`, which the controller releases on `clk`. The routed block is 318.8 um square and holds 4,439 cells besides fill and taps (699 of them registers), 45,949 um2 at 47% of the core. The ORFS log of the run is `build/flow/flow.log`.

Before the offset trim, on the RTL of commit 9b65a2b, `signoff sim signoff/cedova.toml flow` gave 0.5925 and 0.1513 ns setup and hold at slow, 2.4105 and 0.1314 ns at fast, 5.000% derate and no route violations in 1001.8 CPU seconds, on a block 286.6 um square with 3,575 cells besides fill and taps (587 registers). Its worst setup path at slow ran from `write_count` on `clk` to `words.tx_data` on `clk200`. The clean-clone `.ci/run` of commit f8fac62 gave the same slacks, derate and violations in 1125.9 CPU seconds. With the trim added, the block's 47 new ports and its larger die first left 16 route violations at the platform's 1 um core margin, and the flow now keeps the pins 3 um from the core (Flow: pins within spacing of a power strap's vias).

The RTL before the two-cycle word compare (commit 3cb958a) missed setup at slow by 0.90 ns with the same flow, on `alignment.bit_slip[3]` through the bit-slip shifter and the error count into `alignment.errors[5]`. No other path missed. Its other figures were 0.1571 ns hold at slow, 2.4442 and 0.1052 ns setup and hold at fast, 5.000% derate, no route violations and 1330.9 CPU seconds.

The flow's own LVS target (`make lvs` in ORFS) fails as installed. KLayout stops while it reads the netlist that joins the design's CDL to the platform's, on a pin count mismatch (6 pins expected, 7 given). The flow therefore runs no LVS of the logic.
