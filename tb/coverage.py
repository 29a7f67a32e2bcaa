"""Code nearest the band centre on the transistors, after trim, as the search logic chooses it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from guitank import reference, search, simulate, whole  # noqa: E402

TARGET = 2441.75e6


def main():
    env = simulate.environment()
    directory = env["directory"]
    trim, _ = reference.trim_reference(env, directory)

    def frequency(code):
        name = f"coverage_{code}"
        waves = whole.settled(env, directory, name, env["vdd"], code, trim)
        value = whole.settled_oscillation(waves, whole.ENABLE, whole.SETTLED_STOP, env["vdd"], env["vref"],
                                          name)["frequency"]
        print(f"corner {env['corner']}, code {code}: {value / 1e6:.3f} MHz", file=sys.stderr)
        return value

    # the code that the search logic's bit-by-bit search chooses, from three or four runs instead of five or six
    code, seen = search.nearest(frequency, TARGET)
    name, seconds = simulate.longest_run()
    print(f"searched code {code} after {len(seen)} runs, longest run {name}", file=sys.stderr)
    print(f"f_best_mhz = {seen[code] / 1e6:.3f}")
    print(f"code = {code}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"cpu_total_s = {simulate.total_cpu():.1f}")


if __name__ == "__main__":
    main()
