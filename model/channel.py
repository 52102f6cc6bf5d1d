"""Channel models"""
import math
import sys
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, nnls
from skrf.circuit import Circuit
from skrf.media import DefinedGammaZ0, DistributedCircuit
from skrf.network import cascade_list

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
RUNS = ROOT / "runs" / "channel"

# cross-section, per metre
Z0 = 45.0
EPS_EFF = 3.4
V = 299792458.0 / np.sqrt(EPS_EFF)
L0 = Z0 / V
C0 = 1.0 / (Z0 * V)
R_DC = 10.0
TAN_DELTA = 0.02

# Coupling to each neighbour, lumped into an LC section over the first fourteenth
# of the route. K_L sets 2.0% far-end crosstalk at the long channel's receiver
# (80 ps edge, 45 ohm at every end), found with fit_coupling.
K_L = 0.1164
CAPACITIVE_SHARE = 0.5
COUPLED_FRACTION = 1 / 14
SECTION_DELAY = 20e-12

# pads
C_PAD = 200e-15
Z_PORT = 45.0

# causal fits of the skin and dielectric terms
SKIN_CORNERS = (50e6, 300e6, 2e9, 15e9)
DIELECTRIC_CORNERS = (60e6, 1e9, 15e9)
SKIN_BAND = (10e6, 20e9)
DIELECTRIC_BAND = (20e6, 20e9)

# fitted loss network
LOSS_CORNERS = tuple(np.geomspace(30e6, 30e9, 7))
LOSS_BAND = (10e6, 8e9)
SIGNAL_BAND = 2e9
SIGNAL_WEIGHT = 3.0

F_NYQUIST = 800e6
UI = 625e-12
IMPEDANCE_BAND = (100e6, 1.6e9)

DQ_LINES = ("agg1", "dq", "agg2")
STROBE_LINES = ("dqs_t", "dqs_c")
PORT_ORDER = ("dq", "dqs_t", "dqs_c", "agg1", "agg2")


@dataclass(frozen=True)
class Channel:
    name: str
    length: float
    r_skin: float
    target_db: float
    loss_sections: int

    @property
    def delay(self):
        return self.length / V

    @property
    def coupled_length(self):
        return self.length * COUPLED_FRACTION

    @property
    def sections(self):
        return math.ceil(self.coupled_length / V / SECTION_DELAY)


# Skin resistance at 1 GHz (ohm/m) sets 8.0 and 3.0 dB at 800 MHz, found with fit_skin.
# The long route's is higher because it also carries the connector and module vias.
# Each loss section takes at most about 1.5 dB at 800 MHz, because one bridged-T
# section cannot follow the line's excess phase once it nears 90 degrees.
LONG = Channel("channel_long", 0.7, 99.05, -8.0, 6)
SHORT = Channel("channel_short", 0.3, 80.02, -3.0, 2)
CHANNELS = {"long": LONG, "short": SHORT}


@cache
def skin_branches(r_skin):
    """R and L per metre of each parallel R-L branch in the series arm."""
    f = np.geomspace(*SKIN_BAND, 300)
    target = r_skin * np.sqrt(f / 1e9) * (1 + 1j)
    columns = []
    for corner in SKIN_CORNERS:
        x = 1j * f / corner
        columns.append(x / (1 + x))
    basis = np.array(columns).T / np.abs(target)[:, None]
    goal = target / np.abs(target)
    resistance, _ = nnls(np.vstack([basis.real, basis.imag]), np.concatenate([goal.real, goal.imag]))
    inductance = resistance / (2 * np.pi * np.array(SKIN_CORNERS))
    return resistance, inductance


@cache
def dielectric_branches():
    """R and C per metre of each series R-C branch in the shunt arm."""
    f = np.geomspace(*DIELECTRIC_BAND, 200)
    omega = 2 * np.pi * f
    target = omega * C0 * TAN_DELTA
    tau = 1 / (2 * np.pi * np.array(DIELECTRIC_CORNERS))
    basis = np.array([(omega**2 * t) / (1 + (omega * t) ** 2) for t in tau]).T / target[:, None]
    capacitance, _ = nnls(basis, np.ones_like(f))
    return tau / np.maximum(capacitance, 1e-30), capacitance


