"""ngspice runs of the whole Guitank circuit for the command benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

TOP_LEVEL = ["cir/guitank.spice", "cir/transformer.spice", "cir/wires.spice",
             "tb/divider.spice", "tb/whole.spice"]

# nodes of the core and bank devices, for the stress measurement
CORE_DEVICES = {
    "xcore.xenable": ("xcore.source", "xcore.enable_gate", "xcore.tail", "0"),
    "xcore.xpairp": ("drainp", "gaten", "xcore.source", "0"),
    "xcore.xpairn": ("drainn", "gatep", "xcore.source", "0"),
    "xcore.xtail": ("xcore.tail", "xcore.filtered", "0", "0"),
    "xcore.xdiode": ("itail", "itail", "0", "0"),
}
for _bit in range(5):
    CORE_DEVICES[f"xbank.xswitch{_bit}"] = (f"xbank.bitp{_bit}", f"xbank.gate{_bit}", f"xbank.bitn{_bit}", "0")

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation(s)? aborted|timestep too small|singular matrix",
                     re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff, missing " + ", ".join(missing))
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "directory": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
        "vref": float(os.environ.get("SIGNOFF_VREF", "1.2")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def run(directory, name, text):
    """Write a deck, run ngspice in batch mode and return its log."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(SPICEINIT)
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=directory,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = log.read_text() if log.exists() else ""
    if result.returncode != 0 or FAILURE.search(output):
        tail = "\n".join(output.splitlines()[-20:])
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}):\n{tail}")
    return output


def whole_circuit(header, netlist, parameters, control, extra=()):
    """Deck of the whole circuit in its fixture, with .param lines and a control block."""
    lines = ["guitank whole circuit", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in TOP_LEVEL]
    lines += [f".param {key}={value}" for key, value in parameters.items()]
    lines += list(extra)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def integer_parameter(name):
    """A row parameter that must be a whole number, such as the bank code."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise SimulationError(f"parameter {name} is not set")
    value = float(text)
    if value != int(value):
        raise SimulationError(f"parameter {name} = {text} is not a whole number")
    return int(value)
