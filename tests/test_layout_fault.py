"""Layout fault on the driver impedance"""
import os
import re
import shutil
import subprocess
from pathlib import Path

from char import corner
from model import spice

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "leg_strapped_to_pad.patch"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
# the pull-down code that calibration finds at typical, and the driver impedance row's window
PD_CODE = 18
LIMITS = (41.85, 48.15)

EXTRACT = """gds read {gds}
load output_stage
select top cell
extract all
ext2spice lvs
ext2spice -o {spice}
quit -noprompt
"""


def magic(work, script, *arguments):
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script), *arguments],
                          cwd=work, capture_output=True, text=True, timeout=600)


def extracted_stage(work, patched):
    """Draw the output stage, patched or not, and extract it with Magic alone."""
    work.mkdir(parents=True)
    shutil.copytree(ROOT / "layout", work / "layout")
    if patched:
        result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=work, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    drawn = magic(work, work / "layout" / "output_stage.tcl", str(work))
    gds = work / "output_stage.gds"
    assert gds.exists(), drawn.stdout[-2000:] + drawn.stderr[-2000:]
    script = work / "extract.tcl"
    script.write_text(EXTRACT.format(gds=gds, spice=work / "output_stage.spice"))
    extracted = magic(work, script)
    netlist = work / "output_stage.spice"
    assert netlist.exists(), extracted.stdout[-2000:] + extracted.stderr[-2000:]
    return netlist


def pulldown_ohm(work, netlist):
    """The pull-down array alone at PD_CODE, pad at VDDQ/2, typical corner."""
    # Magic declares no ports on the top cell, so its devices go in at the top level, on the label names.
    text = netlist.read_text()
    top = re.search(r"^\.subckt output_stage\s*\n(.*?)^\.ends\s*$", text, re.M | re.S)
    assert top, f"{netlist} holds no output_stage cell"
    flat = work / "flat.spice"
    flat.write_text(text[:top.start()] + top.group(1) + text[top.end():])
    thermometer = spice.thermometer(PD_CODE)
    levels = {"gpd_f": 1, **{f"gpd{k}": bit for k, bit in enumerate(thermometer)},
              "gpu_f": 1, **{f"gpu{k}": 1 for k in range(18)}}
    header = work / "corner.spice"
    header.write_text(corner.header("typical"))
    deck = [
        "* Pull-down of the extracted output stage",
        f".include {header}",
        f".include {flat}",
        "vvddq vddq 0 1.8",
        "vvss vss 0 0",
        "vpad pad 0 0.9",
        *(f"v{gate} {gate} 0 {1.8 * level}" for gate, level in levels.items()),
        ".control",
        "set num_threads=1",
        "op",
        "let r = v(pad) / (-i(vpad))",
        'echo "pulldown_ohm = $&r"',
        ".endc",
        ".end",
    ]
    path = work / "pulldown.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True, timeout=600)
    found = re.findall(r"^pulldown_ohm = (\S+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    return float(found[0])


def test_strapped_leg_takes_the_driver_out_of_its_window(tmp_path):
    clean = pulldown_ohm(tmp_path / "clean", extracted_stage(tmp_path / "clean", patched=False))
    faulty = pulldown_ohm(tmp_path / "faulty", extracted_stage(tmp_path / "faulty", patched=True))
    print(f"pull-down at code {PD_CODE}: {clean:.2f} ohm drawn, {faulty:.2f} ohm with the strapped leg")
    assert LIMITS[0] < clean < LIMITS[1]
    assert faulty < LIMITS[0]
