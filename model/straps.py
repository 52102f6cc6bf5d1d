"""Strap resistance of the drawn output stage"""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# sky130 GDS layers
METAL1 = (68, 20)
METAL1_LABEL = (68, 5)
VIA2 = (69, 44)
METAL3 = (70, 20)
METAL4 = (71, 20)
METAL4_LABEL = (71, 5)

FIXED_LEGS = 15
THERMOMETER_LEGS = 17
HALF_GATE = 17

# Via2 cuts closer than this belong to one leg's tap; columns are 7 um apart.
TAP_GAP_UM = 1.5
GATE = re.compile(r"^gp([ud])(\d+)$")


@dataclass
class Strap:
    """One metal3 and metal4 strap, stacked and joined by via3 along its length, in um."""
    net: str
    west: float
    east: float
    widths: dict
    port: float
    taps: list


@dataclass
class Leg:
    gate: int
    pad_x: float
    supply_x: float
    weight: float


@dataclass
class Array:
    pad: Strap
    supply: Strap
    legs: list

    def legs_on(self, code):
        """Always-on legs, thermometer legs below code // 2 and the half leg on an odd code."""
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 35:
            raise ValueError(f"calibration code {code!r} outside 0..35")
        on = []
        for leg in self.legs:
            if leg.gate < 0 or (leg.gate < HALF_GATE and leg.gate < code // 2) or (leg.gate == HALF_GATE and code % 2):
                on.append(leg)
        return on


def clusters(values, gap=TAP_GAP_UM):
    """Centres of the groups of sorted values that lie within gap of their neighbours."""
    values = np.sort(np.asarray(values, dtype=float))
    if values.size == 0:
        return []
    breaks = np.flatnonzero(np.diff(values) > gap) + 1
    return [float((group[0] + group[-1]) / 2) for group in np.split(values, breaks)]


def read_layout(path):
    """Straps, taps and legs of both arrays from the drawn GDS."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no output stage GDS (make layout)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != "output_stage":
        raise ValueError(f"{path}: top cell is not output_stage alone")
    top = tops[0]
    dbu = layout.dbu

    def index(layer):
        found = layout.find_layer(*layer)
        if found is None:
            raise ValueError(f"{path}: no layer {layer[0]}/{layer[1]}")
        return found

    def labels(layer):
        texts = {}
        for shape in top.shapes(index(layer)).each():
            if shape.is_text():
                texts[shape.text_string] = (shape.text_pos.x * dbu, shape.text_pos.y * dbu)
        return texts

    def box_at(layer, point):
        region = db.Region(top.begin_shapes_rec(index(layer))).merged()
        probe = db.Point(round(point[0] / dbu), round(point[1] / dbu))
        found = [polygon for polygon in region.each() if polygon.inside(probe)]
        if len(found) != 1 or not found[0].is_box():
            raise ValueError(f"{path}: the strap at ({point[0]:.2f}, {point[1]:.2f}) um on layer "
                             f"{layer[0]}/{layer[1]} is not one rectangle")
        return found[0].bbox().to_dtype(dbu)

    cuts = [cut.bbox().to_dtype(dbu).center() for cut in db.Region(top.begin_shapes_rec(index(VIA2))).each()]
    ports = labels(METAL4_LABEL)
    gates = labels(METAL1_LABEL)

    def strap(net, side=0):
        if net not in ports:
            raise ValueError(f"{path}: no {net} label on metal4")
        point = ports[net]
        boxes = {name: box_at(layer, point) for name, layer in (("metal3", METAL3), ("metal4", METAL4))}
        if abs(boxes["metal3"].left - boxes["metal4"].left) > 0.01 or \
                abs(boxes["metal3"].right - boxes["metal4"].right) > 0.01:
            raise ValueError(f"{path}: the {net} strap's metal3 and metal4 differ in length")
        area = boxes["metal3"]
        inside = [cut.x for cut in cuts if area.left < cut.x < area.right and area.bottom < cut.y < area.top
                  and (side == 0 or cut.y * side > 0)]
        return Strap(net, area.left, area.right, {name: box.height() for name, box in boxes.items()},
                     point[0], clusters(inside))

    metal1 = db.Region(top.shapes(index(METAL1))).merged()
    arrays = {}
    for name, side, supply, letter in (("pullup", 1, "vddq", "u"), ("pulldown", -1, "vss", "d")):
        pad = strap("pad", side)
        rail = strap(supply)

        # Each labelled gate's riser and bars reach over its own switch alone.
        gated = {}
        for text, (x, y) in gates.items():
            found = GATE.match(text)
            if not found or found.group(1) != letter:
                continue
            probe = db.Point(round(x / dbu), round(y / dbu))
            wire = [polygon.bbox().to_dtype(dbu) for polygon in metal1.each() if polygon.inside(probe)]
            if len(wire) != 1:
                raise ValueError(f"{path}: gate label {text} is not on one metal1 wire")
            under = [tap for tap in rail.taps if wire[0].left <= tap <= wire[0].right]
            if len(under) != 1:
                raise ValueError(f"{path}: gate {text} reaches {len(under)} switches")
            gated[under[0]] = int(found.group(2))

        # Pair pad and supply taps column by column; the half leg's two taps are in different columns.
        legs, lone_pad, lone_supply = [], [], []
        for tap in rail.taps:
            partner = [x for x in pad.taps if abs(x - tap) < TAP_GAP_UM]
            if partner:
                legs.append(Leg(gated.get(tap, -1), partner[0], tap, 1.0))
            else:
                lone_supply.append(tap)
        lone_pad = [x for x in pad.taps if not any(abs(x - tap) < TAP_GAP_UM for tap in rail.taps)]
        if len(lone_pad) != 1 or len(lone_supply) != 1 or gated.get(lone_supply[0]) != HALF_GATE:
            raise ValueError(f"{path}: the {name} half leg's taps are not found as drawn")
        legs.append(Leg(HALF_GATE, lone_pad[0], lone_supply[0], 0.5))

        fixed = sum(leg.gate < 0 for leg in legs)
        coded = sorted(leg.gate for leg in legs if 0 <= leg.gate < HALF_GATE)
        if fixed != FIXED_LEGS or coded != list(range(THERMOMETER_LEGS)):
            raise ValueError(f"{path}: the {name} array has {fixed} always-on legs and thermometer gates "
                             f"{coded}, not {FIXED_LEGS} and 0..{THERMOMETER_LEGS - 1}")
        arrays[name] = Array(pad, rail, sorted(legs, key=lambda leg: leg.supply_x))
    return arrays


def strap_ohm(strap, taps, sheets):
    """Series resistance of a strap fed at its port, for currents drawn at the taps.

    The distributed strap is reduced to the resistance that dissipates the same power as the strap
    with the legs' currents, which to first order is the current-weighted mean of the strap's drop
    at the taps. taps holds (x in um, relative current); sheets holds ohm/sq for each layer.
    """
    taps = [(float(x), float(weight)) for x, weight in taps]
    if not taps:
        raise ValueError(f"no current drawn from the {strap.net} strap")
    if any(weight <= 0 for _, weight in taps):
        raise ValueError("tap currents must be positive")
    for x in [strap.port] + [x for x, _ in taps]:
        if not strap.west <= x <= strap.east:
            raise ValueError(f"{x:.2f} um lies off the {strap.net} strap ({strap.west:.2f} to {strap.east:.2f} um)")
    missing = [layer for layer in strap.widths if not sheets.get(layer, 0) > 0]
    if missing:
        raise ValueError(f"no positive sheet resistance for {', '.join(missing)}")

    # layers in parallel along the strap
    per_um = 1.0 / sum(width / sheets[layer] for layer, width in strap.widths.items())
    total = sum(weight for _, weight in taps)
    power = 0.0
    for direction in (1, -1):
        side = sorted((direction * (x - strap.port), weight) for x, weight in taps if direction * (x - strap.port) > 0)
        reached = 0.0
        remaining = sum(weight for _, weight in side)
        for distance, weight in side:
            power += per_um * (distance - reached) * (remaining / total) ** 2
            reached = distance
            remaining -= weight
    return power


# Every leg on draws the same current, and the half leg half of it, because the straps drop about 0.1%
# of a leg's voltage. Metal inside a column is in series with that leg alone and is left out.
def array_ohm(array, code, sheets):
    """Pad strap and supply strap resistance in series with one array at one code."""
    legs = array.legs_on(code)
    pad = strap_ohm(array.pad, [(leg.pad_x, leg.weight) for leg in legs], sheets)
    supply = strap_ohm(array.supply, [(leg.supply_x, leg.weight) for leg in legs], sheets)
    return pad, supply


# Sheet resistance at the corner, from the kit files that the corner's header includes. The kit's
# metal models sky130_fd_pr__res_generic_m3 and _m4 take rsh from sw_sky130_fd_pr__res_generic_m3_rs
# and _m4_rs in combined/continuous/parameters_res_nom.spice (0.046 ohm/sq), parameters_res_high.spice
# (0.053) and parameters_res_low.spice (0.039), with tc1 3.424e-3 and tc2 -7.739e-7 about tref 30 C
# in combined/continuous/models_resistors.spice. They are read here rather than simulated, because
# ngspice ignores the models' tref.
SHEET_MODELS = {"metal3": "sky130_fd_pr__res_generic_m3", "metal4": "sky130_fd_pr__res_generic_m4"}
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def kit_sheets(header):
    """Ohm/sq of each strap layer at the header's corner and temperature."""
    header = Path(header)
    text = header.read_text()
    params = {name.lower(): float(value) for name, value in
              re.findall(rf"^\.param\s+(\w+)\s*=\s*{NUMBER}\s*$", text, re.M | re.I)}
    temperature = re.search(rf"^\.temp\s+{NUMBER}\s*$", text, re.M | re.I)
    if temperature is None or "corner_factor" not in params:
        raise ValueError(f"{header}: no .temp or corner_factor")
    if params.get("mc_pr_switch", 0) != 0:
        raise ValueError(f"{header}: process Monte Carlo varies the metal, which the strap term does not follow")
    kit = "\n".join(Path(path).read_text() for path in
                    re.findall(r"^\.include\s+\"?([^\"\s]+)\"?", text, re.M | re.I))

    def value(pattern, what):
        found = re.findall(pattern, kit, re.M | re.I)
        if len(found) != 1:
            raise ValueError(f"{header}: {len(found)} definitions of {what} in the files it includes")
        return found[0]

    sheets = {}
    for layer, model in SHEET_MODELS.items():
        base, corner = value(rf"^\.param\s+sw_{model}_rs\s*=\s*\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*"
                             rf"{NUMBER}\s*\}}", f"the {layer} sheet resistance")
        tc1 = value(rf"^\.param\s+tc1{model}\s*=\s*{NUMBER}\s*$", f"the {layer} tc1")
        tc2 = value(rf"^\.param\s+tc2{model}\s*=\s*{NUMBER}\s*$", f"the {layer} tc2")
        tref = value(rf"^\.model\s+{model}\s+r\s.*\btref\s*=\s*{NUMBER}", f"the {layer} tref")
        rise = float(temperature.group(1)) - float(tref)
        sheet = (float(base) + params["corner_factor"] * float(corner)) * (1 + float(tc1) * rise
                                                                             + float(tc2) * rise ** 2)
        if not 0.01 < sheet < 0.2:
            raise ValueError(f"{layer} sheet resistance of {sheet} ohm/sq is no metal's")
        sheets[layer] = sheet
    return sheets
