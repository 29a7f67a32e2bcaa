"""Sweeps too long for CI, run by `make sweeps` and written to doc/sweeps.rst."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tb/sweeps.toml"
BUILD = ROOT / "build/sweeps"
CORNERS = ["tt", "ss_cold", "ff_hot"]
CROSSINGS = ["ff_hot_low_supply", "ss_cold_passives_low", "ff_hot_passives_high"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
PRIMARY = re.compile(r"^(xprimary[pn] .* w=)([0-9.]+)( l=)([0-9.]+)", re.MULTILINE)
JOBS = int(os.environ.get("SWEEP_JOBS", "4"))

# primary capacitor side for the second peak near 2.7, 3.0 and 3.4 times the carrier
# 2.65 is the least ratio that k = 0.75 allows
PRIMARY_SIDES = [("cp_33p8", 33.8), ("cp_25p3", 25.3), ("cp_20p2", 20.2)]

PUSHING_MV = (1620, 1710, 1800, 1890, 1980)

SWEEPS = [
    {
        "key": "pushing_curve",
        "bench": "pushing", "at": ["code=0,16,31", f"points={len(PUSHING_MV)}"], "log": "command.log", "cores": 3,
        "title": "Pushing against the supply",
        "text": "The pushing bench at five supplies from 1.62 to 1.98 V, each a settled run from its operating "
                "point after the reference trim, as the frequency change from 1.62 V (transient, extracted "
                "mirror, pair, bank and buffer).",
        "columns": [(f"shift_{mv}mv_khz", f"{mv / 1000:.2f} V (kHz)", 1) for mv in PUSHING_MV]
        + [("delta_f_mhz", "pushing (MHz)", 1)],
    },
    {
        "bench": "third_harmonic", "at": "code=0,16,31", "log": "run.log", "schematic": True,
        "title": "Open-loop gain at the carrier and at the second peak",
        "text": "Real part of gm/2 times the drain-to-gate transfer of the tank, with the pair cut off, "
                "at the two impedance peaks (AC, schematic, because the pair's gm is read by device name). "
                "A negative gain at the second peak means that the third-harmonic mode cannot start.",
        "columns": [("f_carrier", "carrier (GHz)", 1e-9), ("f_second", "second peak (GHz)", 1e-9),
                    ("ratio", "ratio", 1), ("loop_carrier", "gain at carrier", 1),
                    ("loop_second", "gain at second peak", 1)],
    },
    {
        "bench": "third_harmonic", "at": "code=16", "log": "run.log", "schematic": True, "corners": ["tt"],
        "variants": PRIMARY_SIDES,
        "title": "Second peak against the primary capacitance",
        "text": "The primary MIM capacitor of the core scaled so that the second peak moves off three times "
                "the carrier, code 16 at tt (AC, schematic).",
        "columns": [("f_carrier", "carrier (GHz)", 1e-9), ("ratio", "ratio", 1),
                    ("loop_second", "gain at second peak", 1)],
    },
    {
        "bench": "pushing", "at": "code=16", "log": "command.log", "corners": ["tt"], "variants": PRIMARY_SIDES,
        "title": "Pushing against the position of the second peak",
        "text": "The pushing bench with the same scaled primary capacitors, code 16 at tt (transient, "
                "extracted pair and bank). The second peak of each variant is in the table above.",
        "columns": [("delta_f_mhz", "pushing (MHz)", 1), ("delta_vtank_mv", "vtank change (mV)", 1)],
    },
    {
        "bench": "supply_paths", "at": "code=0,16,31", "log": "command.log", "corners": ["tt"],
        "title": "Paths from the supply into the frequency",
        "text": "Settled oscillation with every supply of the core from a bench source, so that each path is "
                "moved alone (transient, extracted pair and bank). vtank moves every block on the tank supply "
                "together, the next columns move the bias supply alone and the tail current alone, and the "
                "last five move one block's copy of vtank by 10 mV (centre tap is the primary's).",
        "columns": [("vtank_mhz_per_v", "vtank (MHz/V)", 1), ("bias_supply_mhz_per_v", "bias supply (MHz/V)", 1),
                    ("tail_mhz_per_pct", "itail (MHz/%)", 1), ("core_mhz_per_v", "core (MHz/V)", 1),
                    ("pair_mhz_per_v", "pair (MHz/V)", 1), ("bank_mhz_per_v", "bank (MHz/V)", 1),
                    ("buffer_mhz_per_v", "buffer (MHz/V)", 1), ("tap_mhz_per_v", "centre tap (MHz/V)", 1)],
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
        "title": "Regulator load step",
        "text": "A 100 uA load step on vtank with the running-buffer and idle-buffer loads, regulator alone "
                "(transient, schematic).",
        "columns": [("overshoot_pct", "ringing (%)", 1)],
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
        "columns": [("dropout_margin_mv", "Vsd - Vdsat (mV)", 1), ("psrr_dc_db", "rejection at DC (dB)", 1),
                    ("psrr_1mhz_db", "rejection at 1 MHz (dB)", 1)],
    },
    {
        "bench": "regulator_loop", "at": "en=0,1", "log": "run.log", "corners": CROSSINGS,
        "title": "Crossings: regulator loop",
        "text": "Fast and hot at 1.62 V, and the passives against the transistors (ss and -40 C with low "
                "resistors and capacitors, ff and 85 C with high ones), core off and on (AC). The same rows "
                "are held in CI by signoff/crossings.toml.",
        "columns": [("phase_margin_deg", "phase margin (deg)", 1), ("gain_margin_db", "gain margin (dB)", 1)],
    },
    {
        "bench": "regulator_startup", "at": "", "log": "run.log", "corners": CROSSINGS,
        "title": "Crossings: regulator start-up",
        "text": "Supply ramps with the bias early and late, bleeder only and loaded (transient, schematic).",
        "columns": [("vtank_peak_v", "peak (V)", 1), ("settle_us", "settling (us)", 1)],
    },
    {
        "bench": "bias_startup", "at": "tramp=1e-6", "log": "run.log", "corners": CROSSINGS,
        "title": "Crossings: reference start-up",
        "text": "Supply ramp of 1 us at trim code 8, untrimmed (transient, schematic).",
        "columns": [("settle_us", "settling (us)", 1), ("itest_ua", "itest (uA)", 1)],
    },
    {
        "bench": "bank", "at": "", "log": "run.log", "corners": CORNERS + CROSSINGS,
        "title": "Bank range and step",
        "text": "Differential capacitance of the bank at 2.44 GHz and the small-signal resonance of the "
                "loaded tank (AC, extracted pair and bank). The top margin is code 0 less 2440 MHz, one step "
                "and 10 MHz, and the bottom margin is the same below code 31.",
        "columns": [("min_step_ff", "smallest step (fF)", 1), ("f_code0_mhz", "code 0 (MHz)", 1),
                    ("f_code16_mhz", "code 16 (MHz)", 1), ("f_code31_mhz", "code 31 (MHz)", 1),
                    ("step_2440_mhz", "step at 2.44 GHz (MHz)", 1), ("top_margin_mhz", "top margin (MHz)", 1),
                    ("bottom_margin_mhz", "bottom margin (MHz)", 1)],
    },
    {
        "bench": "buffer", "at": "", "log": "run.log", "corners": CROSSINGS,
        "title": "Crossings: buffer",
        "text": "As the buffer sweep above.",
        "columns": [("swing_mvpp", "swing (mVpp)", 1), ("delay_ps", "delay (ps)", 1)],
    },
    {
        "bench": "third_harmonic", "at": "code=31", "log": "run.log", "corners": CROSSINGS, "schematic": True,
        "title": "Crossings: open-loop gain at code 31",
        "text": "As the open-loop gain sweep above, at the code with the least gain.",
        "columns": [("loop_carrier", "gain at carrier", 1), ("loop_second", "gain at second peak", 1)],
    },
    {
        "bench": "function", "at": "code=0,16,31", "log": "command.log", "corners": CROSSINGS, "cores": 3,
        "title": "Crossings: whole circuit from power-up",
        "text": "The function bench at the crossings (transient, extracted pair and bank).",
        "columns": [("f_mhz", "frequency (MHz)", 1), ("swing_mvpp", "swing (mVpp)", 1),
                    ("t_swing_ns", "swing time (ns)", 1), ("stress_v", "stress (V)", 1),
                    ("vtank_step_mv", "vtank step (mV)", 1)],
    },
]


def figures(path):
    if not path.exists():
        raise SystemExit(f"missing run log {path}")
    values = dict(FIGURE.findall(path.read_text()))
    return {key: float(value) for key, value in values.items()}


def scaled_core(label, side):
    """A copy of the core with the primary capacitors drawn at another side."""
    text = (ROOT / "cir/core.spice").read_text()
    scaled, count = PRIMARY.subn(lambda match: f"{match[1]}{side}{match[3]}{side}", text)
    if count != 2:
        raise SystemExit(f"expected two primary capacitors in cir/core.spice, found {count}")
    path = BUILD / f"core_{label}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(scaled)
    return path.relative_to(ROOT)


def run(item, corner, label=None, core=None):
    """One signoff sim of a bench at one corner; returns its table rows."""
    name = f"{item['bench']}_{corner}" + (f"_{label}" if label else "")
    out = BUILD / name
    command = ["signoff", "sim", CONFIG, item["bench"], "--corner", corner, "--samples", "0",
               "--out", str(out), "-j", str(item.get("cores", 1))]
    at = item.get("at") or []
    for setting in [at] if isinstance(at, str) else at:
        command += ["--at", setting]
    if item.get("schematic"):
        command.append("--schematic")
    if core:
        command += ["-D", f"core={core}"]
    # exit 1 is a row missed at a corner it was not written for, which the table records;
    # a run that printed nothing is caught below by its missing figures
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise SystemExit(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    folder = out / "spec" / item["bench"]
    runs = sorted(path for path in folder.glob(f"{corner}*")
                  if "sample" not in path.name and (path.name == corner or path.name.startswith(corner + "_")))
    if not runs:
        raise SystemExit(f"no runs of {item['bench']} at {corner}")
    rows = []
    for path in runs:
        values = figures(path / item["log"])
        missing = [key for key, _, _ in item["columns"] if key not in values]
        if missing:
            raise SystemExit(f"{path} lacks {', '.join(missing)}")
        where = path.name[len(corner) + 1:].replace("_", " ") or "-"
        if label:
            where = f"{label.replace('_', ' ')}, {where}"
        rows.append([corner, where] + [f"{values[key] * scale:.4g}" for key, _, scale in item["columns"]])
    return rows


def sweep(item):
    jobs = []
    for corner in item.get("corners", CORNERS):
        for label, side in item.get("variants", [(None, None)]):
            jobs.append((corner, label, scaled_core(label, side) if label else None))
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda job: run(item, *job), jobs))
    return [row for rows in results for row in rows]


def table(item, rows):
    header = ["corner", "where"] + [label for _, label, _ in item["columns"]]
    lines = [item["title"], "-" * len(item["title"]), "", item["text"], "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def heading(title):
    return f"{title}\n{'-' * len(title)}\n"


def replace_sections(text, sections):
    """The recorded file with the named sections written anew in place, or added at its end."""
    for title, section in sections.items():
        start = text.find(heading(title))
        if start < 0:
            text = text.rstrip("\n") + "\n\n" + section
            continue
        later = [text.find(heading(item["title"]), start + 1) for item in SWEEPS]
        end = min([index for index in later if index > start], default=len(text))
        text = text[:start] + section + ("\n" if end < len(text) else "") + text[end:]
    return text


def main():
    keys = sys.argv[1:]
    unknown = [key for key in keys if key not in {item.get("key") for item in SWEEPS}]
    if unknown:
        raise SystemExit(f"no sweep named {', '.join(unknown)}")
    chosen = [item for item in SWEEPS if not keys or item.get("key") in keys]
    sections = {}
    for item in chosen:
        sections[item["title"]] = table(item, sweep(item))
        print(f"swept {item['title']}", file=sys.stderr)
    path = ROOT / "doc/sweeps.rst"
    if keys:
        text = replace_sections(path.read_text(), sections)
    else:
        text = "\n".join(["Sweeps", "======", "",
                          "This file is written by tb/sweeps.py (``make sweeps``) from runs of signoff sim on the "
                          "configuration tb/sweeps.toml, outside CI.", "", *sections.values()])
    path.write_text(text)
    print("wrote doc/sweeps.rst", file=sys.stderr)


if __name__ == "__main__":
    main()
