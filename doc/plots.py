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
    text = read(DOC / "sweeps.rst")
    title = "Pushing against the supply"
    if title not in text:
        raise SystemExit("doc/sweeps.rst holds no pushing curve: run make sweeps SWEEP=pushing_curve")
    section = text.split(title, 1)[1].split("\n\n\n", 1)[0]
    rows = re.findall(r"\* - (\w+)\n\s+- code (\d+)\S* points \S+\n((?:\s+- \S+\n){6})", section)
    if len(rows) != len(CORNERS) * len(CODES):
        raise SystemExit(f"the pushing curve holds {len(rows)} rows, expected {len(CORNERS) * len(CODES)}")
    supplies = [1.62, 1.71, 1.80, 1.89, 1.98]
    figure, axes = plt.subplots(figsize=SIZE)
    markers = dict(zip(CODES, "os^"))
    for corner, code, cells in rows:
        shifts = [float(cell) for cell in re.findall(r"- (\S+)", cells)][:len(supplies)]
        axes.plot(supplies, shifts, marker=markers[int(code)], markersize=4, color=COLORS[corner])
    corners = [plt.Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS]
    codes = [plt.Line2D([], [], color="0.3", marker=markers[code], linestyle="", label=f"code {code}")
             for code in CODES]
    axes.add_artist(axes.legend(handles=corners, fontsize=8, loc="upper left"))
    axes.legend(handles=codes, fontsize=8, loc="lower left")
    axes.set_xlabel("vdd (V)")
    axes.set_ylabel("frequency change from 1.62 V (kHz)")
    axes.set_title("Pushing, settled runs (extracted cells)", fontsize=10)
    save(figure, "pushing.png")


def waveforms():
    folder = RUNS / "function" / "tt_code_16"
    names = ["out", "isupply", "ireference", "vtank", "ready", "paircurrent"] + whole.STRESS_NODES
    waves = measure.read_vectors(folder / "function.raw", names)
    time = waves["scale"]
    drain = waves["drainp"] - waves["drainn"]
    begins, swings = measure.cycle_swings(time, drain, time[0], time[-1])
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
    for cell in ("pair", "bank", "mirror", "buffer"):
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
