"""Reference trim on the transistors: one itest measurement at 27 C and 1.8 V."""

import sys

from guitank import simulate, trim

MEASURE_TEMP = 27.0
MEASURE_VDD = 1.8

SETTINGS = """.temp {temp}
.param supply={supply}
.param level0={levels[0]} level1={levels[1]} level2={levels[2]} level3={levels[3]}
"""

# the netlist below must stay the same text in every run, so that one seed draws the same devices
NETLIST = """
* supply ramp, then 30 us to settle
vsupply vdd 0 pwl(0 0 1u {supply})
btemp temp_c 0 v=temper

* trim code through the tester's 1k
vtrim0 logic0 0 pwl(0 0 1u {level0})
vtrim1 logic1 0 pwl(0 0 1u {level1})
vtrim2 logic2 0 pwl(0 0 1u {level2})
vtrim3 logic3 0 pwl(0 0 1u {level3})
rtrim0 logic0 trim0 1k
rtrim1 logic1 trim1 1k
rtrim2 logic2 trim2 1k
rtrim3 logic3 trim3 1k

xbias vdd 0 trim0 trim1 trim2 trim3 itest ireg itail 0 bias

* loads
vtester itest 0 0.9
xreg ireg ireg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail itail itail 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
save vdd temp_c i(vtester)
tran 20n 31u 0 50n
let last = length(time) - 1
let itest_ua = i(vtester)[last] * 1e6
let supply_v = v(vdd)[last]
let temp = v(temp_c)[last]
echo "itest_ua = $&itest_ua"
echo "supply_v = $&supply_v"
echo "temp_c = $&temp"
.endc
.end
"""


def deck(header, netlist, temp, supply, code):
    levels = [supply * bit for bit in trim.trim_bits(code)]
    return (f"bias trim run\n.include {header}\n.include {netlist}\n"
            + SETTINGS.format(temp=temp, supply=supply, levels=levels) + NETLIST)


def body(text):
    return text.split(".param level0", 1)[1].split("\n", 1)[1]


def measure(directory, name, header, netlist, temp, supply, code):
    """itest in uA from one run, after checking the temperature and supply it ran at."""
    output = simulate.run(directory, name, deck(header, netlist, temp, supply, code))
    current = trim.read_value(output, "itest_ua")
    seen_supply = trim.read_value(output, "supply_v")
    seen_temp = trim.read_value(output, "temp_c")
    if abs(seen_supply - supply) > 0.01 or abs(seen_temp - temp) > 0.01:
        raise trim.TrimError(f"{name} ran at {seen_supply} V and {seen_temp} C, not {supply} V and {temp} C")
    print(f"{name} at {seen_temp:g} C, {seen_supply:g} V, trim {code}: itest {current:.3f} uA", file=sys.stderr)
    return current


def trim_reference(env, directory):
    """Trim code from one measurement at the known code, and that measurement."""
    untrimmed = measure(directory, "trim_measure", env["header"], env["netlist"],
                        MEASURE_TEMP, MEASURE_VDD, trim.KNOWN_CODE)
    return trim.trim_code(untrimmed), untrimmed
