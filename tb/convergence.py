"""Convergence of the shortened whole-circuit runs, read from the run folders of a signoff run at the longer settings.

    python3 tb/convergence.py BUILD [BENCH ...]
    python3 tb/convergence.py --compare OLD NEW

BUILD holds the run folders of a `signoff run` made at the longer settings
(build/signoff after `make check` at those settings).  A shorter run at the
same step is the first part of the longer one, so each figure is read twice
from the same waveforms: over the longer window that the run holds and over
the shorter one that the benches now use (for the load step, 300 ns after
the step against 400 ns, with the step where the run has it).  The moved
disable of the function bench is not a truncation; its first window and its
second enable are read apart here, and the whole run is compared row by row
with the next clean-clone run.  With --compare, every value of every row in the
spec/values.csv of each configuration under OLD is set against the same
row and place under NEW, and each change against a tenth of the old value's
margin to the row's limits.  Nothing here runs in CI; doc/failures.rst
records its output.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from guitank import measure, whole  # noqa: E402

# the settings that the benches used before the shorter runs
LONG_SETTLED_STOP = 200e-9
LONG_FIRST_ON = 250e-9
LONG_SECOND_ON = 120e-9
LONG_LOAD_START = 200e-9
LONG_LOAD_STOP = 600e-9

BASE = ["out", "isupply", "ireference", "vtank", "ready", "paircurrent"] + whole.STRESS_NODES


def waves(path, extra=(), origin=0.0):
    columns = measure.read_vectors(path, BASE + list(extra))
    columns["time"] = columns.pop("scale") + origin
    return columns


def quiet(function, *args):
    """Call a measurement that prints its window to stderr, without the print."""
    stderr, sys.stderr = sys.stderr, open("/dev/null", "w")
    try:
        return function(*args)
    finally:
        sys.stderr.close()
        sys.stderr = stderr


def settled_frequency(path, vsupply, vref, stop, extra=()):
    run = waves(path, extra)
    return quiet(whole.settled_oscillation, run, whole.ENABLE, stop, vsupply, vref, path.stem)


def pushing(folder, vref):
    low, high = folder / "pushing_1p620.raw", folder / "pushing_1p980.raw"
    rows = []
    for stop in (LONG_SETTLED_STOP, whole.SETTLED_STOP):
        ends = [settled_frequency(path, vsupply, vref, stop, extra)
                for path, vsupply, extra in ((low, 1.62, ("headroom",)), (high, 1.98, ()))]
        rows.append(abs(ends[1]["frequency"] - ends[0]["frequency"]) / 1e6)
    return {"delta_f_mhz": rows}


def coverage(folder, vdd, vref):
    figures = {}
    for path in sorted(folder.glob("coverage_*.raw")):
        figures[f"f_{path.stem}_mhz"] = [settled_frequency(path, vdd, vref, stop)["frequency"] / 1e6
                                         for stop in (LONG_SETTLED_STOP, whole.SETTLED_STOP)]
    return figures


def edges(deck):
    """Enable edges of the function run, from the coarse run's enable source, which starts at time zero."""
    points = [float(value) for value in re.search(r"venable enable 0 pwl\(([^)]*)\)", deck).group(1).split()]
    return points[0::2]


def function(folder, vdd, vref):
    deck = (folder / "function_state.sp").read_text()
    times = edges(deck)
    origin = float(measure.read_raw(folder / "function_state.raw")[2][-1, 0])
    run = waves(folder / "function.raw", origin=origin)
    time = run["time"]
    if "early_1" in folder.name:
        disable, second = times[3], times[5]
        first = float(measure.rising_crossings(time, run["steer"], time[0], disable, 0.6)[0])
    else:
        first, disable, second = times[1], times[3], times[5]
    figures = {key: [] for key in ("f_mhz", "swing_mvpp", "power_mw", "t_swing_ns", "vtank_step_mv")}
    for first_on, second_on in ((LONG_FIRST_ON, LONG_SECOND_ON), (whole.FIRST_ON, whole.SECOND_ON)):
        end = first + first_on
        steady = quiet(whole.settled_oscillation, run, first, end, vdd, vref, "first enable")
        figures["f_mhz"].append(steady["frequency"] / 1e6)
        figures["swing_mvpp"].append(steady["swing"] * 1e3)
        figures["power_mw"].append(steady["power"] * 1e3)
        # the long run's own stop sits a few fs before the second window's end
        stop = min(second + second_on, float(time[-1]))
        figures["t_swing_ns"].append(max(whole.swing_time(run, first, end), whole.swing_time(run, second, stop)) * 1e9)
        step = whole.supply_step(run, second, stop)
        if "early_1" not in folder.name:
            step = max(step, whole.supply_step(run, first, end))
        figures["vtank_step_mv"].append(step * 1e3)
    return figures


