"""Search of the code nearest the band centre on the transistors, after trim."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from guitank import reference, search, simulate, whole  # noqa: E402

TARGET = 2441.75e6


def main():
    env = simulate.environment()
    directory = env["directory"]
    trim, _ = reference.trim_reference(env, directory)
    timing = whole.SEQUENCES["settled"]

    def frequency(code):
        _, waves = whole.run(env, directory, f"coverage_{code}", "settled", env["vdd"], code, trim)
        value = whole.oscillation(waves, timing["ten1"] + 60e-9, timing["tstop"], env["vdd"], env["vref"])["frequency"]
        print(f"corner {env['corner']}, code {code}: {value / 1e6:.3f} MHz", file=sys.stderr)
        return value

    code, seen = search.search(frequency, TARGET)
    print(f"searched code {code} after {len(seen)} runs", file=sys.stderr)
    print(f"f_best_mhz = {seen[code] / 1e6:.3f}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()
