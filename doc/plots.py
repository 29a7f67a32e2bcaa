"""Datasheet curves from the last signoff run and the recorded sweeps, and the layout views."""

import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from guitank import measure, whole  # noqa: E402

RUNS = ROOT / "build/signoff/guitank/spec"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CODES = (0, 16, 31)
SIZE = (5.0, 3.2)
DPI = 100

TABLE = re.compile(r"^model frequency by code \(MHz\): (.*)$", re.MULTILINE)
TRANSISTOR = re.compile(r"^(code (\d+)|check code): ([0-9.]+) MHz", re.MULTILINE)
PUSHED = re.compile(r"^corner \w+, \S+ C, ([0-9.]+) V, code \d+, trim \d+: ([0-9.]+) MHz", re.MULTILINE)
REFERENCE = re.compile(r"\* - (\w+)\n\s+- temp (\S+) vdd (\S+)\n\s+- \d+\n\s+- (\S+)")


def read(path):
    if not path.exists():
        raise SystemExit(f"missing {path.relative_to(ROOT)}: run make check (and make sweeps) first")
    return path.read_text()


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)


def frequency_by_code():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        log = read(RUNS / "model" / corner / "command.log")
        table = TABLE.findall(log)
        if len(table) != 1:
            raise SystemExit(f"the model log of {corner} holds no single frequency table")
        values = [float(value) for value in table[0].split()]
        axes.plot(range(len(values)), values, color=COLORS[corner], label=f"{corner}, model")
        points = {16 if match[0] == "check code" else int(match[1]): float(match[2])
                  for match in TRANSISTOR.findall(log)}
        axes.plot(list(points), list(points.values()), "o", color=COLORS[corner], markersize=4)
    axes.axhspan(2400, 2483.5, color="0.9", zorder=0)
    axes.set_xlabel("bank code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Frequency against code (dots: transistors)", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, "frequency_code.png")


def reference_over_temperature():
    text = read(DOC / "sweeps.rst")
    section = text.split("Trimmed reference current over temperature", 1)[1].split("\n\n\n", 1)[0]
    rows = REFERENCE.findall(section)
    if not rows:
        raise SystemExit("doc/sweeps.rst holds no trimmed reference table")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for supply in ("1.62", "1.98"):
            points = sorted((float(temp), float(current)) for name, temp, vdd, current in rows
                            if name == corner and vdd == supply)
            if points:
                style = "-" if supply == "1.62" else "--"
                axes.plot(*zip(*points), style, marker="o", markersize=3, color=COLORS[corner],
                          label=f"{corner}, {supply} V")
    axes.axhspan(95, 105, color="0.9", zorder=0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("itest (uA)")
    axes.set_title("Trimmed reference current", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    save(figure, "reference_temperature.png")


def pushing():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for code, marker in zip(CODES, "os^"):
            points = sorted((float(supply), float(frequency)) for supply, frequency
                            in PUSHED.findall(read(RUNS / "pushing" / f"{corner}_code_{code}" / "command.log")))
            if len(points) != 2:
                raise SystemExit(f"the pushing log of {corner}, code {code} holds {len(points)} runs")
            supplies, frequencies = zip(*points)
            shift = [1e3 * (value - frequencies[0]) for value in frequencies]
            axes.plot(supplies, shift, marker=marker, color=COLORS[corner], label=f"{corner}, code {code}")
    axes.set_xlabel("vdd (V)")
    axes.set_ylabel("frequency change (kHz)")
    axes.set_title("Pushing, settled runs (extracted pair and bank)", fontsize=10)
    axes.legend(fontsize=6, ncol=3)
    save(figure, "pushing.png")


def waveforms():
    folder = RUNS / "function" / "tt_code_16"
    names = ["out", "isupply", "ireference", "vtank", "ready", "tailcurrent"] + whole.STRESS_NODES
    waves = measure.read_columns(folder / "function.txt", names)
    time = waves["scale"]
    drain = waves["drainp"] - waves["drainn"]
    begins, swings = measure.cycle_swings(time, drain, 0, time[-1])
    # two nanoseconds, 50 ns after the first enable reaches its full swing
    start = begins[np.nonzero(swings >= 0.99 * swings.max())[0][0]] + 50e-9
    inside = (time >= start) & (time <= start + 2e-9)
    figure, axes = plt.subplots(figsize=SIZE)
    shown = 1e9 * (time[inside] - start)
    axes.plot(shown, waves["drainp"][inside], label="drainp")
    axes.plot(shown, waves["drainn"][inside], label="drainn")
    axes.plot(shown, waves["out"][inside], label="outp - outn")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Drains and divider input, tt, code 16", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, "waveforms.png")


def layouts():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise SystemExit("PYTHON_EXE (a Python with the klayout module) is not set")
    for cell in ("pair", "bank"):
        subprocess.run([python, "layout/plot.py", f"build/layout/{cell}.gds", f"doc/{cell}.png"], cwd=ROOT,
                       check=True)


def main():
    frequency_by_code()
    reference_over_temperature()
    pushing()
    waveforms()
    layouts()


if __name__ == "__main__":
    main()
