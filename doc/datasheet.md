# Cedova DQ slice datasheet

Cedova is one DQ slice of a DDR4-style memory interface for a controller chip, built at transistor level on SKY130 at 1.8 V. A slice carries one data bit (DQ) and its differential strobe (DQS_t, DQS_c) at 1.6 Gb/s, and its logic works in 16-bit words at 100 MHz. The link is pseudo-open-drain. The writing slice drives through 45 ohm in both states, the reading slice terminates to VDDQ through its 45 ohm pull-up, and both impedances are set by leg-count calibration against a 180 ohm resistor on the ZQ pin. A one arrives at VDDQ and a zero near VDDQ/2, so the receiver compares DQ against a trained Vref near 0.75 VDDQ.

The slice logic calibrates the leg arrays, trains Vref and the two strobe delays, aligns the received words and keeps a separate set of trained codes for each of two channels. Channels are the project's own models of a 45 ohm route, and no compliance with a standard is claimed.

## Block diagram

```
 dq_logic write bursts (16:8 at 200 MHz) -> tx_data[7:0] --------> serializer -> predriver -> output_stage -> DQ
 strobe words ---------------------------------------------------> serializer -> predriver -> output_stage -> DQS_t, DQS_c

 DQ, DQS_t, DQS_c <-> channel (45 ohm, 0.7 m or 0.3 m, two aggressors on DQ, coupled DQS pair) <-> far-end slice

 DQS_t, DQS_c -> strobe_receiver -> strobe_delay (dqs_code_t) -> clk_t -> slicer (even bits) -+
 DQS_c, DQS_t -> strobe_receiver -> strobe_delay (dqs_code_c) -> clk_c -> slicer (odd bits) --+-> deserializer -> rx_data[7:0], rx_clk -> dq_logic
 DQ ----------------------------------------------------------------------> both slicers through their input select (rx_select), against vref_dac (vref_code), each trimmed (trim_t, trim_c)

 ZQ -> zq_pullup_replica x2, zq_pulldown_replica, zq_reference, zq_comparator x2 -> zq_high, zq_low -> dq_logic
```

The slice (`dq_slice`) has four parts. The serializers turn each 8-bit word at 200 MHz into 1.6 Gb/s with clock phases from the controller. The drivers of the three pads each have a predriver and an output stage, whose pull-up and pull-down arrays hold 15 always-on legs, 17 thermometer legs and one half leg. The receive path has two matched strobe paths, one fired by each DQS crossing. Each sampling clock is the rising edge of its own delay line, and clk_t samples the even bits while clk_c samples the odd bits. The calibration part compares replicas of the leg arrays against the ZQ resistor and against each other. The logic (`dq_logic`) is synthesisable SystemVerilog and is described in the user guide Slice logic.

The output stage is drawn and extracted. Every other block is simulated from its schematic with estimated wire loads.

![Drawn output stage](output_stage_layout.png)

*Figure 1. The drawn output stage, 252 um by 50 um, with the pull-up array above the pad strap and the pull-down array below it. Layout (GDS) drawn by `layout/output_stage.tcl` in Magic (`make gds`) and plotted by `make layout-png` (`layout/gds_png.py`) on commit d12694e. The layout script is unchanged since that commit.*

![Routed slice logic](logic_layout.png)

*Figure 2. The routed slice logic, routing layers li1 to met5. Layout from the stock OpenROAD flow on sky130hd (`make flow`), plotted by `make flow-png` (`layout/gds_png.py`) on commit 9b65a2b. The RTL is unchanged since that commit.*

## Ports

### Pads

| Pad | Direction | Description |
|---|---|---|
| dq | inout | data pad, driver and termination of its own output stage |
| dqs_t, dqs_c | inout | strobe pads, each with its own output stage |
| zq | inout | calibration pin, 180 ohm to VSS |

### Supplies

Each domain of the slice has its own supply port so that a testbench can meter it. On chip every port below except vss is the one 1.8 V rail.

| Port | Feeds |
|---|---|
| vddq_dq | DQ output stage (driver and termination) |
| vddq_dqs | both strobe output stages |
| vdd_tx | DQ serializer and predriver |
| vdd_stx | strobe serializers and predrivers |
| vdd_rx | Vref DAC, slicers and deserializer |
| vdd_srx | strobe receivers and delay lines |
| vdd_zq | calibration part |
| vss | ground |

### Slice ports to the logic

The ports of `dq_slice` that `dq_logic` drives or reads are listed below with the logic's port. Directions are those of the slice.

| Slice port | Logic port | Direction | Description |
|---|---|---|---|
| tx0 to tx7 | tx_data[7:0] | in | serializer byte at 200 MHz |
| tx_en, odt_en | tx_en, odt_en | in | drivers on, termination on, for DQ and DQS together |
| pu0 to pu17, pd0 to pd17 | pu_code[17:0], pd_code[17:0] | in | 17 thermometer legs (bit 0 first) and the half leg (bit 17) of each array |
| vref0 to vref5 | vref_code[5:0] | in | Vref DAC tap |
| dqs_code_t0 to 7, dqs_code_c0 to 7 | dqs_code_t[7:0], dqs_code_c[7:0] | in | strobe delays of clk_t and clk_c, 5 coarse and 3 fine bits each |
| rx_reset | rx_reset | in | holds the divide-by-4 and the FIFO write side, and opens the strobe delay code latches |
| zq_en, zq_select | zq_en, zq_select | in | reference ladder on, comparator input (0 for the ZQ node, 1 for the pull-down node) |
| zq_high, zq_low | zq_high, zq_low | out | ZQ comparators, unclocked, each high while the selected node is at or above its threshold (upper, lower) |
| rx0 to rx7, rx_clk | rx_data[7:0], rx_clk | out | deserialised byte and its clock (strobe divided by 4) |
| strobe_t0 to 7, strobe_c0 to 7 | strobe_t[7:0], strobe_c[7:0] | in | strobe words of the two strobe serializers (1010 while writing), the controller's ctrl_strobe_t and ctrl_strobe_c except during the offset trim |
| rx_en | rx_en | in | strobe receivers on, the controller's ctrl_rx_en except during the offset trim |
| rx_select | rx_select | in | both inputs of each slicer on Vref, high only during the offset trim |
| trim_t0 to 5, trim_c0 to 5 | trim_t[5:0], trim_c[5:0] | in | offset trim of clk_t's and clk_c's slicer, offset binary with 32 in the middle. A higher code raises the slicer's threshold |

