# Strap resistance of the drawn output stage

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import straps  # noqa: E402

PITCH = 10.0
PAD_WIDTH = 7.2
SUPPLY_WIDTHS = {"vddq": 11.7, "vss": 6.0}
LENGTH = 350.0


def draw(path, missing_gate=None):
    """A small stand-in layout: 15 always-on legs, then thermometer legs 0 to 16, then the half leg's
    pad tap and its switch one column further, every tap PITCH apart from a port at x = 0."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("output_stage")
    layer = {name: layout.layer(*number) for name, number in (
        ("metal1", straps.METAL1), ("metal1_label", straps.METAL1_LABEL), ("via2", straps.VIA2),
        ("metal3", straps.METAL3), ("metal4", straps.METAL4), ("metal4_label", straps.METAL4_LABEL))}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))

    def label(name, text, x, y):
        top.shapes(layer[name]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # straps and ports
    for metal in ("metal3", "metal4"):
        box(metal, -2, -PAD_WIDTH / 2, LENGTH, PAD_WIDTH / 2)
        box(metal, -2, 12, LENGTH, 12 + SUPPLY_WIDTHS["vddq"])
        box(metal, -2, -12 - SUPPLY_WIDTHS["vss"], LENGTH, -12)
    label("metal4_label", "pad", 0, 0)
    label("metal4_label", "vddq", 0, 15)
    label("metal4_label", "vss", 0, -15)

    # legs
    for side, letter in ((1, "u"), (-1, "d")):
        for column in range(34):
            x = PITCH * (column + 1)
            if column != 33:
                box("via2", x - 0.5, side * 2.0 - 0.1, x - 0.3, side * 2.0 + 0.1)
                box("via2", x + 0.3, side * 2.0 - 0.1, x + 0.5, side * 2.0 + 0.1)
            if column != 32:
                box("via2", x - 0.1, side * 15 - 0.1, x + 0.1, side * 15 + 0.1)
            gate = column - 15 if 15 <= column < 32 else (17 if column == 33 else None)
            if gate is not None and gate != missing_gate:
                box("metal1", x - 1, side * 26, x + 3, side * 27)
                label("metal1_label", f"gp{letter}{gate}", x + 2.5, side * 26.5)
    layout.write(str(path))
    return path


def uniform_ohm(count, per_um, pitch):
    """count equal taps pitch apart from a port at one end."""
    return per_um * pitch * count * (count + 1) * (2 * count + 1) / (6 * count ** 2)


def strap(west=0.0, east=100.0, port=0.0, widths=None):
    return straps.Strap("test", west, east, widths or {"metal3": 10.0, "metal4": 10.0}, port, [])


SHEETS = {"metal3": 0.05, "metal4": 0.05}


# reduction of a distributed strap
def test_one_tap_at_the_far_end_sees_the_whole_strap():
    # two layers of 10 um at 50 mohm/sq in parallel over 100 um: 0.25 ohm
    assert straps.strap_ohm(strap(), [(100.0, 1.0)], SHEETS) == pytest.approx(0.25, rel=1e-9)


def test_uneven_layers_add_as_conductances():
    sheets = {"metal3": 0.05, "metal4": 0.025}
    assert straps.strap_ohm(strap(), [(100.0, 1.0)], sheets) == pytest.approx(100 / (200 + 400), rel=1e-9)


def test_equal_taps_reduce_to_the_current_weighted_mean():
    taps = [(25.0 * k, 1.0) for k in range(1, 5)]
    assert straps.strap_ohm(strap(), taps, SHEETS) == pytest.approx(uniform_ohm(4, 1 / 400, 25.0), rel=1e-9)
    assert straps.strap_ohm(strap(), taps, SHEETS) == pytest.approx(0.1171875, rel=1e-9)


def test_taps_on_both_sides_of_the_port():
    found = straps.strap_ohm(strap(west=-100.0, port=0.0), [(-100.0, 1.0), (100.0, 1.0)], SHEETS)
    assert found == pytest.approx(0.125, rel=1e-9)


def test_heavier_tap_near_the_port_lowers_the_strap():
    near = straps.strap_ohm(strap(), [(10.0, 3.0), (100.0, 1.0)], SHEETS)
    far = straps.strap_ohm(strap(), [(10.0, 1.0), (100.0, 3.0)], SHEETS)
    assert near < far


@pytest.mark.parametrize("taps, sheets", [
    ([], SHEETS),
    ([(120.0, 1.0)], SHEETS),
    ([(50.0, 0.0)], SHEETS),
    ([(50.0, 1.0)], {"metal3": 0.05}),
    ([(50.0, 1.0)], {"metal3": 0.05, "metal4": 0.0}),
])
def test_bad_strap_inputs_fail(taps, sheets):
    with pytest.raises(ValueError):
        straps.strap_ohm(strap(), taps, sheets)


# geometry read from a GDS
def test_layout_reading_known_geometry(tmp_path):
    arrays = straps.read_layout(draw(tmp_path / "stage.gds"))
    for name, supply in (("pullup", "vddq"), ("pulldown", "vss")):
        array = arrays[name]
        print(f"{name}: pad {array.pad.widths}, {array.supply.net} {array.supply.widths}, {len(array.legs)} legs")
        assert array.pad.widths == pytest.approx({"metal3": PAD_WIDTH, "metal4": PAD_WIDTH})
        assert array.supply.net == supply
        assert array.supply.widths["metal3"] == pytest.approx(SUPPLY_WIDTHS[supply])
        assert (array.pad.west, array.pad.east, array.pad.port) == pytest.approx((-2.0, LENGTH, 0.0))
        half = [leg for leg in array.legs if leg.gate == straps.HALF_GATE]
        assert len(half) == 1 and half[0].weight == 0.5
        assert (half[0].pad_x, half[0].supply_x) == pytest.approx((330.0, 340.0), abs=1e-6)
        gates = {leg.gate: leg.supply_x for leg in array.legs}
        assert gates[0] == pytest.approx(160.0) and gates[16] == pytest.approx(320.0)


def test_legs_on_follow_the_code(tmp_path):
    array = straps.read_layout(draw(tmp_path / "stage.gds"))["pullup"]
    assert len(array.legs_on(0)) == 15
    assert sorted(leg.gate for leg in array.legs_on(5)) == [-1] * 15 + [0, 1, 17]
    assert sum(leg.weight for leg in array.legs_on(35)) == 32.5
    with pytest.raises(ValueError):
        array.legs_on(36)


def test_array_known_answer_at_code_0(tmp_path):
    arrays = straps.read_layout(draw(tmp_path / "stage.gds"))
    for name, supply in (("pullup", "vddq"), ("pulldown", "vss")):
        pad, rail = straps.array_ohm(arrays[name], 0, SHEETS)
        expected_pad = uniform_ohm(15, 0.05 / (2 * PAD_WIDTH), PITCH)
        expected_rail = uniform_ohm(15, 0.05 / (2 * SUPPLY_WIDTHS[supply]), PITCH)
        print(f"{name}: pad strap {pad:.5f} ohm, supply strap {rail:.5f} ohm")
        assert pad == pytest.approx(expected_pad, rel=1e-3)
        assert rail == pytest.approx(expected_rail, rel=1e-3)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        straps.read_layout(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    with pytest.raises(ValueError):
        straps.read_layout(path)


def test_layout_missing_a_gate_fails(tmp_path):
    with pytest.raises(ValueError):
        straps.read_layout(draw(tmp_path / "stage.gds", missing_gate=7))


# sheet resistance from the kit's metal models
def kit_header(folder, temp=30.0, corner_factor=1, metal4_base=0.046, extra=""):
    """A corner header that includes stand-in kit files in the kit's own form."""
    folder = Path(folder)
    parameters = folder / "parameters_res_high.spice"
    parameters.write_text(
        ".param sw_sky130_fd_pr__res_generic_m3_rs = {0.046+corner_factor*0.006999999999999999}"
        " + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)\n"
        f".param sw_sky130_fd_pr__res_generic_m4_rs = {{{metal4_base}+corner_factor*0.007}}"
        " + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)\n")
    models = folder / "models_resistors.spice"
    lines = []
    for layer in ("m3", "m4"):
        model = f"sky130_fd_pr__res_generic_{layer}"
        lines += [f".param   tc1{model}=   3.424e-3", f".param   tc2{model}=  -7.739e-7",
                  f".model {model} r tc1 = {{tc1{model}}} tc2 = {{tc2{model}}} rsh = {{sw_{model}_rs}} tref = 30"]
    models.write_text("\n".join(lines) + "\n")
    header = folder / "header.spice"
    header.write_text(f"* stand-in corner\n.param MC_PR_SWITCH=0\n.param corner_factor={corner_factor}\n"
                      f".include {parameters}\n.include {models}\n{extra}.temp {temp}\n.param vdd=1.8\n")
    return header