def rlgc(f, channel, r_skin=None):
    """Series impedance and shunt admittance per metre."""
    r_skin = channel.r_skin if r_skin is None else r_skin
    f = np.maximum(np.asarray(f, dtype=float), 1.0)
    s = 2j * np.pi * f
    z = R_DC + s * L0
    for r, l in zip(*skin_branches(r_skin)):
        z = z + r * s * l / (r + s * l)
    y = s * C0
    for r, c in zip(*dielectric_branches()):
        y = y + s * c / (1 + s * r * c)
    return z, y


# lines through scikit-rf

def band(f):
    """scikit-rf frequency grid, with DC moved to 1 Hz."""
    return skrf.Frequency.from_f(np.maximum(np.atleast_1d(np.asarray(f, dtype=float)), 1.0), unit="Hz")


def rlgc_media(grid, resistance, inductance, conductance, capacitance):
    """Line of per-metre R, L, G and C, scalars or arrays over the grid, between 45 ohm ports."""
    return DistributedCircuit(grid, z0_port=Z_PORT, R=resistance, L=inductance, G=conductance, C=capacitance)


def fitted_media(f, channel, r_skin=None):
    """The line of the causal skin and dielectric branches, which the loss network follows."""
    grid = band(f)
    z, y = rlgc(grid.f, channel, r_skin)
    return rlgc_media(grid, z.real, z.imag / grid.w, y.real, y.imag / grid.w)


def constants_media(f, channel):
    """The constants read as a textbook line.

    Skin resistance grows with the square root of frequency on top of the DC resistance and brings
    an equal internal reactance, and G follows the loss tangent. The causal branch fits depart
    from these closed forms, so this line is lossier than the fitted one."""
    grid = band(f)
    skin = channel.r_skin * np.sqrt(grid.f / 1e9)
    return rlgc_media(grid, R_DC + skin, L0 + skin / grid.w, grid.w * C0 * TAN_DELTA, C0)


def _entry(network, f, row, column):
    return network.s[:, row, column].reshape(np.shape(f))


def s21(f, channel, r_skin=None):
    """S21 of the fitted line alone between 45 ohm ports."""
    return _entry(fitted_media(f, channel, r_skin).line(channel.length, "m"), f, 1, 0)


def s11(f, channel):
    """S11 of the fitted line alone between 45 ohm ports."""
    return _entry(fitted_media(f, channel).line(channel.length, "m"), f, 0, 0)


def characteristic_impedance(f, channel):
    return fitted_media(f, channel).z0_characteristic.reshape(np.shape(f))


def fit_skin(channel):
    """Skin resistance at 1 GHz that gives the channel's loss at 800 MHz."""
    return brentq(lambda r: db(s21(F_NYQUIST, channel, r)) - channel.target_db, 1.0, 3000.0)


def db(x):
    return 20 * np.log10(np.abs(x))


# loss network

def _loss_basis(f):
    f = np.atleast_1d(f)
    x = 1j * f[:, None] / np.array(LOSS_CORNERS)[None, :]
    return np.hstack([2j * np.pi * f[:, None] * 1e-9, x / (1 + x)])


def _series_s21(channel):
    """S21 of the line's DC resistance, placed as a half at each end."""
    return 2 * Z_PORT / (2 * Z_PORT + R_DC * channel.length)


@cache
def loss_network(channel):
    """Bridging arm of one constant-resistance bridged-T section.

    Returns the series inductance and the R and L of each parallel R-L branch.
    `loss_sections` equal sections in cascade, with the DC resistance at the ends,
    give S21 of the line with its delay taken out. The arm has no series resistor,
    so the shunt arm has no path to ground at DC."""
    f = np.geomspace(*LOSS_BAND, 400)
    target = s21(f, channel) * np.exp(2j * np.pi * f * channel.delay) / _series_s21(channel)
    phase = np.unwrap(np.angle(target))
    share = np.exp((np.log(np.abs(target)) + 1j * phase) / channel.loss_sections)
    bridge = Z_PORT * (1 / share - 1)
    weight = np.where(f < SIGNAL_BAND, SIGNAL_WEIGHT, 1.0) / np.abs(Z_PORT + bridge)
    basis = _loss_basis(f) * weight[:, None]
    goal = bridge * weight
    coefficients, _ = nnls(np.vstack([basis.real, basis.imag]), np.concatenate([goal.real, goal.imag]))

    # scale the arm so that the cascade meets the loss at 800 MHz exactly
    def error(scale):
        fitted = network_s21(F_NYQUIST, channel, scale * coefficients)[0] * _series_s21(channel)
        return float(db(fitted) - db(s21(F_NYQUIST, channel)))

    coefficients = coefficients * brentq(error, 0.5, 2.0)
    inductance = coefficients[0] * 1e-9
    branch_r = coefficients[1:]
    branch_l = branch_r / (2 * np.pi * np.array(LOSS_CORNERS))
    keep = branch_r > 1e-3
    return inductance, branch_r[keep], branch_l[keep], coefficients


