"""ngspice runs of the whole Guitank circuit for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

from guitank import merge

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
    "xpair.xpairp": ("drainp", "gaten", "xpair.source", "0"),
    "xpair.xpairn": ("drainn", "gatep", "xpair.source", "0"),
    "xpair.xdummyp": ("vtank", "vgate", "xpair.dummy", "0"),
    "xpair.xdummyn": ("vtank", "vgate", "xpair.dummy", "0"),
    "xpair.xsteerpair": ("xpair.source", "steer", "tail", "0"),
    "xpair.xsteerdummy": ("xpair.dummy", "xpair.steerb", "tail", "0"),
    "xmirror.xtail": ("tail", "xmirror.filtered", "0", "0"),
    "xmirror.xdiode": ("itail", "itail", "0", "0"),
}
for _bit in range(5):
    CORE_DEVICES[f"xbank.xswitch{_bit}"] = (f"xbank.bitp{_bit}", f"xbank.gate{_bit}", f"xbank.bitn{_bit}", "0")

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation(\(s\)|s)? aborted|timestep too small|singular matrix",
                     re.IGNORECASE | re.MULTILINE)


# CPU seconds of each ngspice run of this process, read from that child's own resource usage
CPU_SECONDS = {}


class SimulationError(RuntimeError):
    pass


def longest_run():
    """Name and CPU seconds of the longest ngspice run of this process."""
    if not CPU_SECONDS:
        raise SimulationError("no simulation has run")
    name = max(CPU_SECONDS, key=CPU_SECONDS.get)
    return name, CPU_SECONDS[name]


def total_cpu():
    """CPU seconds of all ngspice runs of this process."""
    if not CPU_SECONDS:
        raise SimulationError("no simulation has run")
    return sum(CPU_SECONDS.values())


def environment():
    """Corner settings that signoff passes to a command bench.

    The netlist is signoff's, with identical parallel transistors merged
    where the run has no mismatch (guitank/merge.py); a mismatch sample
    simulates every transistor as drawn.
    """
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff, missing " + ", ".join(missing))
    header, directory = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_DIR"])
    try:
        netlist, counts = merge.netlist_for_run(header, Path(os.environ["SIGNOFF_NETLIST"]), directory)
    except merge.MergeError as error:
        raise SimulationError(f"netlist: {error}") from error
    if counts:
        print(f"netlist: {counts[0]} transistors simulated as {counts[1]} instances, identical parallel copies "
              f"merged (no mismatch in this run)", file=sys.stderr)
    else:
        print("netlist: mismatch on, every transistor simulated as drawn", file=sys.stderr)
    return {
        "header": header,
        "netlist": netlist,
        "directory": directory,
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
    # waited for by its own pid, so that runs in parallel threads each get their own CPU time
    with open(directory / f"{name}.out", "w") as console:
        process = subprocess.Popen(["ngspice", "-b", "-o", log.name, deck.name], cwd=directory,
                                   stdin=subprocess.DEVNULL, stdout=console, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    print(f"{name}: {CPU_SECONDS[name]:.1f} s of CPU", file=sys.stderr)
    output = log.read_text() if log.exists() else ""
    if process.returncode != 0 or FAILURE.search(output):
        tail = "\n".join(output.splitlines()[-20:])
        raise SimulationError(f"ngspice failed on {deck} (exit {process.returncode}):\n{tail}")
    return output


def whole_circuit(header, netlist, parameters, control, extra=()):
    """Deck of the whole circuit in its fixture, with .param lines and a control block."""
    # klu is a quarter faster than the sparse solver, but takes no .ic on a node whose matrix entry it did not make
    lines = ["guitank whole circuit", f".include {header}", f".include {netlist}", ".option klu"]
    lines += [f".include {ROOT / path}" for path in TOP_LEVEL]
    lines += [f".param {key}={value}" for key, value in parameters.items()]
    lines += list(extra)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def integer_parameter(name, default=None):
    """A row parameter that must be a whole number, such as the bank code."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        if default is None:
            raise SimulationError(f"parameter {name} is not set")
        return default
    value = float(text)
    if value != int(value):
        raise SimulationError(f"parameter {name} = {text} is not a whole number")
    return int(value)
