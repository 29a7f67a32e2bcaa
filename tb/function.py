"""Whole circuit from power-up: trim, ramp, enable, disable, enable."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from guitank import reference, simulate, whole  # noqa: E402


def main():
    env = simulate.environment()
    code = simulate.integer_parameter("code")
    directory = env["directory"]

    trim, untrimmed = reference.trim_reference(env, directory)
    print(f"corner {env['corner']}, {env['vdd']} V, {env['temperature']} C, code {code}, "
          f"trim {trim} from {untrimmed:.2f} uA", file=sys.stderr)

    power_up, waves = whole.run(env, directory, "function", "function", env["vdd"], code, trim)
    timing = whole.SEQUENCES["function"]
    steady = whole.oscillation(waves, timing["ten2"] + 60e-9, timing["tstop"], env["vdd"], env["vref"])
    first = whole.swing_time(waves, timing["ten1"], timing["tdis"])
    second = whole.swing_time(waves, timing["ten2"], timing["tstop"])
    stress, device, terminals = whole.core_stress(power_up, waves)
    print(f"vtank {steady['vtank']:.4f} V, swing time {first * 1e9:.2f} and {second * 1e9:.2f} ns, "
          f"stress on {device} {terminals[0]}-{terminals[1]}", file=sys.stderr)

    print(f"f_mhz = {steady['frequency'] / 1e6:.3f}")
    print(f"swing_mvpp = {steady['swing'] * 1e3:.1f}")
    print(f"t_swing_ns = {max(first, second) * 1e9:.2f}")
    print(f"power_mw = {steady['power'] * 1e3:.3f}")
    print(f"stress_v = {stress:.4f}")


if __name__ == "__main__":
    main()
