"""Inverter delay table"""
import sys

import numpy as np

import sweep

NWIDTH = 1.0
PWIDTH = 2.0
LENGTH = 0.15
LOADS_FF = (0.0, 5.0, 10.0, 20.0, 40.0)
EDGE = 50e-12
START = 0.2e-9
PULSE = 1.0e-9
STOP = 2.4e-9
STEP = 0.5e-12


def deck(vdd):
    lines = ["* Inverter delay, FO4 and explicit loads", "CORNER_HEADER", "",
             ".subckt inv a y vdd vss",
             f"xn y a vss vss sky130_fd_pr__nfet_01v8 w={NWIDTH} l={LENGTH} "
             + sweep.junctions(NWIDTH),
             f"xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={PWIDTH} l={LENGTH} "
             + sweep.junctions(PWIDTH),
             ".ends inv", "",
             f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {PULSE} {2 * PULSE + 2 * EDGE})"]

    # build each chain from two FO4 stages and the inverter under test
    cases = ["fo4"] + [f"c{index}" for index in range(len(LOADS_FF))]
    for case in cases:
        lines.append(f"xa_{case} in a_{case} vdd 0 inv")
        lines.append(f"xb_{case} a_{case} b_{case} vdd 0 inv")
        for dummy in range(3):
            lines.append(f"xad{dummy}_{case} a_{case} ad_{case} vdd 0 inv")
            lines.append(f"xbd{dummy}_{case} b_{case} bd_{case} vdd 0 inv")
        lines.append(f"vq_{case} b_{case} q_{case} 0")
        lines.append(f"xdut_{case} q_{case} y_{case} vdd 0 inv")

    # Load the FO4 inverters with FO4 in turn, so their Miller charge is realistic.
    for index in range(4):
        lines.append(f"xl{index} y_fo4 z vdd 0 inv")
    for index in range(16):
        lines.append(f"xm{index} z w vdd 0 inv")
    for index, load in enumerate(LOADS_FF):
        if load > 0:
            lines.append(f"cl{index} y_c{index} 0 {load}f")

    vectors = ["v(q_fo4)", "v(y_fo4)", "i(vq_fo4)"]
    for index in range(len(LOADS_FF)):
        vectors += [f"v(q_c{index})", f"v(y_c{index})"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors),
              f"tran {STEP} {STOP} 0 {STEP}",
              "wrdata inverter.txt " + " ".join(vectors),
              ".endc", ".end", ""]
    names = ["time", "q_fo4", "y_fo4", "i_fo4"]
    for index in range(len(LOADS_FF)):
        names += [f"q_c{index}", f"y_c{index}"]
    return "\n".join(lines), names


def edge_delays(data, case, vdd):
    """Output rising and falling delays of one inverter under test."""
    time = data["time"]
    rise = sweep.delay(time, data[f"q_{case}"], data[f"y_{case}"], vdd / 2, "fall", "rise")
    fall = sweep.delay(time, data[f"q_{case}"], data[f"y_{case}"], vdd / 2, "rise", "fall")
    return rise, fall


def input_charge(data, vdd):
    """Charge into the input of the FO4 inverter over its rising and its falling edge."""
    time = data["time"]
    current = data["i_fo4"]
    rising = sweep.crossings(time, data["q_fo4"], vdd / 2, "rise")[0]
    falling = sweep.crossings(time, data["q_fo4"], vdd / 2, "fall")[0]
    charges = []
    for centre in (rising, falling):
        window = (time > centre - 0.3e-9) & (time < centre + 0.5e-9)
        charges.append(abs(np.trapezoid(current[window], time[window])))
    return charges


def characterise(corner_name):
    vdd = sweep.supply(corner_name)
    print(f"{corner_name}: inverter Wn = {NWIDTH} um, Wp = {PWIDTH} um, L = {LENGTH} um")
    text, names = deck(vdd)
    folder = sweep.run(text, "inverter", corner_name)
    data = sweep.read_columns(folder / "inverter.txt", names)

    fo4_rise, fo4_fall = edge_delays(data, "fo4", vdd)
    print(f"  FO4 rise {fo4_rise * 1e12:.1f} ps, fall {fo4_fall * 1e12:.1f} ps")

    # Fit the slope over the loaded points only, because the unloaded delay
    # still follows the input edge and bends the line.
    means = []
    for index, load in enumerate(LOADS_FF):
        rise, fall = edge_delays(data, f"c{index}", vdd)
        means.append((rise + fall) / 2)
        print(f"  {load:4.0f} fF: rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps")
    loaded = np.array(LOADS_FF) > 0
    slope, _ = np.polyfit(np.array(LOADS_FF)[loaded], np.array(means)[loaded], 1)
    intrinsic = means[0]
    total = NWIDTH + PWIDTH

    charges = input_charge(data, vdd)
    capacitance = np.mean(charges) / vdd
    print(f"  input charge {charges[0] * 1e15:.2f} fC rising, {charges[1] * 1e15:.2f} fC falling")

    row = (NWIDTH, PWIDTH, LENGTH, fo4_rise * 1e12, fo4_fall * 1e12, intrinsic * 1e12,
           slope * 1e12, slope * 1e12 * total, capacitance * 1e15,
           capacitance * 1e15 / total)
    sweep.write_table(f"inverter_{corner_name}.csv", "inverter.py",
                      ("wn_um", "wp_um", "l_um", "fo4_rise_ps", "fo4_fall_ps", "intrinsic_ps",
                       "load_ps_per_ff", "load_ps_um_per_ff", "cin_ff", "cin_ff_per_um"),
                      [row], (".2f", ".2f", ".2f", ".2f", ".2f", ".2f", ".3f", ".3f", ".3f", ".3f"))


def main(arguments):
    for corner_name in sweep.corner_names(arguments):
        characterise(corner_name)


if __name__ == "__main__":
    main(sys.argv[1:])