def load_step(folder, vdd, vref):
    """Ringing ratio with the final level read over the last fifth of 300 ns after the step, against 400 ns."""
    run = waves(folder / "load_step.raw")
    time = run["time"]
    opened, _ = quiet(whole.window, run, whole.ENABLE, LONG_LOAD_START)
    ratios = []
    for stop in (LONG_LOAD_STOP, LONG_LOAD_START + 300e-9):
        crossings = measure.rising_crossings(time, run["drainp"] - run["drainn"], opened, stop)
        means = measure.cycle_means(time, run["vtank"], crossings)
        begins = crossings[:-1]
        final = means[begins >= stop - 0.2 * (stop - LONG_LOAD_START)].mean()
        ratios.append(measure.ringing(means[begins >= LONG_LOAD_START] - final) * 100)
    return {"overshoot_pct": ratios}


def limits(root):
    """min and max of every [[spec]] row of the configurations in signoff/, by row name."""
    rows = {}
    for path in sorted((root / "signoff").glob("*.toml")):
        data = tomllib.loads(path.read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = (row.get("min"), row.get("max"))
    return rows


def values(build):
    """Every value of spec/values.csv under build, by configuration, row and place."""
    found = {}
    for path in sorted(build.glob("*/spec/values.csv")):
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    found[(path.parent.parent.name, record["row"], record["where"])] = float(record["value"])
                except ValueError:
                    raise SystemExit(f"{path}: {record['row']} at {record['where']} reads {record['value']!r}")
    if not found:
        raise SystemExit(f"no spec/values.csv under {build}")
    return found


def compare(old_build, new_build):
    """Each row's largest change against the smallest tenth of its margins; True when every change is inside."""
    bounds = limits(Path(__file__).resolve().parent.parent)
    old, new = values(old_build), values(new_build)
    # a place that the new run reads with a parameter added (first_on_ns at the crossings) is the same place
    for key in [key for key in new if key not in old]:
        tokens = set(key[2].split())
        matches = [place for place in old if place[:2] == key[:2] and place not in new
                   and set(place[2].split()) < tokens]
        if len(matches) == 1:
            new[matches[0]] = new.pop(key)
    missing = sorted(set(old) ^ set(new))
    for key in missing:
        print(f"{key[0]} {key[1]} at {key[2]}: only in {'the old' if key in old else 'the new'} run")
    inside = not missing
    rows = sorted({key[:2] for key in old if key in new})
    for configuration, row in rows:
        low, high = bounds.get(row, (None, None))
        changes, tenths = [], []
        for key in old:
            if key[:2] != (configuration, row) or key not in new:
                continue
            changes.append((abs(new[key] - old[key]), key[2], old[key], new[key]))
            margins = [old[key] - low] if low is not None else []
            margins += [high - old[key]] if high is not None else []
            if margins:
                tenths.append(min(margins) / 10)
        change, where, before, after = max(changes)
        tenth = min(tenths) if tenths else math.inf
        within = change == 0 or change < tenth
        verdict = "inside" if within else "OUTSIDE"
        inside &= within
        print(f"{configuration} {row}: largest change {change:.4g} at {where} ({before:.5g} to {after:.5g}), "
              f"least tenth of margin {tenth:.4g}: {verdict}")
    return inside


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--compare":
        if not compare(Path(sys.argv[2]), Path(sys.argv[3])):
            raise SystemExit("a change is not inside a tenth of its margin, or a value is missing")
        return
    if len(sys.argv) < 2:
        raise SystemExit("usage: convergence.py BUILD [BENCH ...]")
    build = Path(sys.argv[1])
    benches = sys.argv[2:] or ["pushing", "coverage", "function", "load_step"]
    corners = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98, "ff_hot_low_supply": 1.62,
               "ss_cold_passives_low": 1.62, "ff_hot_passives_high": 1.98}
    found = 0
    for folder in sorted(build.glob("*/spec/*/*")):
        bench = folder.parent.name
        corner = next((name for name in sorted(corners, key=len, reverse=True) if folder.name.startswith(name)),
                      None)
        if corner is None or bench not in benches:
            continue
        vdd, vref = corners[corner], 1.2
        if bench == "pushing":
            figures = pushing(folder, vref)
        elif bench == "coverage":
            figures = coverage(folder, vdd, vref)
        elif bench == "function":
            figures = function(folder, vdd, vref)
        else:
            figures = load_step(folder, vdd, vref)
        found += 1
        for key, (long, short) in figures.items():
            print(f"{folder.parent.parent.parent.name} {bench} {folder.name} {key}: {long:.4f} long, "
                  f"{short:.4f} short, {short - long:+.4f}")
    if not found:
        raise SystemExit(f"no run folder of {', '.join(benches)} under {build}")


if __name__ == "__main__":
    main()
