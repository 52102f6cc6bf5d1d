"""ngspice runs"""
import math
from pathlib import Path

import pytest

from model import lane_bench, spice

CASES = Path(__file__).parent / "cases"


def deck(folder, body, control):
    path = folder / "probe.sp"
    path.write_text("* probe\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a 0 1k\n" + body
                    + ".control\nset num_threads=1\n" + control + ".endc\n.end\n")
    return path


# logs that ngspice 45 wrote, exit code 0 in every case
@pytest.mark.parametrize("case", ["ngspice_unknown_command.log", "ngspice_ignored_line.log",
                                  "ngspice_wrdata_failed.log"])
def test_check_log_rejects_what_batch_mode_lets_through(case):
    with pytest.raises(spice.SimulationError):
        spice.check_log((CASES / case).read_text())


def test_check_log_passes_a_clean_log():
    text = (CASES / "ngspice_ignored_line.log").read_text()
    spice.check_log("\n".join(line for line in text.splitlines() if "IC on non-existent" not in line))


def test_division_by_zero_figure_fails():
    text = (CASES / "ngspice_division_by_zero.log").read_text()
    with pytest.raises(spice.SimulationError):
        lane_bench.figures(text, ["y"])


# the same failures from a live ngspice
def test_run_returns_figures_and_writes_output(tmp_path):
    path = deck(tmp_path, "", "tran 0.1n 10n\nwrdata out.txt v(a)\nlet peak = v(a)[50]\necho \"peak = $&peak\"\n")
    text = spice.run(path, tmp_path / "probe.log")
    assert (tmp_path / "out.txt").exists()
    assert lane_bench.figures(text, ["peak"])["peak"] == pytest.approx(1.0, abs=0.05)
    assert (tmp_path / ".spiceinit").read_text().splitlines() == list(spice.SPICEINIT)


@pytest.mark.parametrize("body, control", [
    ("", "op\nfrobnicate v(a)\n"),
    (".ic v(nosuchnode)=1\n", "op\n"),
    ("", "tran 0.1n 10n\nwrdata missing/out.txt v(a)\n"),
    ("", "op\nprint v(nosuch)\n"),
])
def test_run_fails_on_silent_errors(tmp_path, body, control):
    print(f"deck: {body.strip()} / {control.strip()}")
    with pytest.raises(spice.SimulationError):
        spice.run(deck(tmp_path, body, control), tmp_path / "probe.log")


def test_run_removes_stale_output(tmp_path):
    stale = tmp_path / "out.txt"
    stale.write_text(" time v(a)\n 0 1\n 1e-9 1\n")

    # a deck that names the file but never reaches wrdata
    path = deck(tmp_path, "", "op\nif 0\nwrdata out.txt v(a)\nend\n")
    with pytest.raises(spice.SimulationError, match="wrote no out.txt"):
        spice.run(path, tmp_path / "probe.log")
    assert not stale.exists()


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        spice.run(deck(tmp_path, "", "op\n"), tmp_path / "probe.log")


def test_division_by_zero_in_a_b_source_fails(tmp_path):
    path = deck(tmp_path, "v2 z 0 0\nb1 b 0 v=1/v(z)\nr2 b 0 1k\n", "op\necho \"ratio = $&v(b)\"\n")
    text = spice.run(path, tmp_path / "probe.log")
    with pytest.raises(spice.SimulationError):
        lane_bench.figures(text, ["ratio"])


# values
@pytest.mark.parametrize("value", ["nan", "-NAN", "INF", "-inf", "1E+32", "-1.000000e+32"])
def test_finite_rejects(value):
    with pytest.raises(ValueError):
        spice.finite(value)


def test_finite_known_answer():
    assert spice.finite("9.1e-01") == pytest.approx(0.91)
    assert spice.finite("-3.2e31") == pytest.approx(-3.2e31)
    with pytest.raises(ValueError):
        spice.finite("x")


def test_cpu_seconds_counts_children(tmp_path):
    before = spice.cpu_seconds()
    spice.run(deck(tmp_path, "", "tran 1p 200n\n"), tmp_path / "probe.log")
    after = spice.cpu_seconds()
    assert after > before
    assert not math.isnan(after)


def test_last_cpu_is_each_thread_own_run(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    # a long and a short deck in one folder, side by side
    def run(name, stop):
        path = tmp_path / f"{name}.sp"
        path.write_text("* probe\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a 0 1k\n.control\nset num_threads=1\n"
                        f"tran 1p {stop}\n.endc\n.end\n")
        spice.run(path, tmp_path / f"{name}.log")
        return spice.last_cpu()

    with ThreadPoolExecutor(2) as pool:
        long, short = pool.submit(run, "long", "4u"), pool.submit(run, "short", "20n")
    assert long.result() > 4 * short.result()
    assert short.result() >= 0
    assert (tmp_path / ".spiceinit").read_text() == "".join(f"{line}\n" for line in spice.SPICEINIT)


def test_last_cpu_before_any_run_is_nan():
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(1) as pool:
        assert math.isnan(pool.submit(spice.last_cpu).result())


def test_print_cpu(capsys):
    spice.print_cpu()
    line = capsys.readouterr().out.strip()
    assert line.startswith("cpu_s = ")
    assert float(line.split("=")[1]) >= 0


# lane slots
def test_lane_slots_hold_by_count(tmp_path):
    first = spice.try_slot(tmp_path, 2)
    second = spice.try_slot(tmp_path, 2)
    assert first is not None and second is not None and first.name != second.name
    assert spice.try_slot(tmp_path, 2) is None
    second.close()
    third = spice.try_slot(tmp_path, 2)
    assert third is not None and third.name == second.name
    first.close()
    third.close()


def test_lane_slot_waits_and_releases(tmp_path):
    held = spice.try_slot(tmp_path, 1)
    said = []

    # free the slot on the first report of a wait
    def report(text):
        said.append(text)
        if "waiting" in text:
            held.close()

    with spice.lane_slot(report, tmp_path, 1, poll=0.01):
        assert spice.try_slot(tmp_path, 1) is None
    assert any("waiting" in text for text in said) and any("holding slot0" in text for text in said)
    again = spice.try_slot(tmp_path, 1)
    assert again is not None
    again.close()