def test_sheets_at_the_model_reference_temperature(tmp_path):
    sheets = straps.kit_sheets(kit_header(tmp_path, metal4_base=0.029))
    print(f"sheets {sheets}")
    assert sheets["metal3"] == pytest.approx(0.053, rel=1e-9)
    assert sheets["metal4"] == pytest.approx(0.036, rel=1e-9)


def test_sheets_follow_temperature_and_corner(tmp_path):
    hot = straps.kit_sheets(kit_header(tmp_path, temp=125.0))["metal3"]
    assert hot == pytest.approx(0.053 * (1 + 3.424e-3 * 95 - 7.739e-7 * 95 ** 2), rel=1e-9)
    assert hot == pytest.approx(0.06987, rel=1e-4)
    low = straps.kit_sheets(kit_header(tmp_path, corner_factor=-1))["metal3"]
    assert low == pytest.approx(0.039, rel=1e-9)


def test_sheets_without_the_kit_files_fail(tmp_path):
    header = kit_header(tmp_path)
    (tmp_path / "parameters_res_high.spice").unlink()
    with pytest.raises(FileNotFoundError):
        straps.kit_sheets(header)


@pytest.mark.parametrize("extra", [".param sw_sky130_fd_pr__res_generic_m3_rs = {0.05}\n",
                                   ".param MC_PR_SWITCH=1\n"])
def test_sheets_from_a_garbled_or_varied_kit_fail(tmp_path, extra):
    header = kit_header(tmp_path)
    if extra.startswith(".param sw"):
        with open(tmp_path / "parameters_res_high.spice", "a") as handle:
            handle.write(extra.replace("{0.05}", "{0.05+corner_factor*0.1}"))
    else:
        header.write_text(header.read_text().replace(".param MC_PR_SWITCH=0\n", extra))
    with pytest.raises(ValueError):
        straps.kit_sheets(header)


def test_sheets_of_a_header_without_temperature_fail(tmp_path):
    header = kit_header(tmp_path)
    header.write_text(header.read_text().replace(".temp 30.0\n", ""))
    with pytest.raises(ValueError):
        straps.kit_sheets(header)
