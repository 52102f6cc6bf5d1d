"""Channel models"""
import resource
import subprocess
import sys
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
RUNS = ROOT / "runs" / "channel"

# cross-section, per metre; Z0 is the lossless sqrt(L/C)
Z0 = 45.0
EPS_EFF = 3.4
V = 299792458.0 / np.sqrt(EPS_EFF)
C0 = 1.0 / (Z0 * V)
L0 = Z0 / V
R_DC = 10.0
# Skin resistance at 1 GHz. It is several times a bare trace's because the
# line also carries the connector and via losses of the route.
R_SKIN = 1163.0
TAN_DELTA = 0.02

# Coupling to each neighbour. K_L sets 2.0% far-end crosstalk on the long
# channel (80 ps edge, 45 ohm at every end), found with crosstalk_deck.
K_L = 0.168
K_C = 0.5 * K_L

# pads
C_PAD = 200e-15
Z_PORT = 45.0

# causal fits of the skin and dielectric terms
SKIN_CORNERS = (200e6, 1.5e9, 10e9)
DIELECTRIC_CORNERS = (60e6, 1e9, 15e9)
SKIN_BAND = (100e6, 20e9)
DIELECTRIC_BAND = (20e6, 20e9)

F_NYQUIST = 800e6
UI = 625e-12

DQ_LINES = ("agg1", "dq", "agg2")
STROBE_LINES = ("dqs_t", "dqs_c")
PORT_ORDER = ("dq", "dqs_t", "dqs_c", "agg1", "agg2")


@dataclass(frozen=True)
class Channel:
    name: str
    length: float
    sections: int
    target_db: float

    @property
    def delay(self):
        return self.length / V


LONG = Channel("channel_long", 0.1000, 20, -8.0)
SHORT = Channel("channel_short", 0.0364, 8, -3.0)
CHANNELS = {"long": LONG, "short": SHORT}


@cache
def skin_branches():
    """R and L per metre of each parallel R-L branch in the series arm."""
    f = np.geomspace(*SKIN_BAND, 200)
    target = R_SKIN * np.sqrt(f / 1e9) * (1 + 1j)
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


def rlgc(f):
    """Series impedance and shunt admittance per metre."""
    f = np.maximum(np.asarray(f, dtype=float), 1.0)
    s = 2j * np.pi * f
    z = R_DC + s * L0
    for r, l in zip(*skin_branches()):
        z = z + r * s * l / (r + s * l)
    y = s * C0
    for r, c in zip(*dielectric_branches()):
        y = y + s * c / (1 + s * r * c)
    return z, y


def _s21_from_abcd(a, b, c, d, z_port=Z_PORT):
    return 2 / (a + b / z_port + c * z_port + d)


def s21(f, channel, length=None):
    """S21 of the line alone between 45 ohm ports (telegrapher's equations)."""
    length = channel.length if length is None else length
    z, y = rlgc(f)
    gamma = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    gl = gamma * length
    return _s21_from_abcd(np.cosh(gl), zc * np.sinh(gl), np.sinh(gl) / zc, np.cosh(gl))


def s21_ladder(f, channel):
    """S21 of the pi-section ladder that the SPICE writer builds."""
    shape = np.shape(f)
    z, y = rlgc(np.atleast_1d(f))
    step = channel.length / channel.sections
    zs, ys = z * step, y * step / 2
    one = np.ones_like(zs)
    section = np.array([[one + zs * ys, zs], [ys * (2 + zs * ys), one + zs * ys]])
    total = np.zeros_like(section)
    total[0, 0] = total[1, 1] = 1
    for _ in range(channel.sections):
        total = np.einsum("ijf,jkf->ikf", total, section)
    return _s21_from_abcd(total[0, 0], total[0, 1], total[1, 0], total[1, 1]).reshape(shape)


def db(x):
    return 20 * np.log10(np.abs(x))


# SPICE writer

def _value(x):
    return f"{x:.6g}"


