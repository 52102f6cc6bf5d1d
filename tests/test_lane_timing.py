"""Lane timing comparison"""
import numpy as np
import pytest

from model import lane_timing


def edge_set(shift=0.0, extra=None):
    found = {}
    for number, signal in enumerate(lane_timing.SIGNALS):
        for edge in ("rise", "fall"):
            times = [8e-9 + number * 1e-10, 9.25e-9 + number * 1e-10]
            found[f"{signal}_{edge}"] = [time + shift for time in times]
    if extra:
        found[extra].append(12e-9)
    return found


def test_edge_error_known_answer_in_both_orders():
    reference = edge_set()
    late = edge_set()
    late["clk_c_fall"][1] += 2.5e-12
    late["reader_pad_rise"][0] -= 4e-12
    for run, base in ((late, reference), (reference, late)):
        errors = lane_timing.edge_error(run, base)
        assert errors["clk_t"] == 0.0
        assert errors["clk_c"] == pytest.approx(2.5e-12)
        assert errors["reader_pad"] == pytest.approx(4e-12)


def test_edge_error_rejects_a_lost_edge():
    with pytest.raises(ValueError):
        lane_timing.edge_error(edge_set(extra="clk_t_rise"), edge_set())
    with pytest.raises(ValueError):
        lane_timing.edge_error(edge_set(), edge_set(extra="reader_pad_fall"))


def test_edges_after_the_checkpoint_only():
    time = np.arange(0.0, 20e-9, 1e-12)
    clock = np.where(np.mod(time, 2.5e-9) < 1.25e-9, 0.0, 1.8)
    pad = np.where(np.mod(time, 5e-9) < 2.5e-9, 0.9, 1.8)
    wave = {"time": time, "v(xlane.xb_rx.clk_t)": clock, "v(xlane.xb_rx.clk_c)": 1.8 - clock,
            "v(xlane.b_dq)": pad}
    found = lane_timing.edges(wave, 1.8, 1.35, 7.4e-9)
    assert found["clk_t_rise"] == pytest.approx([8.75e-9, 11.25e-9, 13.75e-9, 16.25e-9, 18.75e-9],
                                                abs=1e-12)
    assert found["reader_pad_rise"] == pytest.approx([7.5e-9, 12.5e-9, 17.5e-9], abs=1e-12)
    assert found["clk_c_fall"] == found["clk_t_rise"]


def test_cpu_ticks_marks_each_phase_once():
    deck = "* lane\n.control\nsave v(a)\nstop when time > 1n\ntran 1p 2n\nrusage trantime traniter\n" \
           "delete all\nresume\nrusage all\n.endc\n.end\n"
    lines = lane_timing.with_cpu_ticks(deck).splitlines()
    assert lines.index("shell sh cpu_ticks.sh setup") == lines.index("save v(a)") - 1
    assert lines.index("shell sh cpu_ticks.sh checkpoint") == lines.index("rusage trantime traniter") + 1
    assert lines.index("shell sh cpu_ticks.sh end") == lines.index("rusage all") + 1
    with pytest.raises(ValueError):
        lane_timing.with_cpu_ticks(deck.replace("rusage all\n", ""))


def test_scaled_split_known_answer():
    log = ("Transient analysis time = 50\nTotal elapsed time (seconds) = 300\n"
           "Transient analysis time = 150\n")
    setup, per_ns = lane_timing.scaled_split({"user_s": 150.0}, log)
    assert setup == pytest.approx(75.0)
    assert per_ns == pytest.approx(5.0)


# extracted output stage
NETLIST = """.subckt inverter a y vdd vss
xm1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inverter
.subckt output_stage pad g vddq vss
xr pad mid vss sky130_fd_pr__res_high_po w=2 l=4.9
.ends output_stage
"""
EXTRACTED = """* output_stage, extracted
.subckt output_stage pad g vddq vss
X0 pad g vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=0.15
C0 pad vss 1e-15
.ends output_stage
"""


def test_extracted_output_stage_takes_the_schematic_place():
    swapped = lane_timing.with_subcircuit(NETLIST, "output_stage", EXTRACTED)
    assert "C0 pad vss 1e-15" in swapped and "res_high_po" not in swapped
    assert ".subckt inverter a y vdd vss" in swapped and swapped.count(".subckt output_stage") == 1


def test_extracted_output_stage_must_be_there():
    with pytest.raises(ValueError):
        lane_timing.with_subcircuit(NETLIST, "output_stage", "* empty\n")
    with pytest.raises(ValueError):
        lane_timing.with_subcircuit(NETLIST.replace("output_stage", "driver"), "output_stage", EXTRACTED)