def network_s21(f, channel, coefficients=None):
    """S21 of the cascaded loss sections between 45 ohm ports."""
    coefficients = loss_network(channel)[3] if coefficients is None else coefficients
    return (Z_PORT / (Z_PORT + _loss_basis(f) @ coefficients)) ** channel.loss_sections


# netlist through scikit-rf

def loss_section_network(grid, channel):
    """One loss section from the elements that the writer places."""
    s = 2j * np.pi * grid.f
    inductance, branch_r, branch_l, _ = loss_network(channel)
    square = Z_PORT**2
    bridge = s * inductance + sum(r * s * l / (r + s * l) for r, l in zip(branch_r, branch_l))
    shunt = 1 / (s * inductance / square + sum(1 / (square / r + square / (s * l)) for r, l in zip(branch_r, branch_l)))

    # connect the arms
    first = Circuit.SeriesImpedance(grid, Z_PORT, "first", z0=Z_PORT)
    second = Circuit.SeriesImpedance(grid, Z_PORT, "second", z0=Z_PORT)
    bridging = Circuit.SeriesImpedance(grid, bridge, "bridging", z0=Z_PORT)
    dual = Circuit.SeriesImpedance(grid, shunt, "dual", z0=Z_PORT)
    ground = Circuit.Ground(grid, "ground", z0=Z_PORT)
    start = Circuit.Port(grid, "start", z0=Z_PORT)
    end = Circuit.Port(grid, "end", z0=Z_PORT)
    connections = [
        [(start, 0), (first, 0), (bridging, 0)],
        [(first, 1), (second, 0), (dual, 0)],
        [(dual, 1), (ground, 0)],
        [(second, 1), (bridging, 1), (end, 0)],
    ]
    return Circuit(connections).network


def netlist_network(f, channel):
    """The generated line as a scikit-rf cascade: DC resistance, T line, loss sections,
    coupled section and DC resistance, between 45 ohm ports."""
    grid = band(f)
    ports = DefinedGammaZ0(grid, z0=Z_PORT)
    half = ports.resistor(R_DC * channel.length / 2)
    delay = DefinedGammaZ0(grid, z0=Z0, z0_port=Z_PORT, gamma=1j * grid.w / V)
    step = channel.coupled_length / channel.sections
    cell = ports.shunt_capacitor(C0 * step / 2) ** ports.inductor(L0 * step) ** ports.shunt_capacitor(C0 * step / 2)
    parts = ([half, delay.line(channel.length - channel.coupled_length, "m")]
             + [loss_section_network(grid, channel)] * channel.loss_sections + [cell] * channel.sections + [half])
    return cascade_list(parts)


# SPICE writer

def _value(x):
    return f"{x:.6g}"


def _loss_section(prefix, index, start, end, vss, channel):
    """One constant-resistance bridged-T section: 45 ohm into 45 ohm at every frequency."""
    inductance, branch_r, branch_l, _ = loss_network(channel)
    name = f"{prefix}_{index}"
    middle = f"{prefix}_m{index}"
    out = [f"rt_{name}_a {start} {middle} {_value(Z_PORT)}",
           f"rt_{name}_b {middle} {end} {_value(Z_PORT)}"]

    # bridging arm
    chain = [start] + [f"{prefix}_x{index}_{k}" for k in range(len(branch_r))] + [end]
    out.append(f"lx_{name} {chain[0]} {chain[1]} {_value(inductance)}")
    for k, (r, l) in enumerate(zip(branch_r, branch_l)):
        out.append(f"rx_{name}_{k} {chain[k + 1]} {chain[k + 2]} {_value(r)}")
        out.append(f"lx_{name}_{k} {chain[k + 1]} {chain[k + 2]} {_value(l)}")

    # shunt arm, the dual of the bridging arm
    square = Z_PORT**2
    out.append(f"cy_{name} {middle} {vss} {_value(inductance / square)}")
    for k, (r, l) in enumerate(zip(branch_r, branch_l)):
        node = f"{prefix}_y{index}_{k}"
        out.append(f"ry_{name}_{k} {middle} {node} {_value(square / r)}")
        out.append(f"cy_{name}_{k} {node} {vss} {_value(l / square)}")
    return out


