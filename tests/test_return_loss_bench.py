"""Return-loss bench on stand-in output stages"""
import numpy as np
import pytest

from model import lane_bench, spice

BENCH = spice.ROOT / "benches" / "output_stage_return_loss.sp"
INCLUDE = ".include ../spice/output_stage.sp"
PORTS = ("pad gpu_f " + " ".join(f"gpu{k}" for k in range(18)) + " gpd_f "
         + " ".join(f"gpd{k}" for k in range(18)) + " vddq vss")


def stand_in(leg_ohm):
    """A pull-up of 15 fixed legs, 17 coded legs and a half leg, each leg_ohm, on while its gate is low."""
    legs = " + ".join(["15 * (v(gpu_f) < 0.9 ? 1 : 0)"] + [f"(v(gpu{k}) < 0.9 ? 1 : 0)" for k in range(17)]
                      + ["0.5 * (v(gpu17) < 0.9 ? 1 : 0)"])
    return f".subckt output_stage {PORTS}\nbpu vddq pad i = (v(vddq) - v(pad)) * ({legs}) / {leg_ohm}\n.ends\n"


def run_bench(folder, dut):
    text = BENCH.read_text()
    assert INCLUDE in text
    title, body = text.split("\n", 1)
    deck = folder / "return_loss.sp"
    deck.write_text(f"{title}\n.param vdd=1.8\n" + body.replace(INCLUDE, dut))
    log = spice.run(deck, folder / "return_loss.log")
    return lane_bench.figures(log, ["code", "impedance_ohm", "worst_db"])


def expected_worst_db(ohm):
    frequency = np.linspace(10e6, 800e6, 80)
    admittance = 1 / ohm + 2j * np.pi * frequency * 200e-15
    reflection = (1 - 45 * admittance) / (1 + 45 * admittance)
    return float(np.min(-20 * np.log10(np.abs(reflection))))


# 1000 ohm legs: code 14 gives 45.45 ohm and code 15 gives 44.44 ohm
def test_code_and_return_loss_of_a_known_pullup(tmp_path):
    found = run_bench(tmp_path, stand_in(1000))
    print(f"stand-in with 1000 ohm legs: {found}")
    assert found["code"] == 14
    assert found["impedance_ohm"] == pytest.approx(1000 / 22, rel=1e-4)
    assert found["worst_db"] == pytest.approx(expected_worst_db(1000 / 22), abs=0.05)


# 1080 ohm legs match 45 ohm at code 18, so only the 200 fF is left
def test_return_loss_of_the_pad_capacitance_alone(tmp_path):
    found = run_bench(tmp_path, stand_in(1080))
    print(f"stand-in with 1080 ohm legs: {found}")
    assert found["code"] == 18
    assert found["worst_db"] == pytest.approx(expected_worst_db(45.0), abs=0.05)
    assert found["worst_db"] == pytest.approx(32.91, abs=0.05)


def test_missing_block_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, "")


def test_open_pullup_fails(tmp_path):
    dut = f".subckt output_stage {PORTS}\nrleak vddq pad 1e12\n.ends\n"
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, dut)