def _line(prefix, a, b, vss, channel, neighbours):
    """Elements of one line: series arms between nodes, pi shunt arms at each node."""
    step = channel.length / channel.sections
    r_skin, l_skin = skin_branches()
    r_diel, c_diel = dielectric_branches()
    nodes = [a] + [f"{prefix}_{k}" for k in range(1, channel.sections)] + [b]
    out = []
    for k in range(1, channel.sections + 1):
        head = f"{prefix}_{k}"
        chain = [nodes[k - 1], f"{head}r"] + [f"{head}s{j}" for j in range(len(r_skin) + 1)]
        chain[-1] = nodes[k]
        out.append(f"r_{head} {chain[0]} {chain[1]} {_value(R_DC * step)}")
        out.append(f"l_{head} {chain[1]} {chain[2]} {_value(L0 * step)}")
        for j, (r, l) in enumerate(zip(r_skin, l_skin)):
            out.append(f"rs_{head}_{j} {chain[j + 2]} {chain[j + 3]} {_value(r * step)}")
            out.append(f"ls_{head}_{j} {chain[j + 2]} {chain[j + 3]} {_value(l * step)}")
    for k, node in enumerate(nodes):
        share = step * (0.5 if k in (0, channel.sections) else 1.0)
        name = f"{prefix}_{k}"
        out.append(f"c_{name} {node} {vss} {_value(C0 * share * (1 - K_C * len(neighbours)))}")
        for j, (r, c) in enumerate(zip(r_diel, c_diel)):
            out.append(f"rd_{name}_{j} {node} {name}d{j} {_value(r / share)}")
            out.append(f"cd_{name}_{j} {name}d{j} {vss} {_value(c * share)}")
    return nodes, out


def _coupled_group(lines, channel, vss):
    """Lines side by side, each coupled to the next by K_L and K_C."""
    out = []
    nodes = {}
    for index, line in enumerate(lines):
        neighbours = [other for other in lines[max(index - 1, 0) : index + 2] if other != line]
        nodes[line], elements = _line(line, f"a_{line}", f"b_{line}", "vss", channel, neighbours)
        out += [f"* {line}"] + elements
    step = channel.length / channel.sections
    for first, second in zip(lines, lines[1:]):
        out.append(f"* coupling {first} to {second}")
        for k in range(1, channel.sections + 1):
            out.append(f"k_{first}_{second}_{k} l_{first}_{k} l_{second}_{k} {_value(K_L)}")
        for k, (node_1, node_2) in enumerate(zip(nodes[first], nodes[second])):
            share = step * (0.5 if k in (0, channel.sections) else 1.0)
            out.append(f"cm_{first}_{second}_{k} {node_1} {node_2} {_value(K_C * C0 * share)}")
    return out


def spice_text(channel):
    ports = " ".join(f"a_{line}" for line in PORT_ORDER) + " " + " ".join(f"b_{line}" for line in PORT_ORDER)
    _, line_only = _line("line", "a", "b", "vss", channel, [])
    text = [
        f"* {channel.name.split('_')[1].capitalize()} channel",
        "* Generated by model/channel.py (python model/channel.py write). Do not edit.",
        f"* {channel.length * 1e3:.1f} mm, {channel.delay * 1e12:.0f} ps, {channel.sections} sections,"
        f" {channel.target_db:.1f} dB at 800 MHz between 45 ohm ports",
        "",
        f".subckt {channel.name} {ports} vss",
        "",
    ]
    text += _coupled_group(DQ_LINES, channel, "vss") + [""]
    text += _coupled_group(STROBE_LINES, channel, "vss") + [""]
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

def trapezoid(t, start, width, edge):
    """Pulse of unit height, `width` between its 50% points, linear edges."""
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - width) / edge, 0, 1)
    return rise - fall