Each byte crosses in the order listed: the slice's bit 0 (tx0, rx0, strobe_t0) is the first bit in time and is bit 7 of the logic's byte. Of a received byte, the first bit and every second one after it (rx_data[7], [5], [3], [1]) are decisions of clk_t's slicer.

The serializer clock phases (clk800_t, clk800_c, clk400_t, clk400_c, clk200) are not driven by the logic. You must supply them from the controller. The controller's strobe words and receiver enable pass through the logic, which owns them during the offset trim. Hold ctrl_rx_en low while the slice writes, so that its own strobe does not clock its receive path.

### Logic ports to the controller

The logic has no port for data words. It drives tx_data only with its own write bursts and reads rx_data only in its read bursts.

| Port | Direction | Description |
|---|---|---|
| clk | in | 100 MHz word clock |
| clk200 | in | 200 MHz clock, rising edges together with those of clk |
| reset_n | in | asynchronous reset, active low |
| reg_write, reg_address[3:0], reg_write_data[15:0] | in | register bus, written on the rising edge of clk |
| reg_read_data[15:0] | out | register at reg_address, combinational |
| busy | out | a command is running |
| read_command | out | one-clock request to the far end for a read burst |
| ctrl_strobe_t[7:0], ctrl_strobe_c[7:0] | in | strobe words for the strobe serializers at 200 MHz, passed to strobe_t and strobe_c without a register |
| ctrl_rx_en | in | strobe receivers on, passed to rx_en without a register |

## Registers

The registers sit on a 4-bit address bus. A write to a read-only register is ignored, and an unused bit reads 0. The command bits of CONTROL read 0. The calibration codes are shared by both channels, and the channel registers are held once for each channel at 4 + 4 x channel. The trim codes are held once for each channel too, in read-only registers at 0xE and 0xF, and a channel switch applies the new channel's codes.

| Address | Register | Field | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|---|
| 0x0 | CONTROL | channel_select | 0 | 0 | rw | channel whose codes drive the slice. A write that changes it starts a channel switch |
| 0x0 | CONTROL | train | 1 | 0 | w, clears itself | full training on the selected channel |
| 0x0 | CONTROL | zq_only | 2 | 0 | w, clears itself | calibration only |
| 0x0 | CONTROL | strobe_only | 3 | 0 | w, clears itself | strobe training at the stored Vref, then a read check |
| 0x0 | CONTROL | read_check | 4 | 0 | w, clears itself | one read burst at the stored codes, which stores the bit slip if it passes |
| 0x0 | CONTROL | write_burst | 5 | 0 | w, clears itself | one write burst |
| 0x0 | CONTROL | vref_only | 6 | 0 | w, clears itself | Vref training at the stored strobe codes, then a read check |
| 0x0 | CONTROL | trim_only | 7 | 0 | w, clears itself | offset trim of both slicers at the stored Vref, no read burst |
| 0x1 | STATUS | flags | 11:0, 13 | 0 | r | busy and the flags in the table below |
| 0x1 | STATUS | refused | 12 | 0 | r, write 1 to clear | a write was refused while a command ran |
| 0x2 | ZQ_CODES | pull-up code | 5:0 | 0 | r | calibration code of the pull-up array, 0 to 35 |
| 0x2 | ZQ_CODES | pull-down code | 13:8 | 35 | r | calibration code of the pull-down array, 0 to 35 |
| 0x3 | ZQ_CYCLES | cycles | 9:0 | 0 | r | word clocks of the last calibration |
| 0x4, 0x8 | VREF | vref_code | 5:0 | 32 | rw | Vref code of channel 0, 1 |
| 0x5, 0x9 | DQS_T | dqs_code_t | 7:0 | 0 | rw | clk_t delay code of channel 0, 1 |
| 0x6, 0xA | DQS_C | dqs_code_c | 7:0 | 0 | rw | clk_c delay code of channel 0, 1 |
| 0x7, 0xB | SLIP | bit_slip | 3:0 | 0 | rw | receive word rotation of channel 0, 1 |
| 0xC | ERRORS | errors | 7:0 | 0 | r | bit errors of the last read burst |
| 0xD | FAILED_CHECKS | count | 15:0 | 0 | r | read bursts that failed, saturating at 65535 |
| 0xE, 0xF | TRIM | trim_t | 5:0 | 32 | r | offset trim code of clk_t's slicer on channel 0, 1 |
| 0xE, 0xF | TRIM | range_t | 6 | 0 | r | clk_t's slicer reached its end code without balance in the last trim of that channel |
| 0xE, 0xF | TRIM | trim_c | 13:8 | 32 | r | offset trim code of clk_c's slicer on channel 0, 1 |
| 0xE, 0xF | TRIM | range_c | 14 | 0 | r | clk_c's slicer reached its end code without balance |
| 0xE, 0xF | TRIM | silent | 15 | 0 | r | no decisions arrived, so both slicers kept code 32 |

