"""Sweeps too long for CI, run by `make sweeps` and written to doc/sweeps.rst."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tb/sweeps.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)

SWEEPS = [
    {
        "bench": "third_harmonic", "at": "code=0,16,31", "log": "run.log",
        "title": "Open-loop gain at the carrier and at the second peak",
        "text": "Real part of gm/2 times the drain-to-gate transfer of the tank, with the pair cut off, "
                "at the two impedance peaks (AC, schematic). A negative gain at the second peak means "
                "that the third-harmonic mode cannot start.",
        "columns": [("f_carrier", "carrier (GHz)", 1e-9), ("f_second", "second peak (GHz)", 1e-9),
                    ("ratio", "ratio", 1), ("loop_carrier", "gain at carrier", 1),
                    ("loop_second", "gain at second peak", 1)],
    },
    {
        "bench": "bias_trim", "at": "temp=-40,0,27,85", "log": "command.log",
        "title": "Trimmed reference current over temperature",
        "text": "itest after the trim at 27 C and 1.8 V, measured at each temperature and supply "
                "(transient, schematic).",
        "columns": [("trim_code", "trim code", 1), ("current_ua", "itest (uA)", 1)],
    },
]


def figures(path):
    if not path.exists():
        raise SystemExit(f"missing run log {path}")
    values = dict(FIGURE.findall(path.read_text()))
    return {key: float(value) for key, value in values.items()}


def sweep(item):
    rows = []
    for corner in CORNERS:
        command = ["signoff", "sim", CONFIG, item["bench"], "--corner", corner, "--at", item["at"],
                   "--samples", "0"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
        folder = ROOT / "build/signoff/sweeps.sim.{0}/spec/{0}".format(item["bench"])
        runs = sorted(path for path in folder.glob(f"{corner}_*") if "sample" not in path.name)
        if not runs:
            raise SystemExit(f"no runs of {item['bench']} at {corner}")
        for run in runs:
            values = figures(run / item["log"])
            missing = [key for key, _, _ in item["columns"] if key not in values]
            if missing:
                raise SystemExit(f"{run} lacks {', '.join(missing)}")
            where = run.name[len(corner) + 1:].replace("_", " ")
            rows.append([corner, where] + [f"{values[key] * scale:.4g}" for key, _, scale in item["columns"]])
    return rows


def table(item, rows):
    header = ["corner", "where"] + [label for _, label, _ in item["columns"]]
    lines = [item["title"], "-" * len(item["title"]), "", item["text"], "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main():
    parts = ["Sweeps", "======", "",
             "This file is written by tb/sweeps.py (``make sweeps``) from runs of signoff sim on the "
             "configuration tb/sweeps.toml, outside CI.", ""]
    for item in SWEEPS:
        parts.append(table(item, sweep(item)))
    (ROOT / "doc/sweeps.rst").write_text("\n".join(parts))
    print("wrote doc/sweeps.rst", file=sys.stderr)


if __name__ == "__main__":
    main()