def pulse_response(transfer, start=100e-12, width=UI, edge=50e-12, step=1e-12, span=20e-9):
    """Time response of a trapezoidal pulse through the transfer function `transfer(f)`.

    The transfer is the far-end voltage over the source EMF, so a matched
    lossless line gives half the pulse height."""
    if width <= 0 or edge <= 0 or step <= 0:
        raise ValueError("pulse width, edge and step must be positive")
    count = int(round(span / step))
    t = np.arange(count) * step
    x = trapezoid(t, start, width, edge)
    f = np.fft.rfftfreq(count, step)
    h = np.asarray(transfer(f), dtype=complex)
    if h.shape != f.shape or not np.all(np.isfinite(h)):
        raise ValueError("transfer function gave no finite value at every frequency")
    return t, np.fft.irfft(np.fft.rfft(x) * h, count)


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

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split() if lines else []
    if not header or any(name not in header for name in names):
        raise ValueError(f"{path}: header {header} lacks {names}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise ValueError(f"{path}: {table.shape} does not match header {header}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return {name: table[:, header.index(name)] for name in names}


def run_ngspice(deck, folder, name="deck"):
    """Run one deck in batch mode and return the CPU seconds it took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    # ngspice exits 0 after a netlist line it ignored or a failed wrdata, so read its log
    complaints = [line for line in (result.stdout + result.stderr).lower().splitlines()
                  if "error" in line or "warning" in line]
    if result.returncode != 0 or complaints:
        raise RuntimeError(f"ngspice failed on {path}: {complaints[:3]}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def _include(channel):
    return f".include {BENCHES / (channel.name + '.sp')}"


def ac_deck(channel, start=50e6, stop=10e9, points=200):
    return f"""* {channel.name} line S21
{_include(channel)}
vs src 0 dc 0 ac 1
rs src a {Z_PORT}
xline a b 0 {channel.name}_line
rl b 0 {Z_PORT}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin {points} {start:.6g} {stop:.6g}
let s21_re = real(2*v(b))
let s21_im = imag(2*v(b))
wrdata s21.txt s21_re s21_im
.endc
.end
"""


def ngspice_s21(channel, folder):
    """Frequencies and S21 of the line between 45 ohm ports from an ngspice AC run."""
    folder = Path(folder)
    run_ngspice(ac_deck(channel), folder, "ac")
    data = read_wrdata(folder / "s21.txt", ["frequency", "s21_re", "s21_im"])
    return data["frequency"], data["s21_re"] + 1j * data["s21_im"]


def pulse_deck(channel, start=100e-12, width=UI, edge=50e-12, stop=8e-9):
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
    run_ngspice(pulse_deck(channel, **options), folder, "pulse")
    data = read_wrdata(folder / "pulse.txt", ["time", "v(b)"])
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


def crosstalk_deck(channel, aggressor="agg1", edge=80e-12, start=100e-12, stop=6e-9):
    source = f"pwl(0 0 {start:.6g} 0 {start + edge:.6g} 1)"
    return f"""* {channel.name} far-end crosstalk from {aggressor}
{_include(channel)}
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
    run_ngspice(crosstalk_deck(channel, aggressor, **options), folder, "crosstalk")
    data = read_wrdata(folder / "crosstalk.txt", ["time", "v(b_dq)", f"v(b_{aggressor})"])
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


def cost_deck(channel, stop=130e-9, edge=50e-12, step=5e-12):
    count = int(stop / UI)
    seeds = dict(zip(PORT_ORDER, (0x5A, 0x33, 0x33, 0x0F, 0x71)))
    sources = {line: _pwl(prbs7(seed, count), edge) for line, seed in seeds.items()}
    sources["dqs_c"] = _pwl([1 - bit for bit in prbs7(seeds["dqs_t"], count)], edge)
    return f"""* {channel.name} CPU time of a lane-length transient
{_include(channel)}
{_terminated(channel, PORT_ORDER, sources)}
.control
set num_threads=1
save b_dq b_dqs_t b_dqs_c
tran {step:.6g} {stop:.6g}
.endc
.end
"""


# plot and command line

def plot(path=ROOT / "doc" / "channel_s21.png"):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    f = np.linspace(10e6, 10e9, 500)
    for (label, channel), colour in zip(CHANNELS.items(), ("tab:red", "tab:blue")):
        print(f"AC run of {channel.name}_line")
        points, simulated = ngspice_s21(channel, RUNS / f"ac_{label}")
        axes.plot(f / 1e9, db(s21(f, channel)), color=colour, label=f"{label}, model")
        axes.plot(points[::4] / 1e9, db(simulated[::4]), "o", color=colour, markersize=3,
                  fillstyle="none", label=f"{label}, ngspice {channel.sections} sections")
    axes.axvline(F_NYQUIST / 1e9, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB), 45 ohm ports")
    axes.set_xlim(0, 10)
    axes.set_ylim(-40, 1)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {Path(path).relative_to(ROOT)}")


def report():
    for label, channel in CHANNELS.items():
        z, y = rlgc(F_NYQUIST)
        print(f"{label}: {channel.length * 1e3:.1f} mm, {channel.delay * 1e12:.0f} ps, {channel.sections} sections, "
              f"model {db(s21(F_NYQUIST, channel)):.2f} dB at 800 MHz, Zc(800 MHz) = {complex(np.sqrt(z / y)):.1f} ohm")
        frequency, simulated = ngspice_s21(channel, RUNS / f"ac_{label}")
        index = int(np.argmin(np.abs(frequency - F_NYQUIST)))
        print(f"  ngspice AC {db(simulated[index]):.2f} dB at {frequency[index] / 1e6:.0f} MHz")
        height, centre = main_cursor(*ngspice_pulse(channel, RUNS / f"pulse_{label}"))
        model_height, model_centre = main_cursor(*model_pulse(channel))
        print(f"  pulse peak {height:.4f} V (model {model_height:.4f}), cursor {centre * 1e12:.1f} ps "
              f"(model {model_centre * 1e12:.1f})")
        print(f"  far-end crosstalk from agg1 {100 * ngspice_crosstalk(channel, RUNS / f'crosstalk_{label}'):.2f}%")
        cpu = run_ngspice(cost_deck(channel), RUNS / f"cost_{label}", "cost")
        print(f"  130 ns transient, five lines, 50 ps edges, 5 ps step: {cpu:.1f} CPU s")


if __name__ == "__main__":
    commands = {"write": write, "plot": plot, "report": report}
    if len(sys.argv) != 2 or sys.argv[1] not in commands:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(commands)}")
    commands[sys.argv[1]]()