| STATUS bit | Flag | Set when |
|---|---|---|
| 0 | busy | a command is running |
| 1, 2 | pu_fail, pd_fail | the phase pinned at its end code below the band, started above the band, or timed out |
| 3, 4 | pu_crossed, pd_crossed | the landing code is also at or above the upper threshold |
| 5 | strobe_fail | the joint strobe sweep found no whole passing run, or its centre failed the check |
| 6, 7 | trim_fail_t, trim_fail_c | the trim of that line found no passing code |
| 8 | vref_fail | no Vref code passed |
| 9 | verify_fail | the read burst that ended the last command failed |
| 10 | slip_moved | a channel switch found a bit slip other than the stored one |
| 11 | zq_watchdog | the watchdog ended the last calibration, cleared when the next one starts |
| 12 | refused | a CONTROL write or a write to the selected channel's registers came while a command ran |
| 13 | offset_fail | the last offset trim raised range_t, range_c or silent, cleared when the next trim starts |

## Operating conditions

| Condition | Value |
|---|---|
| supply (VDDQ and VDD, one rail) | 1.71 to 1.89 V |
| junction temperature | -40 to 125 C |
| data rate | 1.6 Gb/s, 625 ps a bit |
| word clock, serializer clock | 100 MHz, 200 MHz |
| ZQ resistor | 180 ohm to VSS |
| pad and ESD capacitance at each end of a channel | 200 fF |
| far end | a second slice, terminating to VDDQ through its calibrated pull-up |

The results are given at three corners. A fixed-seed mismatch run of eight samples at typical is added where matching matters.

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.80 | 25 | nominal |
| slow | ss | 1.71 | 125 | high |
| fast | ff | 1.89 | -40 | low |

The crossed corners below pair the extremes the other way. They are run outside CI, and their results are in Results at the crossed corners.

| Crossing | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high |
| fast_hot_low_supply | ff | 1.71 | 125 | low |
| slow_low_rc_cold | ss | 1.71 | -40 | low |
| slow_low_rc_hot | ss | 1.71 | 125 | low |
| fast_high_rc_cold | ff | 1.89 | -40 | high |
| fast_high_rc_hot | ff | 1.89 | 125 | high |
| sf_hot, fs_hot | sf, fs | 1.71 | 125 | nominal |
| sf_cold, fs_cold | sf, fs | 1.89 | -40 | nominal |

Two channels are modelled, each a 45 ohm RLGC line with skin and dielectric loss between two 200 fF pads. The data line is coupled to one aggressor on each side, which launch their own PRBS7 from the victim's bit clock, and the strobe runs on a matching coupled pair. The channel figures are in Channel.

| Channel | Use | Length | Loss at 800 MHz |
|---|---|---|---|
| long (channel 0 in the lane) | module behind a connector | 0.7 m | 8.0 dB |
| short (channel 1 in the lane) | soldered-down DRAM | 0.3 m | 3.0 dB |

## Calibration and training

After reset the logic holds termination on, selects channel 0 and drives the reset codes of the registers. A full training of the selected channel runs seven steps in this order:

1. ZQ calibration of both arrays.
2. Strobe training with vref_code at 32, the middle of the DAC.
3. Vref training at the strobe codes of step 2.
4. Offset trim of both slicers at the trained Vref, by loopback of the slice's own strobe.
5. Vref training again on the trimmed slicers.
6. Strobe training again at the trained Vref.
7. A read check at the trained codes, which stores the bit slip.

Training results go to the registers of the channel that was selected when the command was written. A full training with the offset trim took 24,709 word clocks (247 us) and 904 read bursts on the long channel at typical, in the logic's training on the model of a typical lane run (`signoff sim signoff/cedova.toml lane --corner typical`, commit 9ff4c52). Before the trim, the lane runs trained in 21,654 to 22,451 word clocks and 808 to 840 read bursts. Step 5 adds a Vref sweep of 64 read bursts, and step 4 at most 33 codes of at most 16 word clocks. The offset trim is described in Slice logic, Offset trim.

### Impedance calibration

The first pull-up replica and the ZQ resistor divide VDDQ at the ZQ pin. The second pull-up replica, at the same code, sits above the pull-down replica. Two comparators judge the selected node against VDDQ/2 plus and minus 9 mV from a resistor ladder, a dead band of 4%.

The pull-up starts at code 0 and the pull-down at code 35, so both nodes start below the band. Each phase steps its code by one half leg every 6 word clocks. The comparators are unclocked, so each passes a two-flop synchroniser, whose first flip-flop samples it 30 ns after the pins move. A phase ends at the first code whose node reaches the lower threshold. The pull-up is calibrated first, and the pull-down is then calibrated against it. Because both landings are judged by the same comparator at the same threshold, the comparator's offset and the ladder's error cancel in the pull-down. The codes drive the DQ and both strobe pads on both channels. The codes are not tracked after calibration, and codes found at another temperature can leave the 7% band, so run the calibration again (CONTROL zq_only) after the temperature or the supply has moved.

A phase that pins at its end code with its node still below the band, or that starts above it (an open ZQ pin), applies that end code and raises pu_fail or pd_fail. A phase times out after 288 word clocks, and a watchdog ends a calibration that has not finished after 640 word clocks with the end codes (pull-up 35, pull-down 0) and raises zq_watchdog. Both phases take 210 to 228 word clocks at the corners' codes.

### Read bursts and bit slip

Every training step, read check and channel switch is one read burst. The logic loads the strobe codes under rx_reset, waits until vref_code has been steady for 10 word clocks, raises read_command, and releases rx_reset 50 ns later while DQS is still static. Counted from the clock edge that raises read_command, the far end must hold DQS static with DQ high from 25 to 65 ns, then toggle DQS for 8 cycles with DQ high, send 128 bits of PRBS7 from the seed 0x3F over the next 64 cycles, and toggle DQS for 24 more cycles with DQ high. The full timing is in Slice logic, Read bursts.

The count of leading ones in the first received word that is not all ones is the bit slip (0 to 15). The next 7 aligned words (112 bits) are compared with the PRBS7 from the fixed seed. A burst passes with no bit error, all 7 words within 40 word clocks of the release, and no FIFO overrun.

