"""Model testbench pieces"""
from types import SimpleNamespace

import numpy as np
import pytest

from model import lane_bench, link, model_bench
from model.measure import UI

SAMPLES = int(round(UI / link.STEP))
BIT_START = 200e-12
BASE = 0.3
SWING = 0.6
# post-cursors 1 to 6 UI back, seen only in the second half of each bit
CURSORS = np.array([0.09, -0.06, 0.05, -0.04, 0.07, -0.03])
CLEAN = 100e-12
LATE = 450e-12


def model_pulses(cursors=CURSORS):
    """A full-UI main cursor, and post-cursors that reach only the second half of later bits."""
    start = int(round(BIT_START / link.STEP))
    half = (SAMPLES + 1) // 2
    victim = np.zeros(12 * SAMPLES + start)
    victim[start:start + SAMPLES] = SWING
    for back, weight in enumerate(cursors, start=1):
        victim[start + back * SAMPLES + half:start + (back + 1) * SAMPLES] = weight
    quiet = np.zeros_like(victim)
    return link.Pulses(base=BASE, victim=victim, aggressors=[quiet, quiet.copy()], bit_start=BIT_START,
                       strobe_crossing=0.0, edge_20_80=50e-12, swing=SWING)


def model_result(instant_t, instant_c, vref_code=40, pulses=None):
    vref_table = list(np.linspace(0.2, 1.2, 64))
    return SimpleNamespace(
        pulses={"long": pulses or model_pulses()},
        instants={"long": {"t": {"instant": instant_t}, "c": {"instant": instant_c}}},
        parameters={"vref_v": vref_table},
        training={"long": SimpleNamespace(vref_code=vref_code)},
    )


def expected_height(late_parity):
    """Opening with even bits at the clean phase and odd bits at the late one, or the reverse."""
    bits, first, last = lane_bench.stream()
    sent = bits[first:last]
    isi = np.array([sum(weight * bits[n - back] for back, weight in enumerate(CURSORS, start=1))
                    for n in range(first, last)])
    late = np.arange(len(sent)) % 2 == late_parity
    ones = min(SWING, SWING + isi[late & (sent == 1)].min())
    zeros = max(0.0, isi[late & (sent == 0)].max())
    return ones - zeros


def vref_code_at(volts):
    return int(round((volts - 0.2) / (1.0 / 63)))


# PRBS eye of the model
def test_prbs_figures_height_follows_each_line_to_its_own_bits():
    print("model eye at unequal even and odd instants, both orders")
    odd_late = expected_height(1)
    even_late = expected_height(0)
    assert odd_late == pytest.approx(0.31)
    assert even_late == pytest.approx(0.35)
    height = model_bench.prbs_figures(model_result(CLEAN, LATE))["height"]
    assert height == pytest.approx(odd_late, abs=1e-9)
    height = model_bench.prbs_figures(model_result(LATE, CLEAN))["height"]
    assert height == pytest.approx(even_late, abs=1e-9)


def test_prbs_figures_instants_taken_modulo_one_ui():
    height = model_bench.prbs_figures(model_result(CLEAN + 3 * UI, LATE - 2 * UI))["height"]
    assert height == pytest.approx(expected_height(1), abs=1e-9)


def test_prbs_figures_height_at_equal_instants():
    height = model_bench.prbs_figures(model_result(CLEAN, CLEAN))["height"]
    assert height == pytest.approx(SWING, abs=1e-9)
    height = model_bench.prbs_figures(model_result(LATE, LATE))["height"]
    assert height == pytest.approx(SWING - 0.1 - 0.21, abs=1e-9)


def test_prbs_figures_width_at_the_trained_vref():
    print("model eye width at a Vref inside and above the late half's opening")
    # Vref near mid-swing passes both halves of the bit.
    code = vref_code_at(BASE + SWING / 2)
    width = model_bench.prbs_figures(model_result(CLEAN, LATE, vref_code=code))["width"]
    assert width == pytest.approx(1.0)

    # Above the late half's worst one, only the clean half stays open.
    code = vref_code_at(BASE + SWING - 0.05)
    assert BASE + SWING - 0.1 < np.linspace(0.2, 1.2, 64)[code] < BASE + SWING
    width = model_bench.prbs_figures(model_result(CLEAN, LATE, vref_code=code))["width"]
    assert width == pytest.approx((SAMPLES + 1) // 2 / SAMPLES, abs=1e-9)

    # above every one
    width = model_bench.prbs_figures(model_result(CLEAN, LATE, vref_code=63))["width"]
    assert width == 0.0


def test_prbs_figures_at_the_logic_codes_and_their_offsets():
    print("model eye at codes the logic trained, and each instant against the open run's middle")
    pulses = model_pulses()
    pulses.strobe_crossing = BIT_START
    result = model_result(CLEAN, LATE, pulses=pulses)
    result.training["long"].vref_code = vref_code_at(BASE + SWING - 0.05)
    table = np.arange(256) * 10e-12
    result.extra = {"slicers": {"long": {"t": link.Slicer(table, 0.0), "c": link.Slicer(table + UI, 0.0)}}}

    # Only the clean first half is open at this Vref, so its middle lies a quarter UI in.
    codes = {"dqs_t": 5, "dqs_c": 20, "vref": result.training["long"].vref_code}
    found = model_bench.prbs_figures(result, codes=codes)
    middle = ((SAMPLES + 1) // 2 - 1) / 2 * link.STEP
    assert found["middle"] == pytest.approx(middle, abs=1e-12)
    assert found["instants"]["t"] == pytest.approx(50e-12)
    assert found["offsets"]["t"] == pytest.approx(50e-12 - middle, abs=1e-12)
    assert found["offsets"]["c"] == pytest.approx(200e-12 - middle, abs=1e-12)

    # the model's own instants when no codes are given, and the codes in the other order
    assert model_bench.prbs_figures(result)["instants"]["t"] == pytest.approx(CLEAN)
    swapped = model_bench.prbs_figures(result, codes={"dqs_t": 20, "dqs_c": 5, "vref": codes["vref"]})
    assert swapped["offsets"]["t"] == pytest.approx(found["offsets"]["c"], abs=1e-12)
    assert swapped["offsets"]["c"] == pytest.approx(found["offsets"]["t"], abs=1e-12)


def test_prbs_figures_rejects_missing_and_garbled_inputs():
    result = model_result(CLEAN, LATE)
    del result.instants["long"]["c"]
    with pytest.raises(KeyError):
        model_bench.prbs_figures(result)
    with pytest.raises(KeyError):
        model_bench.prbs_figures(model_result(CLEAN, LATE), channel="short")
    with pytest.raises(IndexError):
        model_bench.prbs_figures(model_result(CLEAN, LATE, vref_code=64))
    with pytest.raises(ValueError):
        model_bench.prbs_figures(model_result(CLEAN, np.nan))
    broken = model_pulses()
    broken.victim[5000] = np.nan
    with pytest.raises(ValueError):
        model_bench.prbs_figures(model_result(CLEAN, LATE, pulses=broken))
    short = model_pulses()
    short.victim = short.victim[:4 * SAMPLES]
    with pytest.raises(ValueError):
        model_bench.prbs_figures(model_result(CLEAN, LATE, pulses=short))
