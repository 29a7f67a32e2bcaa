"""Reference trim at 27 C and 1.8 V, then itest at the corner's supply and temperature."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from guitank import reference, simulate, trim  # noqa: E402


def main():
    env = simulate.environment()
    directory = env["directory"]

    code, untrimmed = reference.trim_reference(env, directory)

    measured = reference.deck(env["header"], env["netlist"], reference.MEASURE_TEMP, reference.MEASURE_VDD,
                              trim.KNOWN_CODE)
    checked = reference.deck(env["header"], env["netlist"], env["temperature"], env["vdd"], code)
    if reference.body(measured) != reference.body(checked) or \
            measured.split(".temp")[0] != checked.split(".temp")[0]:
        raise trim.TrimError("the two decks differ beyond their settings")
    current = reference.measure(directory, "trim_check", env["header"], env["netlist"],
                                env["temperature"], env["vdd"], code)

    print(f"untrimmed_ua = {untrimmed:.4f}")
    print(f"trim_code = {code}")
    print(f"current_ua = {current:.4f}")


if __name__ == "__main__":
    main()