### Strobe training

Strobe training sweeps dqs_code_t and dqs_code_c together from 0 to 255 on whole words and centres the widest passing run whose first and last codes both lie inside the sweep. A later run replaces the one kept only if it is wider by more than an eighth, so of runs one UI apart the earliest is kept. Each line is then trimmed alone over 32 codes each side of that centre, on its own slicer's bits, with the other line and the bit slip held. A sweep with no whole run raises strobe_fail and keeps the previous codes.

### Vref training

Vref training steps vref_code from 0 to 63 at the trained strobe codes, waits 10 word clocks after each code for the DAC to settle, runs a read burst, and centres the widest passing run by the same rule. With no passing code it raises vref_fail and keeps the previous code.

### Channel select

CONTROL bit 0 selects the channel whose Vref, strobe codes and bit slip drive the slice. A CONTROL write that changes it starts a channel switch. The switch loads the new channel's strobe codes under rx_reset and runs one read burst, which finds the bit slip again, stores it if the burst passes and raises slip_moved if it differs from the stored one. Termination stays on through the switch and on both channels.

Every CONTROL write sets the channel, so a command must carry the selected channel in bit 0. To train channel 1, first write 0x0001 alone and wait for busy to fall, then write 0x0003. A CONTROL write that changes the channel and also gives a command does not run both in full. With a calibration or training command the switch's own read burst is skipped, and with a write burst the write is dropped. Change the channel in a write of its own.

### Writes while busy

From the clock edge that takes a command write until busy falls, CONTROL and the selected channel's VREF, DQS_T, DQS_C and SLIP registers hold. busy rises one clock after the write, but the hold starts with the write itself. A write to any of those registers in that time is refused. It changes neither the registers nor the pins, and it sets refused, which stays set until you write 1 to STATUS bit 12. The other channel's registers stay writable, and STATUS can be read and cleared at any time.

Commands therefore do not queue. Write a command only after busy has fallen, and read refused to find out whether a write was lost.

### Write bursts

A write burst raises tx_en and turns odt_en off for 11 words. It sends 2 words of ones, 8 words (128 bits) of PRBS7 from the seed 0x3F and 1 word of ones, high byte first.

## Results

The figures below come from the clean-clone CI run of commit 8e02734 (`.ci/run`, which runs `signoff run signoff/cedova.toml`), one run at each corner, unless the Run column names another, with these exceptions: the eye heights and widths, the energy per data bit, the model's eye and its comparison with the lane, the sampling offsets, the trained codes, the timing margins and the return loss come from the clean-clone CI run of commit df946c1, on the slicers with their offset trim. The other lane rows and the plots (Figures 3 to 6) are from the run of commit 8e02734, before the trim. In that run the lane, model, impedance and return-loss benches simulate the extracted output stage (capacitance only, the fingers of each switch merged into one device) with every other block from its schematic. Note that sign-off's own table of that run labels every row as met on the schematic, the extracted output stage included. The block figures come from the block testbenches through `signoff sim`, on the schematic unless the row says otherwise.

The lane runs the read burst of the logic through two slices and the channel on transistors. It runs at the codes and bit slip that the logic trained in Icarus on the model at the same corner, and compares 128 PRBS7 bits at the logic's bit slip. A lane run of 128 bits proves no low error rate, and ngspice's devices add no noise in a transient.

### Long channel

| Figure | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| PRBS7 errors, long channel | 0 | 0 | 0 | lane | 0 |
| bits compared | 128 | 128 | 128 | lane | at least 127 |
| eye height at the slicers' sampling instants (mV) | 234.1 | 217.0 | 244.1 | lane | at least 200 |
| eye width at the reader's Vref (UI) | 0.539 | 0.534 | 0.557 | lane |  |
| energy per data bit (pJ) | 20.49 | 19.78 | 21.44 | lane | at most 40 at typical |

The eye height is the vertical opening at the instants where the slicers sample, each clock's mid-rail rise plus its slicer's sampling delay from the model's slicer deck at the same corner. The eye width is the horizontal opening at the reader's Vref.

![Lane eye, long channel](eye_long.png)

*Figure 3. The reader's slicer input over the 128 compared bits of the long-channel lane at typical, slow and fast, with each slicer's mean sampling instant and the trained Vref. Transistor lane, output stage extracted and every other block from its schematic, from the lane runs of the clean-clone CI run of commit 8e02734. Drawn by `make datasheet-plots` (`model/plots.py eyes`) with RUNS set to that run's `build/signoff/cedova/spec` folder.*

The energy per data bit is split by supply as below, over 96 bits of the same lane runs. The strobe path is counted at one eighth, because one strobe pair serves eight DQ lines.

