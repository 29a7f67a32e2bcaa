"""Settled runs at both supply ends, fixed code, after reference trim."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from guitank import reference, simulate, whole  # noqa: E402

SUPPLIES = (1.62, 1.98)


def main():
    env = simulate.environment()
    code = simulate.integer_parameter("code")
    directory = env["directory"]

    trim, untrimmed = reference.trim_reference(env, directory)
    timing = whole.SEQUENCES["settled"]
    start, stop = timing["ten1"] + 60e-9, timing["tstop"]

    frequencies = {}
    for vsupply in SUPPLIES:
        name = f"pushing_{vsupply:.2f}".replace(".", "p")
        probes = ("headroom",) if vsupply == SUPPLIES[0] else ()
        _, waves = whole.run(env, directory, name, "settled", vsupply, code, trim, probes=probes)
        steady = whole.oscillation(waves, start, stop, vsupply, env["vref"])
        frequencies[vsupply] = steady["frequency"]
        if probes:
            headroom = float(waves["headroom"][(waves["time"] >= start) & (waves["time"] <= stop)].min())
        print(f"corner {env['corner']}, {env['temperature']} C, {vsupply} V, code {code}, trim {trim}: "
              f"{steady['frequency'] / 1e6:.4f} MHz, vtank {steady['vtank']:.5f} V", file=sys.stderr)

    print(f"pass device vsd - vdsat at {SUPPLIES[0]} V, least while oscillating: {headroom * 1e3:.1f} mV",
          file=sys.stderr)

    delta = abs(frequencies[SUPPLIES[1]] - frequencies[SUPPLIES[0]])
    print(f"delta_f_mhz = {delta / 1e6:.4f}")
    print(f"pass_headroom_mv = {headroom * 1e3:.1f}")


if __name__ == "__main__":
    main()