def _line(prefix, a, b, vss, channel, neighbours, k_c=0.0):
    """Half the DC resistance, the delay as a T line, the loss sections, the coupled
    LC section and the other half of the DC resistance."""
    stages = [f"{prefix}_t{j}" for j in range(channel.loss_sections + 1)]
    out = [f"r_{prefix}_a {a} {prefix}_r {_value(R_DC * channel.length / 2)}"]

    # Raise rel on the T line, because at its default it cuts the time step at every
    # bend of its delayed input, which doubled the time points of a channel deck.
    delay = channel.delay - channel.coupled_length / V
    out.append(f"t_{prefix} {prefix}_r {vss} {stages[0]} {vss} z0={_value(Z0)} td={_value(delay)} rel=10")
    for j in range(channel.loss_sections):
        out += _loss_section(prefix, j, stages[j], stages[j + 1], vss, channel)

    # Place the coupled section after the loss, because a lossless LC ladder rings at its
    # cutoff on the driver's own edges and then sets the time step of the whole deck.
    step = channel.coupled_length / channel.sections
    nodes = [stages[-1]] + [f"{prefix}_{k}" for k in range(1, channel.sections + 1)]
    for k in range(1, channel.sections + 1):
        out.append(f"l_{prefix}_{k} {nodes[k - 1]} {nodes[k]} {_value(L0 * step)}")
    for k, node in enumerate(nodes):
        share = step * (0.5 if k in (0, channel.sections) else 1.0)
        out.append(f"c_{prefix}_{k} {node} {vss} {_value(C0 * share * (1 - k_c * len(neighbours)))}")
    out.append(f"r_{prefix}_b {nodes[-1]} {b} {_value(R_DC * channel.length / 2)}")
    return nodes, out


def _coupled_group(lines, channel, vss, k_l=None):
    """Lines side by side, each coupled to the next over the coupled section."""
    k_l = K_L if k_l is None else k_l
    k_c = CAPACITIVE_SHARE * k_l
    out = []
    nodes = {}
    for index, line in enumerate(lines):
        neighbours = [other for other in lines[max(index - 1, 0) : index + 2] if other != line]
        nodes[line], elements = _line(line, f"a_{line}", f"b_{line}", vss, channel, neighbours, k_c)
        out += [f"* {line}"] + elements
    step = channel.coupled_length / channel.sections
    for first, second in zip(lines, lines[1:]):
        out.append(f"* coupling {first} to {second}")
        for k in range(1, channel.sections + 1):
            out.append(f"k_{first}_{second}_{k} l_{first}_{k} l_{second}_{k} {_value(k_l)}")
        for k, (node_1, node_2) in enumerate(zip(nodes[first], nodes[second])):
            share = step * (0.5 if k in (0, channel.sections) else 1.0)
            out.append(f"cm_{first}_{second}_{k} {node_1} {node_2} {_value(k_c * C0 * share)}")
    return out


def spice_text(channel, k_l=None):
    ports = " ".join(f"a_{line}" for line in PORT_ORDER) + " " + " ".join(f"b_{line}" for line in PORT_ORDER)
    _, line_only = _line("line", "a", "b", "vss", channel, [])
    text = [
        f"* {channel.name.split('_')[1].capitalize()} channel",
        "* Generated by model/channel.py (python model/channel.py write). Do not edit.",
        f"* {channel.length * 1e3:.0f} mm, {channel.delay * 1e12:.0f} ps, {channel.target_db:.1f} dB at 800 MHz"
        f" between 45 ohm ports, {channel.sections} coupled sections, {channel.loss_sections} loss sections",
        "",
        f".subckt {channel.name} {ports} vss",
        "",
    ]
    text += _coupled_group(DQ_LINES, channel, "vss", k_l) + [""]
    text += _coupled_group(STROBE_LINES, channel, "vss", k_l) + [""]
    text.append("* pad and ESD capacitance")
    for line in PORT_ORDER:
        for end in "ab":
            text.append(f"cpad_{end}_{line} {end}_{line} vss {_value(C_PAD)}")
    text += [f".ends {channel.name}", "", f".subckt {channel.name}_line a b vss"] + line_only
    text += [f".ends {channel.name}_line", ""]
    return "\n".join(text)