| Energy per data bit (pJ) | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| driver (writer's vddq_dq) | 0.820 | 0.763 | 0.918 | lane | |
| termination (reader's vddq_dq) | 9.367 | 8.440 | 10.333 | lane | |
| serializer and predriver (writer's vdd_tx) | 4.385 | 4.843 | 4.001 | lane | |
| Vref DAC, slicers and deserializer (reader's vdd_rx) | 0.621 | 0.577 | 0.671 | lane | |
| strobe path, one eighth of both ends | 5.259 | 5.130 | 5.463 | lane | |

### Short channel

After the long channel, the `lane` bench runs the same lane over the short channel, on the same run of the model's block decks, at the codes that the logic stores for channel 1. Its figures print as `short_NAME`. The logic first trains channel 0 over the long channel, switches to channel 1 and trains it over the short one.

| Figure | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, short channel | 0 / 128 | 0 / 128 | 0 / 128 | lane, short channel | 0 in at least 127 |
| eye height at the slicers' sampling instants, short channel (mV) | 578.3 | 557.5 | 603.4 | lane, short channel | at least 200 |
| eye width at the reader's Vref, short channel (UI) | 0.877 | 0.874 | 0.890 | lane, short channel |  |

![Lane eye, short channel](eye_short.png)

*Figure 4. The reader's slicer input over the 128 compared bits of the short-channel lane at typical, slow and fast, at channel 1's trained codes. Transistor lane, output stage extracted and every other block from its schematic, from the lane_short runs of the clean-clone CI run of commit 8e02734. Drawn by `make datasheet-plots` (`model/plots.py eyes`) with RUNS set to that run's `build/signoff/cedova/spec` folder.*

### Trained codes

| Figure | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| calibration codes (pull-up / pull-down) | 18 / 18 | 27 / 29 | 10 / 9 | logic on the model, in the lane bench | |
| Vref code | 35 | 35 | 35 | logic on the model, in the lane bench | |
| strobe codes dqs_code_t / dqs_code_c | 72 / 72 | 24 / 24 | 37 / 36 |
| slicer trim codes trim_t / trim_c | 31 / 31 | 31 / 31 | 31 / 31 | logic on the model, in the lane bench | | logic on the model, in the lane bench | |
| bit slip | 0 | 0 | 1 | logic on the model, in the lane bench | |
| codes of channel 1: Vref, dqs_code_t / dqs_code_c, bit slip | 33, 68 / 67, 0 | 33, 76 / 75, 15 | 33, 120 / 120, 0 | logic on the model, in the lane bench, short channel | |
| full training of channel 0 (word clocks / read bursts) | 22440 / 840 | 21654 / 808 | 22451 / 840 | logic on the model, in the lane bench | |

No calibration or training flag was raised at any corner on either channel.

### Timing margin

The timing margin is twice the smaller distance from the trained sampling instant to the two points where the estimated BER reaches 1e-12, for the worse of the two slicers, at the trained Vref. It therefore reads as a centred eye width. The one-sided margin, half of it, is the distance from the sampling instant to the nearer of those two points. The margin is an estimate from the model at a BER of 1e-12, with 4 ps rms random jitter and the ISI and crosstalk that the model computes, and with no other noise. It is taken at the codes of the model's own training at each corner, which chose Vref code 35 on the long channel at every corner, the code that the logic on the model chose. The pulses carry the transmit timing of the driver decks (each edge kind's delay at each parity, the bit widths, the DQS duty and the DQ to DQS skew), and the eye must clear the slicer's sensitivity on both rails (Model: transmit and strobe timing in the margin).

| Figure | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| timing margin at an estimated 1e-12, long channel, centred eye width (UI) | 0.460 | 0.383 | 0.464 | model | at least 0.2 |
| the same, one-sided (UI / ps) | 0.230 / 143.6 | 0.191 / 119.6 | 0.232 / 144.9 | model | |
| timing margin over eight mismatch samples, on the offsets left after trim, centred eye width (UI) | 0.387 to 0.443, one-sided 0.193 to 0.222 (120.8 to 138.6 ps) | | | model | at least 0.2 |
| timing margin, short channel, centred eye width (UI) | 0.799 | 0.733 | 0.796 | model | stretch, at least 0.3 |
| the same, one-sided (UI / ps) | 0.400 / 249.8 | 0.366 / 228.9 | 0.398 / 248.9 | model | |

The mismatch rows take each sample's slicer offset after Vref training from the fixed-seed mismatch bench.

![Bathtub](bathtub.png)

*Figure 5. Estimated BER against the sampling instant for both slicers on the long channel at typical, at the trained Vref, with 4 ps rms random jitter. The dotted lines are the trained sampling instants. Model, from the typical model run of the clean-clone CI run of commit 8e02734. Drawn by `make datasheet-plots` (`model/model_plots.py bathtub`) with RUNS set to that run's `build/signoff/cedova/spec` folder.*

![Training trace](training_trace.png)

*Figure 6. Passing strobe codes of both lines at the trained Vref, and passing Vref codes at the trained strobe codes, with the chosen codes, on the long channel at typical. This is the model's own training, which chose Vref code 35, as the logic on the model did. Model, from the typical model run of the clean-clone CI run of commit 8e02734. Drawn by `make datasheet-plots` (`model/model_plots.py training`) with RUNS set to that run's `build/signoff/cedova/spec` folder.*

### Model against the lane

The model is compared with the transistor lane on the lane's own burst, at the logic's codes and Vref, over the same compared bits at the reader's pad. The locked rows judge the magnitudes of the height and width errors, and project rows hold the signed errors (positive where the model reads high) within 20%. Each side places each slicer's sampling instant, its clock's rise plus the slicer's sampling delay, against the middle of its own eye at Vref, and the sampling offset is the lane's distance minus the model's for the slicer where they differ most. A model strobe table 100 ps off moves it by 100 ps, so the 50 ps bound catches such an error (Model: compared with the lane on like terms).

| Figure | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| model eye height on the lane's burst at the logic's codes and Vref (mV) | 236.5 | 209.0 | 247.5 | model, in the lane bench |  |
| model eye width on the lane's burst at the logic's Vref (UI) | 0.592 | 0.590 | 0.595 | model, in the lane bench |  |
| model against the lane, height / width, signed (%) | 0.99 / 9.79 | -3.70 / 10.48 | 1.40 / 6.90 | lane | magnitude at most 20, signed -20 to 20 |
| sampling instant from the eye's middle at Vref, lane minus model (ps) | -3.4 | 10.4 | -1.5 | lane | -50 to 50 |
| model against the lane, short channel, height / width, signed (%) | 2.09 / 4.20 | 2.54 / 4.40 | 2.23 / 3.24 | lane, short channel | magnitude at most 20, signed -20 to 20 |
| sampling instant from the eye's middle at Vref, lane minus model, short channel (ps) | -10.6 | -20.3 | -11.8 | lane, short channel | -50 to 50 |

### Calibration and impedance

The impedance and return-loss benches add the drawn straps' resistance to the extracted stage. The impedance at code 18 comes from the output stage's schematic. Its figures were recorded in commit 936d624, and the schematic has since lost only its wire capacitors (commit 23eb895), which do not change a DC impedance. The comparator figures were recorded in commit 1c633a0, and the comparator and its testbench are unchanged since.

| Figure | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| ZQ convergence (word clocks) | 222 | 210 | 228 | model | stretch, at most 256 |
| ZQ comparator decision at 1 mV (ns) | 10.2 | 12.5 | 8.1 | `benches/zq_comparator.sp` | at most 20 (design target) |
| output stage impedance at code 18, pull-up / pull-down (ohm) | 44.97 / 45.01 | 53.47 / 54.58 | 37.82 / 36.82 | `benches/output_stage_impedance.sp` | |
| impedance after calibration by the logic, pull-down / pull-up, with the drawn straps (ohm) | 45.45 / 45.52 | 45.07 / 45.79 | 45.82 / 45.79 | impedance, codes 18 / 18, 27 / 29 and 10 / 9 | 41.85 to 48.15 |
| the same over eight mismatch samples (ohm) | 45.32 to 45.56 / 45.46 to 45.70 | | | impedance | 41.85 to 48.15 |
| drawn output stage, worst return loss from 10 to 800 MHz with 200 fF at the pad (dB) | 18.97 | 19.72 | 18.45 | `benches/output_stage_return_loss.sp`, extracted, codes 18, 27 and 10 | at least 12 |
| return loss at the terminated pad after calibration, with the slicers and 200 fF (dB) | 17.55 | 18.12 | 17.08 | return_loss, pad from VDDQ/2 to VDDQ | at least 12 |

The `slice_calibration` bench calibrates through `dq_calibration` on the slice's own instance line, so it reads `zq_high` and `zq_low` as the slice wires them. It sweeps both ports over every pull-up code and over the pull-down phase at the pull-up code that the logic lands on, runs the logic's ZQ command in Icarus on those port levels, and measures the output stage at the landed codes. It repeats the calibration with the ZQ pin shorted to VSS. Its figures come from `signoff sim` of that bench, at typical and fast on commit 1337a16, and at slow on the same netlist before the bench's sweeps took the transient operating point at once. The other blocks are schematics and the output stage is extracted.

| Figure | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| codes that the logic lands on through the slice's calibration part, pull-up / pull-down | 18 / 18 | 27 / 29 | 10 / 9 | slice_calibration | |
| impedance at those codes, pull-down / pull-up, with the drawn straps (ohm) | 45.45 / 45.52 | 45.07 / 45.79 | 45.82 / 45.79 | slice_calibration | 41.85 to 48.15 |
| return loss at the terminated pad at that pull-up code, with the slicers and 200 fF (dB) | 17.55 | 18.12 | 17.08 | slice_calibration | at least 12 |
| ZQ pin shorted to VSS through the slice's calibration part, pull-up code and pu_fail | 35, raised | 35, raised | 35, raised | slice_calibration | 35, raised |

### Transmit

The predriver rows come from `signoff sim` of its testbench at each corner on commit 6800608, on the schematic, with the pad driving the 45 ohm line and 200 fF. The transmit timing rows come from the model's driver decks in the same CI run as the lane, one serializer, predriver and extracted output stage a pad into 45 ohm and 200 fF, measured at each pad's mid-swing after the ideal start of the bit. The falling edge lags the rising one by 12 to 18 ps, and the bit widths and the duty stay within 0.35 ps and 0.06% because the serializer's clocks have exact duty.

| Figure | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| pad edge 20-80% on the 45 ohm line with 200 fF, rise / fall (ps) | 39.3 / 36.7 | 59.1 / 46.2 | 24.7 / 30.8 | `benches/predriver.sp`, commit 6800608 | at most 80 at slow |
| pull-up and pull-down overlap (ps) | 5.1 | 0 | 17.5 | `benches/predriver.sp`, commit 6800608 | at most 20 |
| pad delay from the bit start, rising / falling, into 45 ohm and 200 fF (ps) | 504.9 / 519.5 | 643.9 / 661.7 | 387.3 / 399.3 | model, transmit timing decks |  |
| even / odd bit width at the pad (ps) | 625.2 / 624.8 | 625.3 / 624.7 | 625.1 / 624.9 | model, transmit timing decks |  |
| DQS duty | 0.5004 | 0.5006 | 0.5002 | model, transmit timing decks |  |
| DQ to DQS launch skew (ps) | -0.3 | -2.0 | 0.3 | model, transmit timing decks |  |

### Strobe path and Vref

The strobe delay rows come from `signoff sim` of the named testbench at each corner on commit 8930d7c, on the schematic. The Vref DAC figures were recorded in commit 1a67cc5, and the DAC and its testbench are unchanged since. The slicer rows come from `signoff sim` of the slicer testbench at each corner on commit a057041, on the schematic, at a common level of 0.75 VDD. Its trim rows bisect the threshold through the pad at every code, then find the code where the logic's search lands with both inputs on Vref through the select, and give the threshold there as the residual. The sensitivity comes from the model's slicer deck in the CI run of commit df946c1. The sensitivity is the smallest overdrive that the even slicer resolves to half the supply within 500 ps of its clock's rise; a noiseless slicer regenerates fast, so it reads below 0.01 mV where the search reaches its floor, and the slicer's input-referred noise, which no deck here simulates, is not in it.

| Figure | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| strobe delay range (ps) | 2279.7 | 3006.0 | 1799.7 | `benches/strobe_delay.sp`, codes loaded under reset, commit 8930d7c | at least 700 at fast |
| largest strobe delay step (ps) | 11.81 | 14.68 | 9.39 | `benches/strobe_delay.sp`, commit 8930d7c | at most 30 at slow, 15 as the design target |
| monotonic codes | yes | yes | yes | `benches/strobe_delay.sp`, commit 8930d7c | |
| lost / runt / extra pulses over the loads under rx_reset | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | `benches/strobe_delay_step.sp`, commit 8930d7c | none |
| first edge after the release against the settled edge (ps) | -2.3 | -4.2 | -27.3 | `benches/strobe_delay_step.sp`, commit 8930d7c | |
| fine-step departure over the first three taps (`fine_dnl`) | 0.145 | 0.106 | 0.113 | `benches/strobe_delay_fine.sp`, commit 8930d7c | at most 0.25 |
| Vref one-code settling, worst step (ns) | 52.6 | 55.1 | 54.4 | `benches/vref_dac.sp` | at most 100 at slow (design target) |
| slicer aperture at the landed trim code, select in place (ps) | 56.2 | 70.4 | 43.1 | `benches/slicer.sp`, commit a057041 | at most 30 (block budget, not met, `signoff/pending`) |
| slicer resolve time at 5 mV (ps) | 305.6 | 400.7 | 240.1 | `benches/slicer.sp`, commit a057041 | at most 500 at slow (block budget) |
| slicer offset trim, threshold at code 0 / 63 (mV) | -22.60 / +23.54 | -19.81 / +20.58 | -26.35 / +27.59 | `benches/slicer.sp`, commit a057041 | beyond -20 / +20 (not met at slow, `signoff/pending`) |
| slicer offset trim, largest / smallest step (mV) | 0.848 / 0.660 | 0.684 / 0.543 | 1.012 / 0.754 | `benches/slicer.sp`, all 64 codes, commit a057041 | at most 1 (not met at fast, `signoff/pending`) |
| slicer offset trim, landed code and residual (mV) | 31, 0.33 | 31, 0.17 | 31, 0.35 | `benches/slicer.sp`, both inputs at Vref, commit a057041 | residual at most 1 |
| slicer sensitivity, mask half-height about Vref (mV) | below 0.01 | 0.09 | below 0.01 | model, slicer deck at the middle trim code | resolves 5 mV within 500 ps at slow (block budget) |

### Channel

The channel rows come from `python3 model/channel.py report` on commit ca273fd, and the netlists are unchanged since. Each figure names what it describes: the committed netlist as simulated in an ngspice AC run, or the per-unit-length constants read as a textbook line through scikit-rf. The netlist's impedance is its image impedance, the square root of the open- and short-circuit input impedances, with the route's resistance lumped at its ends taken out. The constants lose more than the netlist because the causal skin fit that the netlist follows carries less resistance at 800 MHz than the closed form (Channel figures through scikit-rf).

| Figure | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| long channel loss at 800 MHz, the netlist as simulated in ngspice AC / the constants as a textbook line (dB) | 8.01 / 8.40 | | | `python3 model/channel.py report` (netlist_loss_800mhz_db, constants_loss_800mhz_db), commit ca273fd | 8.0 within 0.3 (the constants' 8.40 does not meet it, `signoff/pending`) |
| long channel impedance, 100 MHz to 1.6 GHz, the netlist's image impedance in ngspice AC / the constants' Zc as a textbook line (ohm) | 44.97 to 45.15 / 46.02 to 49.37 | | | `python3 model/channel.py report` (netlist_zc_ohm, constants_zc_ohm), commit ca273fd | within 10% of 45 |
| short channel loss at 800 MHz, the netlist in ngspice AC / the constants as a textbook line (dB) | 3.00 / 3.13 | | | `python3 model/channel.py report`, commit ca273fd | |
| short channel impedance, 100 MHz to 1.6 GHz, the netlist's image impedance in ngspice AC / the constants' Zc as a textbook line (ohm) | 44.92 to 45.41 / 45.82 to 48.53 | | | `python3 model/channel.py report`, commit ca273fd | |
| far-end crosstalk from each aggressor, long / short channel (%) | 2.00 / 2.49 | | | `model/channel.py report` (ngspice) | |

![Channel loss](channel_s21.png)

*Figure 7. Insertion loss of both channels between 45 ohm ports, the constants as a textbook line and the generated netlists in an ngspice AC run, each labelled. The dotted line is 800 MHz. Channel model, drawn by `make channel` (`model/channel.py plot`) on commit ca273fd.*

### Logic

The logic rows come from the same CI run. The logic has no process corner of its own, so the slack rows are given in the Slow and Fast columns at the kit's nearest Liberty corners, ss_100C_1v60 and ff_n40C_1v95 (Slice logic, Physical flow).

| Figure | Typical | Slow | Fast | Run | Limit |
|---|---|---|---|---|---|
| worst setup slack of the routed logic with a 5% derate (ns) | | 0.31 | 2.20 | flow | at least 0 |
| worst hold slack of the routed logic with a 5% derate (ns) | | 0.19 | 0.15 | flow | at least 0 |
| route and antenna violations | 0 | | | flow | 0 |
| logic bench cases passed around the model | 42 of 42 | | | logic | every case |
| outputs unknown after reset in Icarus | 0 | | | logic | 0 |

## Results at the crossed corners

The crossed corners are run outside CI. The present design has been run through the lane over both channels, and through the model, at fast_hot_low_supply (ff, 1.71 V, 125 C). At slow_cold (ss, 1.71 V, -40 C) the model's strobe run fails its own schedule check (code 8's select level moves while the edge passes, Model: strobe run schedule at ss and -40 C), so neither the model nor the lane runs there on the present design, and only an earlier lane run stands. The impedance after calibration has not been run at any crossing.

The present design was run with `signoff sim signoff/cedova.toml lane --corner fast --at vdd=1.71 --at temp=125` and the same for `lane_short` on commit 0490124, and the model alone with `signoff sim signoff/cedova.toml model --corner fast --at vdd=1.71 --at temp=125 --samples 0` on commit 48c95af (output stage extracted, every other block schematic).

| Figure | fast_hot_low_supply, long | fast_hot_low_supply, short | Run | Limit |
|---|---|---|---|---|
| codes pu / pd, vref, dqs t / c, bit slip | 13 / 15, 35, 79 / 78, 0 | 13 / 15, 33, 74 / 74, 0 | logic on the model, in the lane and lane_short benches | |
| PRBS7 errors / bits compared | 0 / 128 | 0 / 128 | lane, lane_short | 0 in at least 127 |
| eye height at the slicers' sampling instants (mV) | 229.8 | 545.7 | lane, lane_short | at least 200 |
| eye width at the reader's Vref (UI) | 0.573 | 0.901 | lane, lane_short | |
| energy per data bit (pJ) | 18.55 | 18.82 | lane, lane_short | |
| model against the lane, height / width, signed (%) | 0.31 / 6.70 | 2.74 / 3.37 | lane, lane_short | magnitude at most 20, signed -20 to 20 |
| sampling instant from the eye's middle at Vref, lane minus model (ps) | 1.4 | -13.5 | lane, lane_short | -50 to 50 |
| timing margin at an estimated 1e-12, centred eye width (UI) | 0.443 | 0.815 | model | at least 0.2 (long), 0.3 (short, stretch) |
| the same, one-sided (UI / ps) | 0.222 / 138.5 | 0.408 / 254.7 | model | |

The earlier lane run covers the long channel at both crossings on commit e7d3c8e, with `signoff sim signoff/cedova.toml lane --corner slow --at temp=-40` and the fast command above. That commit predates the drawn output stage, the latch register of the strobe lines, the present predriver, the transmit timing in the model and the eye height at the slicers' sampling instants. Every block, the output stage included, is simulated from its schematic with estimated wire loads, and the eye height is read at each clock's mid-rail rise.

| Figure | slow_cold | fast_hot_low_supply | Run | Limit |
|---|---|---|---|---|
| codes pu / pd, vref, dqs t / c, bit slip | 23 / 23, 34, 84 / 84, 15 | 13 / 15, 35, 77 / 77, 0 | logic on the model, in the lane bench | |
| PRBS7 errors / bits compared, long channel | 0 / 128 | 0 / 128 | lane | 0 in at least 127 |
| eye height at the clocks' mid-rail rise (mV) | 202.7 | 216.8 | lane | at least 200 |
| eye width at the reader's Vref (UI) | 0.496 | 0.589 | lane | |
| energy per data bit (pJ) | 17.80 | 18.00 | lane | |
| model against the lane, height / width (%) | 15.1 / 19.4 | 6.4 / 0.3 | model, in the lane bench | within 20% |

In that run, at slow_cold the eye height was 2.7 mV above the limit and the model's width error 0.6 points below it.

The block testbenches were run at every crossing with `signoff run crossed/crossed.toml --only spec` (`make crossed`) on commit d87ea46, from the schematic with no mismatch. The configuration met 27 of its 33 rows. The predriver met every row at every crossing, with at most 17.5 ps of overlap and 57.8 ps pad edges. The latch register of the strobe lines came later, and its every-code testbench was run at three crossings with `signoff sim crossed/crossed.toml strobe_delay --corner slow_cold,fast_hot_low_supply,fast_high_rc_hot -j 3` on commit 129fab8. These rows are missed.

| Row | Worst | Where | Limit | Run |
|---|---|---|---|---|
| strobe delay largest step (latch line) | 19.3 ps | slow_cold | at most 15 ps (design target) | commit 129fab8, three crossings |
| strobe delay monotonic (latch line) | steps back 3.1 ps | fast_high_rc_hot | every code | commit 129fab8, three crossings |
| Vref DAC one-code settling | 120 ns (not settled) | slow_cold, slow_low_rc_cold | at most 100 ns (design target) | commit d87ea46 |
| output stage switch share, pull-up | 10.93% | slow_low_rc_cold | at most 10% (design target) | commit d87ea46 |
| output stage switch share, pull-down | 12.49% | slow_low_rc_hot | at most 10% (design target) | commit d87ea46 |
| slicer offset sigma, eight mismatch samples | 4.14 mV, 5.91 mV | slow_cold, fast_hot_low_supply | at most 4 mV (design target) | `signoff sim` of the slicer testbench with `--samples 8`, blocks of commit 4f18994 |

The causes of each miss are in Crossed corners. The strobe delay step testbench, the lane at the other eight crossings and the whole configuration on the latch line have not been run.

## Known limitations

These items are open, and the project's list of open items gives their reasons and the attempts made.

- The slicer's offset trim leaves at most 0.90 mV through the pad in seven of eight mismatch seeds and 1.050 mV in the eighth, against one step of 1 mV (model, CI run of commit df946c1).
- The trim's largest step is 1.012 mV at fast against 1 mV, and code 0 reaches -19.81 mV at slow against -20 mV (slicer bench, commit a057041).
- The output stage switch takes 12.5% of the pull-down leg and 10.3% of the pull-up leg at ss, 1.71 V, 125 C with low resistors, against 10%. The nearest code is still within 1.0% of 45 ohm there.
- The receive testbenches have not been run as a whole at the strobe high times of the latch line.
- The slicer's aperture with its input select and trim is 56.2, 70.4 and 43.1 ps at typical, slow and fast, against the 30 ps budget of its block (slicer bench, commit a057041).
- In the driver decks every pad rises 125 to 160 mV above VDDQ for 40 to 60 ps just before each falling edge, at every corner. No limit of the specification covers it, and its cause has not been analysed.
- The long channel's per-unit-length constants read as a textbook line lose 8.40 dB at 800 MHz, outside the 8.0 dB within 0.3 dB that the committed netlist meets (8.01 dB as simulated).
- The model's eye stays 0.03 to 0.05 UI wider than the lane's at the same Vref, a signed width error of 3 to 9%.
