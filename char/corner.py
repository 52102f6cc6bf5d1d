"""Corner model header

Writes the SKY130 model includes, temperature and supply of one corner of
signoff/cedova.limits.toml, for decks run outside `signoff`.
"""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cedova.limits.toml"
LEVELS = {"high": "high", "low": "low", None: "nom"}
RESCAP = {"high": "high", "low": "low", None: "typical"}


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(name):
    corner = corners()[name]
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    process = corner["process"]
    res = corner.get("res")
    cap = corner.get("cap")
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]

    # continuous models at the corner's parameters
    for part in (f"parameters_fet_{process}", f"parameters_res_{LEVELS[res]}",
                 f"parameters_cap_{LEVELS[cap]}", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {combined}/continuous/{part}.spice")
    lines.append(f".include {combined}/corners/{process}.spice")
    lines.append(f".include {combined}/corners/{process}/specialized_cells.spice")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines.append(f".include {combined}/rescap/{rescap}.spice")
    lines.append(f".include {combined}/rescap/{rescap}__lin.spice")

    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in corners():
        sys.exit(f"usage: corner.py {{{','.join(corners())}}}")
    sys.stdout.write(header(sys.argv[1]))