def write():
    for channel in CHANNELS.values():
        path = BENCHES / f"{channel.name}.sp"
        path.write_text(spice_text(channel))
        print(f"wrote {path.relative_to(ROOT)}")


# pulse response from S21

def pulse_response(transfer, start=100e-12, width=UI, edge=50e-12, step=1e-12, span=20e-9):
    """Response to a pulse of unit height with linear edges through `transfer(f)`, from
    scikit-rf's impulse response of the transfer times the pulse's spectrum.

    `width` is taken between the 50% points. The transfer is the far-end voltage over the source
    EMF, so a matched lossless line gives half the pulse height."""
    if width <= 0 or edge <= 0 or step <= 0 or span <= 0:
        raise ValueError("pulse width, edge, step and span must be positive")
    count = int(round(span / step))

    # Take an odd record of twice the span, because scikit-rf spaces an even record's time axis
    # slightly wider than the step. The record is centred on zero, so its second half is the span.
    points = 2 * count + 1
    grid = skrf.Frequency.from_f(np.arange(count + 1) / (points * step), unit="Hz")
    h = np.asarray(transfer(grid.f), dtype=complex)
    if h.shape != grid.f.shape or not np.all(np.isfinite(h)):
        raise ValueError("transfer function gave no finite value at every frequency")

    # trapezoid as a rectangle smeared by its edge
    centre = start + edge / 2 + width / 2
    spectrum = width * np.sinc(grid.f * width) * np.sinc(grid.f * edge) * np.exp(-2j * np.pi * grid.f * centre)
    t, v = skrf.Network(frequency=grid, s=h * spectrum, z0=Z_PORT).impulse_response(window=None)
    return t[count : points - 1], np.real(v[count : points - 1]) / step


def model_pulse(channel, **options):
    return pulse_response(lambda f: s21(f, channel) / 2, **options)


def peak(t, v):
    """Signed value of largest magnitude and its time, refined by a parabola."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 3 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise ValueError("peak needs at least three finite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    index = int(np.argmax(np.abs(v)))
    if 0 < index < len(v) - 1:
        y0, y1, y2 = v[index - 1 : index + 2]
        curvature = y0 - 2 * y1 + y2
        if curvature != 0:
            shift = 0.5 * (y0 - y2) / curvature
            if abs(shift) < 1:
                step = 0.5 * (t[index + 1] - t[index - 1])
                return y1 - 0.25 * (y0 - y2) * shift, t[index] + shift * step
    return v[index], t[index]


def main_cursor(t, v):
    """Peak of a positive pulse and the midpoint of its two half-peak crossings.

    The midpoint is the cursor time, because a flat-topped response has no
    well-defined peak time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    height, _ = peak(t, v)
    if height <= 0:
        raise ValueError("pulse response has no positive peak")
    above = np.flatnonzero(v >= height / 2)
    first, last = above[0], above[-1]
    if first == 0 or last == len(v) - 1:
        raise ValueError("pulse response does not start and end below half its peak")
    rise = np.interp(height / 2, v[first - 1 : first + 1], t[first - 1 : first + 1])
    fall = np.interp(height / 2, v[last + 1 : last - 1 : -1], t[last + 1 : last - 1 : -1])
    return height, 0.5 * (rise + fall)


# ngspice

