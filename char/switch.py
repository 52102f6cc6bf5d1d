"""Switch and poly resistor tables"""
import sys

import numpy as np

import sweep

WIDTH = 5.0
LENGTH = 0.15
SMALL = 0.05
LEG_RESISTOR = 1000.0
LEG_SHARE = 108.0
RESISTOR_WIDTH = 2.0
RESISTOR_LENGTHS = tuple(float(length) for length in range(2, 11))
CAPACITANCES = ("cgg", "cgso", "cgdo", "cgbo")


def switch_deck(vdd, leg_widths):
    """Both switches at 50 mV, then each in series with the leg resistor at vdd/2."""
    n50 = "@m.xn50.msky130_fd_pr__nfet_01v8"
    p50 = "@m.xp50.msky130_fd_pr__pfet_01v8"
    nleg, pleg = leg_widths
    lines = ["* Switch on-resistance", "CORNER_HEADER", "",
             f"vdd vdd 0 {vdd}",
             f"vhalf half 0 {vdd / 2}", "",
             f"vn50 dn50 0 {SMALL}",
             f"xn50 dn50 vdd 0 0 sky130_fd_pr__nfet_01v8 w={WIDTH} l={LENGTH} "
             + sweep.junctions(WIDTH),
             f"vp50 dp50 0 {vdd - SMALL}",
             f"xp50 dp50 0 vdd vdd sky130_fd_pr__pfet_01v8 w={WIDTH} l={LENGTH} "
             + sweep.junctions(WIDTH), ""]

    # add the output-stage legs, switch on the supply side of the resistor
    lines += [f"rnleg half dnleg {LEG_RESISTOR}",
              f"xnleg dnleg vdd 0 0 sky130_fd_pr__nfet_01v8 w={nleg:.2f} l={LENGTH} "
              + sweep.junctions(nleg),
              f"rpleg dpleg half {LEG_RESISTOR}",
              f"xpleg dpleg 0 vdd vdd sky130_fd_pr__pfet_01v8 w={pleg:.2f} l={LENGTH} "
              + sweep.junctions(pleg)]

    lines += ["", ".control", "set num_threads=1", "op",
              f"let n_ron_50mv = {SMALL}/abs(i(vn50))",
              f"let p_ron_50mv = {SMALL}/abs(i(vp50))",
              f"let n_cgate = {' + '.join(f'{n50}[{name}]' for name in CAPACITANCES)}",
              f"let p_cgate = {' + '.join(f'{p50}[{name}]' for name in CAPACITANCES)}",
              "let n_leg_vds = v(dnleg)",
              f"let n_leg_ron = v(dnleg)/((v(half) - v(dnleg))/{LEG_RESISTOR})",
              "let p_leg_vds = v(vdd) - v(dpleg)",
              f"let p_leg_ron = (v(vdd) - v(dpleg))/((v(dpleg) - v(half))/{LEG_RESISTOR})",
              "print n_ron_50mv p_ron_50mv n_cgate p_cgate n_leg_vds n_leg_ron p_leg_vds p_leg_ron",
              ".endc", ".end", ""]
    return "\n".join(lines)


def resistor_deck():
    lines = ["* res_high_po against length", "CORNER_HEADER", ""]
    for index, length in enumerate(RESISTOR_LENGTHS):
        lines.append(f"v{index} r{index} 0 1")
        lines.append(f"xr{index} r{index} 0 0 sky130_fd_pr__res_high_po "
                     f"w={RESISTOR_WIDTH} l={length}")
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f"let r{index} = 1/abs(i(v{index}))" for index in range(len(RESISTOR_LENGTHS))]
    lines += ["print " + " ".join(f"r{index}" for index in range(len(RESISTOR_LENGTHS))),
              ".endc", ".end", ""]
    return "\n".join(lines)


def switches(corner_name, vdd):
    names = ("n_ron_50mv", "p_ron_50mv", "n_cgate", "p_cgate",
             "n_leg_vds", "n_leg_ron", "p_leg_vds", "p_leg_ron")

    # Size each leg switch to take its share of the leg, from a first pass at 50 mV.
    folder = sweep.run(switch_deck(vdd, (WIDTH, WIDTH)), "switch", corner_name)
    first = sweep.read_values((folder / "switch.log").read_text(), names)
    widths = [round(first[f"{side}_ron_50mv"] * WIDTH / LEG_SHARE, 2) for side in "np"]
    folder = sweep.run(switch_deck(vdd, widths), "switch", corner_name)
    values = sweep.read_values((folder / "switch.log").read_text(), names)

    rows = []
    for side, device, width in zip("np", ("nfet_01v8", "pfet_01v8"), widths):
        ron = values[f"{side}_ron_50mv"] * WIDTH
        leg = values[f"{side}_leg_ron"] * width
        cgate = values[f"{side}_cgate"] / WIDTH * 1e15
        vds = values[f"{side}_leg_vds"] * 1e3
        print(f"  {device}: {ron:.0f} ohm um at 50 mV, {leg:.0f} ohm um in a leg "
              f"(W = {width} um, Vds = {vds:.0f} mV), {cgate:.3f} fF/um on")
        rows.append((device, LENGTH, ron, width, vds, leg, cgate))
    sweep.write_table(f"switch_{corner_name}.csv", "switch.py",
                      ("device", "l_um", "ron_w_50mv_ohm_um", "leg_w_um", "leg_vds_mv",
                       "ron_w_leg_ohm_um", "cgate_on_ff_per_um"),
                      rows, ("s", ".2f", ".1f", ".2f", ".1f", ".1f", ".3f"))


def resistors(corner_name):
    names = [f"r{index}" for index in range(len(RESISTOR_LENGTHS))]
    folder = sweep.run(resistor_deck(), "resistor", corner_name)
    values = sweep.read_values((folder / "resistor.log").read_text(), names)
    resistance = np.array([values[name] for name in names])
    slope, heads = np.polyfit(np.array(RESISTOR_LENGTHS), resistance, 1)
    print(f"  res_high_po w = {RESISTOR_WIDTH} um: {slope:.1f} ohm/um of l, "
          f"{heads:.1f} ohm of heads")
    rows = [(RESISTOR_WIDTH, length, value, slope, heads)
            for length, value in zip(RESISTOR_LENGTHS, resistance)]
    sweep.write_table(f"res_high_po_{corner_name}.csv", "switch.py",
                      ("w_um", "l_um", "r_ohm", "fit_ohm_per_um", "fit_heads_ohm"),
                      rows, (".2f", ".2f", ".1f", ".2f", ".1f"))


def main(arguments):
    for corner_name in sweep.corner_names(arguments):
        vdd = sweep.supply(corner_name)
        print(f"{corner_name}: switches at L = {LENGTH} um, gate at {vdd} V")
        switches(corner_name, vdd)
        resistors(corner_name)


if __name__ == "__main__":
    main(sys.argv[1:])
