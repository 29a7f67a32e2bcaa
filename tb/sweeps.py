"""Sweeps too long for CI, run by `make sweeps` and written to doc/sweeps.rst."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tb/sweeps.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
CROSSINGS = ["ff_hot_low_supply", "ss_cold_passives_low", "ff_hot_passives_high"]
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
    {
        "bench": "regulator_step", "at": "", "log": "run.log",
        "title": "Regulator response to the core enable",
        "text": "vtank with the real core, bank, buffer and transformer as load, the core enabled at 100 ns "
                "and disabled at 250 ns (transient, schematic). Recovery is counted from the enable edge "
                "to within 5 mV for good.",
        "columns": [("droop_mv", "droop (mV)", 1), ("recover_ns", "recovery (ns)", 1),
                    ("overshoot_mv", "overshoot at disable (mV)", 1)],
    },
    {
        "bench": "buffer", "at": "", "log": "run.log",
        "title": "Buffer at 2.44 GHz",
        "text": "Buffer alone, driven by a 0.5 V differential sine a side through 250 ohm and loaded by the "
                "divider's input stage (transient, schematic).",
        "columns": [("swing_mvpp", "swing (mVpp)", 1), ("current_ma", "current (mA)", 1),
                    ("duty_pct", "duty (%)", 1), ("delay_ps", "delay (ps)", 1)],
    },
    {
        "bench": "buffer_sens", "at": "", "log": "run.log",
        "title": "Buffer input capacitance and delay sensitivity",
        "text": "Input capacitance a side from an AC run, and the change of delay with vtank from two "
                "transients at 1.19 and 1.21 V (schematic).",
        "columns": [("cin_ff", "input capacitance (fF)", 1), ("dtau_dv_ps_per_v", "delay sensitivity (ps/V)", 1)],
    },
    {
        "bench": "regulator_psrr", "at": "", "log": "run.log", "corners": ["ff_hot_low_supply", "ss_hot_low_supply"],
        "title": "Pass device headroom at 1.62 V and 85 C",
        "text": "Vsd minus Vdsat of the pass device at a 6 mA load (the largest), with the regulator alone "
                "(operating point, schematic).",
        "columns": [("dropout_margin_mv", "Vsd - Vdsat (mV)", 1), ("psrr_dc_db", "rejection at DC (dB)", 1)],
    },
    {
        "bench": "regulator_loop", "at": "en=0,1", "log": "run.log", "corners": CROSSINGS,
        "title": "Crossings: regulator loop",
        "text": "Fast and hot at 1.62 V, and the passives against the transistors (ss and -40 C with low "
                "resistors and capacitors, ff and 85 C with high ones), core off and on (AC, schematic).",
        "columns": [("phase_margin_deg", "phase margin (deg)", 1), ("gain_margin_db", "gain margin (dB)", 1)],
    },
    {
        "bench": "bias_startup", "at": "tramp=1e-6", "log": "run.log", "corners": CROSSINGS,
        "title": "Crossings: reference start-up",
        "text": "Supply ramp of 1 us at trim code 8, untrimmed (transient, schematic).",
        "columns": [("settle_us", "settling (us)", 1), ("itest_ua", "itest (uA)", 1)],
    },
    {
        "bench": "bank", "at": "", "log": "run.log", "corners": CROSSINGS,
        "title": "Crossings: bank",
        "text": "Differential capacitance of the bank at 2.44 GHz and the small-signal resonance of the "
                "loaded tank (AC, schematic).",
        "columns": [("min_step_ff", "smallest step (fF)", 1), ("f_code0_mhz", "code 0 (MHz)", 1),
                    ("f_code31_mhz", "code 31 (MHz)", 1), ("step_2440_mhz", "step at 2.44 GHz (MHz)", 1)],
    },
    {
        "bench": "buffer", "at": "", "log": "run.log", "corners": CROSSINGS,
        "title": "Crossings: buffer",
        "text": "As the buffer sweep above.",
        "columns": [("swing_mvpp", "swing (mVpp)", 1), ("delay_ps", "delay (ps)", 1)],
    },
    {
        "bench": "third_harmonic", "at": "code=31", "log": "run.log", "corners": CROSSINGS,
        "title": "Crossings: open-loop gain at code 31",
        "text": "As the open-loop gain sweep above, at the code with the least gain.",
        "columns": [("loop_carrier", "gain at carrier", 1), ("loop_second", "gain at second peak", 1)],
    },
]


def figures(path):
    if not path.exists():
        raise SystemExit(f"missing run log {path}")
    values = dict(FIGURE.findall(path.read_text()))
    return {key: float(value) for key, value in values.items()}


def sweep(item):
    rows = []
    for corner in item.get("corners", CORNERS):
        command = ["signoff", "sim", CONFIG, item["bench"], "--corner", corner, "--samples", "0"]
        if item.get("at"):
            command += ["--at", item["at"]]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
        folder = ROOT / "build/signoff/sweeps.sim.{0}/spec/{0}".format(item["bench"])
        runs = sorted(path for path in folder.glob(f"{corner}*")
                      if "sample" not in path.name and (path.name == corner or path.name.startswith(corner + "_")))
        if not runs:
            raise SystemExit(f"no runs of {item['bench']} at {corner}")
        for run in runs:
            values = figures(run / item["log"])
            missing = [key for key, _, _ in item["columns"] if key not in values]
            if missing:
                raise SystemExit(f"{run} lacks {', '.join(missing)}")
            where = run.name[len(corner) + 1:].replace("_", " ") or "-"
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