def run_deck(deck, folder, name="deck"):
    """Write one deck, run it through the project's ngspice runner and return its CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    text = spice.run(path, folder / f"{name}.log")

    # Fail on any warning as well, because a passive deck has no reason to print one.
    complaints = [line for line in text.lower().splitlines() if "error" in line or "warning" in line]
    if complaints:
        raise spice.SimulationError(f"ngspice complained on {path}: {complaints[:3]}")
    return spice.last_cpu()


def _include(channel, netlist=None):
    return f".include {netlist or BENCHES / (channel.name + '.sp')}"


def ac_deck(channel, start=50e6, stop=10e9, points=1991):
    return f"""* {channel.name} line S-parameters, driven from each end
{_include(channel)}
vs src 0 dc 0 ac 1
rs src a {Z_PORT}
xline a b 0 {channel.name}_line
rl b 0 {Z_PORT}
vr src_r 0 dc 0 ac 1
rs_r src_r b_r {Z_PORT}
xback a_r b_r 0 {channel.name}_line
rl_r a_r 0 {Z_PORT}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin {points} {start:.6g} {stop:.6g}
let s11_re = real(2*v(a)-1)
let s11_im = imag(2*v(a)-1)
let s21_re = real(2*v(b))
let s21_im = imag(2*v(b))
let s12_re = real(2*v(a_r))
let s12_im = imag(2*v(a_r))
let s22_re = real(2*v(b_r)-1)
let s22_im = imag(2*v(b_r)-1)
wrdata sparameters.txt s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im
.endc
.end
"""


def ngspice_sparameters(channel, folder):
    """Two-port S-parameters of the committed line between 45 ohm ports from an ngspice AC run."""
    folder = Path(folder)
    run_deck(ac_deck(channel), folder, "ac")
    entries = ("s11", "s21", "s12", "s22")
    names = ["frequency"] + [f"{name}_{part}" for name in entries for part in ("re", "im")]
    data = measure.read_wrdata(folder / "sparameters.txt", names)
    s = np.empty((len(data["frequency"]), 2, 2), dtype=complex)
    for name in entries:
        s[:, int(name[1]) - 1, int(name[2]) - 1] = data[f"{name}_re"] + 1j * data[f"{name}_im"]
    grid = skrf.Frequency.from_f(data["frequency"], unit="Hz")
    return skrf.Network(frequency=grid, s=s, z0=Z_PORT, name=channel.name)


# named figures

def _index(network, f):
    index = int(np.argmin(np.abs(network.f - f)))
    if abs(network.f[index] - f) > 1e3:
        raise ValueError(f"no point at {f / 1e6:g} MHz")
    return index


def netlist_figures(network, channel):
    """Loss and impedance of the netlist as simulated, from its two-port S-parameters.

    The impedance is the image impedance at both ends, the square root of the product of the
    open- and short-circuit input impedances, of the T line, loss sections and coupled section.
    The two DC resistors are de-embedded first, because they are the route's resistance lumped in
    series. The input impedance with the far end matched includes them."""
    inside = (network.f >= IMPEDANCE_BAND[0]) & (network.f <= IMPEDANCE_BAND[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("no points from 100 MHz to 1.6 GHz")
    loss = -db(network.s[_index(network, F_NYQUIST), 1, 0])

    # de-embed the DC resistors
    half = DefinedGammaZ0(network.frequency, z0=Z_PORT).resistor(R_DC * channel.length / 2)
    inner = half.inv ** network ** half.inv
    image = np.abs(np.sqrt([inner.z[inside, k, k] / inner.y[inside, k, k] for k in (0, 1)]))
    matched = np.abs(network.s11.z[inside, 0, 0])
    return {
        "netlist_loss_800mhz_db": loss,
        "netlist_zc_ohm_min": image.min(),
        "netlist_zc_ohm_max": image.max(),
        "netlist_zin_ohm_min": matched.min(),
        "netlist_zin_ohm_max": matched.max(),
    }


def line_figures(media, channel, name):
    """Loss at 800 MHz and |Zc| from 100 MHz to 1.6 GHz of a line from `media(f, channel)`."""
    loss = -db(media(F_NYQUIST, channel).line(channel.length, "m").s[0, 1, 0])
    impedance = np.abs(media(np.geomspace(*IMPEDANCE_BAND, 200), channel).z0_characteristic)
    return {
        f"{name}_loss_800mhz_db": loss,
        f"{name}_zc_ohm_min": impedance.min(),
        f"{name}_zc_ohm_max": impedance.max(),
    }


def constants_figures(channel):
    return line_figures(constants_media, channel, "constants")


def fitted_figures(channel):
    return line_figures(fitted_media, channel, "fitted")


def pulse_deck(channel, start=100e-12, width=UI, edge=50e-12, stop=10e-9):
    return f"""* {channel.name} pulse response
{_include(channel)}
vs src 0 pwl(0 0 {start:.6g} 0 {start + edge:.6g} 1 {start + width:.6g} 1 {start + width + edge:.6g} 0)
rs src a {Z_PORT}
xline a b 0 {channel.name}_line
rl b 0 {Z_PORT}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1p {stop:.6g} 0 1p
wrdata pulse.txt v(b)
.endc
.end
"""


def ngspice_pulse(channel, folder, **options):
    folder = Path(folder)
    run_deck(pulse_deck(channel, **options), folder, "pulse")
    data = measure.read_wrdata(folder / "pulse.txt", ["time", "v(b)"])
    return data["time"], data["v(b)"]


def _terminated(channel, driven, sources):
    """Every line of the channel through 45 ohm at both ends, `driven` from `sources`."""
    out = ["x1 " + " ".join(f"a_{line}" for line in PORT_ORDER) + " "
           + " ".join(f"b_{line}" for line in PORT_ORDER) + f" 0 {channel.name}"]
    for line in PORT_ORDER:
        if line in driven:
            out.append(f"v_{line} s_{line} 0 {sources[line]}")
            out.append(f"rs_{line} s_{line} a_{line} {Z_PORT}")
        else:
            out.append(f"rs_{line} a_{line} 0 {Z_PORT}")
        out.append(f"rl_{line} b_{line} 0 {Z_PORT}")
    return "\n".join(out)


def crosstalk_deck(channel, aggressor="agg1", edge=80e-12, start=100e-12, stop=14e-9, netlist=None):
    source = f"pwl(0 0 {start:.6g} 0 {start + edge:.6g} 1)"
    return f"""* {channel.name} far-end crosstalk from {aggressor}
{_include(channel, netlist)}
{_terminated(channel, [aggressor], {aggressor: source})}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1p {stop:.6g} 0 2p
wrdata crosstalk.txt v(b_dq) v(b_{aggressor})
.endc
.end
"""


def ngspice_crosstalk(channel, folder, aggressor="agg1", **options):
    """Far-end crosstalk peak on dq over the settled swing at the aggressor's own far end."""
    folder = Path(folder)
    run_deck(crosstalk_deck(channel, aggressor, **options), folder, "crosstalk")
    data = measure.read_wrdata(folder / "crosstalk.txt", ["time", "v(b_dq)", f"v(b_{aggressor})"])
    return crosstalk_ratio(data["time"], data["v(b_dq)"], data[f"v(b_{aggressor})"])


