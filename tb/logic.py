"""Search logic testbench in Icarus, around the behavioural oscillator and prescaler."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb/logic/oscillator.sv", ROOT / "tb/logic/search_tb.sv", ROOT / "rtl/search.sv"]
INCLUDE = ROOT / "tests/cases"
FIGURES = ("failures", "unknown_outputs")
CASE = re.compile(r"case (\w+) (pass|fail): ")


class BenchError(Exception):
    pass


def parse(log):
    """Figures of the bench summary, checked against the case lines."""
    figures = {}
    failed = 0
    cases = 0
    for line in log.splitlines():
        match = CASE.match(line)
        if match:
            cases += 1
            failed += match.group(2) == "fail"
            continue
        name, equals, value = line.partition(" = ")
        if name in FIGURES:
            if not equals or not re.fullmatch(r"\d+", value.strip()):
                raise BenchError(f"cannot read {line!r}")
            if name in figures:
                raise BenchError(f"{name} printed twice")
            figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError("bench summary missing " + ", ".join(missing))
    if cases == 0:
        raise BenchError("bench ran no case")
    if figures["failures"] != failed:
        raise BenchError(f"summary gives {figures['failures']} failures, case lines {failed}")
    return figures


def run(directory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    image = directory / "logic.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(INCLUDE), "-s", "search_tb", "-o", str(image)]
        + [str(source) for source in SOURCES],
        capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited with {compiled.returncode}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=directory)
    log = simulated.stdout + simulated.stderr
    (directory / "logic.log").write_text(log)
    sys.stderr.write(log)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}")
    return parse(simulated.stdout)


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            directory = Path(os.environ["SIGNOFF_DIR"])
            directory.mkdir(parents=True, exist_ok=True)
            figures = run(directory)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as name:
                figures = run(Path(name))
    except BenchError as problem:
        print(f"logic bench: {problem}", file=sys.stderr)
        sys.exit(1)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