def crosstalk_ratio(t, victim, aggressor):
    swing = aggressor[-1] - aggressor[0]
    if abs(swing) < 1e-6:
        raise ValueError("aggressor has no swing")
    value, _ = peak(t, victim)
    return value / swing


def prbs7(seed, count):
    """PRBS7 from its first new bit on, which skips the seed's own seven bits."""
    return [int(bit) for bit in measure.prbs7(count + 7, seed & 0x7F)[7:]]


def _pwl(bits, edge, unit=UI, high=1.0):
    points = ["0 0"]
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            t = 100e-12 + index * unit
            points.append(f"{t:.6g} {level * high:.6g} {t + edge:.6g} {bit * high:.6g}")
            level = bit
    return "pwl(" + " ".join(points) + ")"


def cost_deck(channel, stop=10e-9, edge=50e-12, step=5e-12, netlist=None):
    count = int(stop / UI)
    seeds = dict(zip(PORT_ORDER, (0x5A, 0x33, 0x33, 0x0F, 0x71)))
    sources = {line: _pwl(prbs7(seed, count), edge) for line, seed in seeds.items()}
    sources["dqs_c"] = _pwl([1 - bit for bit in prbs7(seeds["dqs_t"], count)], edge)
    return f"""* {channel.name} CPU time of a transient
{_include(channel, netlist)}
{_terminated(channel, PORT_ORDER, sources)}
.control
set num_threads=1
save b_dq b_dqs_t b_dqs_c
tran {step:.6g} {stop:.6g}
let points = length(time)
echo "time_points = $&points"
.endc
.end
"""


# coupling fit

def fit_coupling(target=0.02, steps=6):
    """K_L for the far-end crosstalk target on the long channel, by the secant rule."""
    folder = RUNS / "coupling"
    folder.mkdir(parents=True, exist_ok=True)

    def crosstalk(k_l):
        netlist = folder / f"{LONG.name}.sp"
        netlist.write_text(spice_text(LONG, k_l))
        ratio = abs(ngspice_crosstalk(LONG, folder, netlist=netlist))
        print(f"  K_L {k_l:.4f}: far-end crosstalk {100 * ratio:.3f}%")
        return ratio

    points = [(k_l, crosstalk(k_l)) for k_l in (0.1, 0.2)]
    for _ in range(steps):
        (k_1, x_1), (k_2, x_2) = points[-2:]
        if abs(x_2 - target) < 1e-5 or x_2 == x_1:
            break
        k_l = k_2 + (target - x_2) * (k_2 - k_1) / (x_2 - x_1)
        points.append((k_l, crosstalk(k_l)))
    k_l, ratio = points[-1]
    print(f"K_L = {k_l:.4f} gives {100 * ratio:.3f}%")
    return k_l


# plot and command line

def plot(path=ROOT / "doc" / "channel_s21.png"):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    f = np.linspace(10e6, 10e9, 500)
    for (label, channel), colour in zip(CHANNELS.items(), ("tab:red", "tab:blue")):
        print(f"AC run of {channel.name}_line")
        simulated = ngspice_sparameters(channel, RUNS / f"ac_{label}")
        textbook = constants_media(f, channel).line(channel.length, "m")
        axes.plot(f / 1e9, db(textbook.s[:, 1, 0]), color=colour, label=f"{label}, constants as a textbook line")
        axes.plot(simulated.f[::40] / 1e9, db(simulated.s[::40, 1, 0]), "o", color=colour, markersize=3,
                  fillstyle="none", label=f"{label}, netlist in ngspice")
    axes.axvline(F_NYQUIST / 1e9, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB), 45 ohm ports")
    axes.set_xlim(0, 10)
    axes.set_ylim(-60, 1)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {Path(path).relative_to(ROOT)}")


def cost(folder=None):
    """CPU seconds of a 10 ns transient of all five lines, for the generated netlists or those in folder."""
    for label, channel in CHANNELS.items():
        netlist = Path(folder).resolve() / f"{channel.name}.sp" if folder else BENCHES / f"{channel.name}.sp"
        lines = len(netlist.read_text().splitlines())
        work = RUNS / f"cost_{label}"
        runs = [run_deck(cost_deck(channel, netlist=netlist), work, "cost") for _ in range(5)]
        points = [line for line in (work / "cost.log").read_text().splitlines() if line.startswith("time_points")]
        if len(points) != 1:
            raise RuntimeError(f"{work / 'cost.log'} gives no single time point count")
        print(f"{netlist}: {lines} lines, 10 ns transient, five lines, 5 ps step: "
              f"median {np.median(runs):.3f} CPU s of 5 runs, {points[0].split('=')[1].strip()} time points")


def report():
    for label, channel in CHANNELS.items():
        print(f"{label}: {channel.length * 1e3:.0f} mm, {channel.delay * 1e12:.0f} ps, "
              f"skin {channel.r_skin:.2f} ohm/m at 1 GHz (fit {fit_skin(channel):.2f})")
        for f in (100e6, 800e6, 1.6e9):
            z, _ = rlgc(f, channel)
            print(f"  internal inductance at {f / 1e6:.0f} MHz: {100 * (z.imag / (2 * np.pi * f) - L0) / L0:.1f}% of L0")

        # named loss and impedance figures
        simulated = ngspice_sparameters(channel, RUNS / f"ac_{label}")
        figures = {**netlist_figures(simulated, channel), **constants_figures(channel), **fitted_figures(channel)}
        for name, value in figures.items():
            print(f"{label}.{name} = {value:.{3 if 'loss' in name else 2}f}")
        model = netlist_network(F_NYQUIST, channel).s[0, 1, 0]
        inside = simulated.f <= IMPEDANCE_BAND[1]
        print(f"  netlist cascade in scikit-rf {-db(model):.3f} dB at 800 MHz, "
              f"S11 in ngspice at most {db(simulated.s[inside, 0, 0]).max():.1f} dB up to 1.6 GHz")

        height, centre = main_cursor(*ngspice_pulse(channel, RUNS / f"pulse_{label}"))
        model_height, model_centre = main_cursor(*model_pulse(channel))
        print(f"  pulse peak {height:.4f} V (S21 in scikit-rf {model_height:.4f}), cursor {centre * 1e12:.1f} ps "
              f"(S21 in scikit-rf {model_centre * 1e12:.1f})")
        for aggressor in ("agg1", "agg2"):
            ratio = ngspice_crosstalk(channel, RUNS / f"crosstalk_{label}_{aggressor}", aggressor)
            print(f"  far-end crosstalk from {aggressor} {100 * ratio:.2f}%")


if __name__ == "__main__":
    commands = {"write": write, "plot": plot, "report": report, "coupling": fit_coupling, "cost": cost}
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in commands:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(commands)} [netlist folder for cost]")
    commands[sys.argv[1]](*sys.argv[2:])
