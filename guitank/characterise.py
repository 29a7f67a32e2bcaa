"""Block runs that give the behavioural model its parameters, and the fits on them."""

import math
import re

import numpy as np

from guitank import paths, simulate, tank, trim

CODES = 32
BITS = 5
BANK_HZ = 2.44e9
GATE_BIAS = 1.1
VTANK_STEP = 0.05
TAIL_STEP = 0.05
BIAS_STEP = 0.05
LOW_HZ = 1e3
TONE_HZ = 1e6

# the transformer of cir/transformer.spice, differential
L_PRIMARY = 2.0e-9
L_SECONDARY = 1.6e-9
COUPLING = 0.75

BANK_DECK = """model bank capacitance
.include {header}
.include {netlist}
.param code=0
vtank vtank 0 {vtank}
vreference vref 0 {vref}
vcode0 code0 0 {{{vdd}*(floor(code/1)-2*floor(code/2))}}
vcode1 code1 0 {{{vdd}*(floor(code/2)-2*floor(code/4))}}
vcode2 code2 0 {{{vdd}*(floor(code/4)-2*floor(code/8))}}
vcode3 code3 0 {{{vdd}*(floor(code/8)-2*floor(code/16))}}
vcode4 code4 0 {{{vdd}*(floor(code/16)-2*floor(code/32))}}

* driven differentially about the gate bias
vdrivep drivep 0 dc {gate} ac 0.5
vdriven driven 0 dc {gate} ac 0.5 180
rdrivep drivep tankp 1m
rdriven driven tankn 1m
xbank 0 vtank vref tankp tankn code0 code1 code2 code3 code4 bank

.control
set numdgt=10
let k = 0
while k < {codes}
  alterparam code = $&k
  reset
  ac lin 1 {frequency} {frequency}
  let c = imag(-i(vdrivep)/(v(tankp)-v(tankn)))/(2*pi*{frequency})
  echo "bank_code$&k = $&c"
  let k = k + 1
end
.endc
.end
"""

TAIL = paths.TAIL

BIAS_ANALYSIS = f"""save all
op
let tail = {TAIL}
print tail
alter {{source}} acmag = 1
ac lin 1 {LOW_HZ:g} {LOW_HZ:g}
let low = mag(v(xmirror.filtered))
echo "filtered_low = $&low"
ac lin 1 {TONE_HZ:g} {TONE_HZ:g}
let tone = mag(v(xmirror.filtered))
echo "filtered_tone = $&tone\""""


class CharacterisationError(RuntimeError):
    pass


def read(output, name):
    try:
        return trim.read_value(output, name)
    except trim.TrimError as error:
        raise CharacterisationError(str(error)) from None


def bank_capacitance(env, directory):
    """Differential capacitance of the bank at 2.44 GHz, every code."""
    deck = BANK_DECK.format(header=env["header"], netlist=env["netlist"], vtank=env["vref"], vref=env["vref"],
                            vdd=env["vdd"], gate=GATE_BIAS, codes=CODES, frequency=f"{BANK_HZ:g}")
    output = simulate.run(directory, "model_bank", deck)
    return np.array([read(output, f"bank_code{code}") for code in range(CODES)])


def fit_bank(capacitance):
    """Capacitance at code 0 and the switched capacitance of each bit, least squares over every code."""
    capacitance = np.asarray(capacitance, dtype=float)
    if capacitance.shape != (CODES,) or not np.all(np.isfinite(capacitance)):
        raise CharacterisationError(f"the bank needs {CODES} finite capacitances")
    codes = np.arange(CODES)
    design = np.column_stack([np.ones(CODES)] + [(codes >> bit) & 1 for bit in range(BITS)])
    solution, *_ = np.linalg.lstsq(design, capacitance, rcond=None)
    residual = float(np.abs(design @ solution - capacitance).max())
    return float(solution[0]), [float(value) for value in solution[1:]], residual


def tail_share(ratio, corner, frequency=TONE_HZ):
    """Share of the bias that passes the tail filter, from the response at frequency against DC.

    The path is S0 (1 + share s / wp) / (1 + s / wp), with wp the filter's own
    corner, and its magnitude at frequency is ratio times S0.
    """
    x = frequency / corner
    squared = ratio**2 * (1 + x**2) - 1
    if squared < -1e-9:
        raise CharacterisationError(f"the bias passes {ratio:.4g} at {frequency:g} Hz, below the filter alone")
    return math.sqrt(max(squared, 0.0)) / x


def tail_from_bias(env, directory, trim, itail):
    """Tail current against the bias supply at DC, the tail filter's corner, and the share that passes it."""
    currents = []
    for sign in (-1, 1):
        supply = env["vdd"] + sign * BIAS_STEP
        name = f"model_bias_{'high' if sign > 0 else 'low'}"
        settings = {"vdd": env["vdd"], "bias": supply, "vref": env["vref"]}
        analysis = BIAS_ANALYSIS.format(source="vbias")
        output = simulate.run(directory, name, paths.deck(env, name, 0, trim, settings, analysis))
        currents.append(read(output, "tail"))
        if sign > 0:
            ratio = read(output, "filtered_tone") / read(output, "filtered_low")

    # the filter alone, driven from a bench itail
    settings = {"vdd": env["vdd"], "bias": env["vdd"], "vref": env["vref"], "itail": itail}
    analysis = BIAS_ANALYSIS.format(source="iitail")
    output = simulate.run(directory, "model_filter", paths.deck(env, "model_filter", 0, trim, settings, analysis))
    filtered = read(output, "filtered_tone") / read(output, "filtered_low")
    if not 0 < filtered < 1:
        raise CharacterisationError(f"the tail filter passes {filtered:.4g} of itail at {TONE_HZ:g} Hz")
    corner = TONE_HZ / math.sqrt(1 / filtered**2 - 1)
    return (currents[1] - currents[0]) / (2 * BIAS_STEP), corner, tail_share(ratio, corner)


def rejection_zero(dc, tone, frequency=TONE_HZ):
    """Zero of a one-zero rejection that has gain dc at DC and magnitude tone at frequency."""
    if not (dc != 0 and tone > abs(dc)):
        raise CharacterisationError(f"rejection {tone:.3g} at {frequency:g} Hz is no worse than {abs(dc):.3g} at DC")
    return frequency / math.sqrt((tone / abs(dc))**2 - 1)


def tank_frequency(c_primary, c_secondary, l_primary=L_PRIMARY, l_secondary=L_SECONDARY, coupling=COUPLING):
    return tank.resonances(l_primary, c_primary, l_secondary, c_secondary, coupling)[0] / (2 * math.pi)


def secondary_capacitance(frequency, c_primary, l_primary=L_PRIMARY, l_secondary=L_SECONDARY, coupling=COUPLING):
    """Secondary capacitance that puts the lower resonance at frequency, from
    (1 - w^2 Lp Cp) (1 - w^2 Ls Cs) = k^2 w^4 Lp Cp Ls Cs, below the primary's own resonance."""
    omega2 = (2 * math.pi * frequency)**2
    primary = 1 - omega2 * l_primary * c_primary
    if primary <= 0:
        raise CharacterisationError(f"{frequency / 1e6:.1f} MHz is above the primary's own resonance")
    return primary / (omega2 * l_secondary * (primary + coupling**2 * omega2 * l_primary * c_primary))


def fit_tank(frequencies, bank, iterations=200):
    """Primary and core capacitances that put the tank's lower resonance at two measured frequencies.

    frequencies and bank map two codes to the measured frequency and the
    bank's capacitance there.  The core's capacitance is what the secondary
    needs less the bank's, and must come out the same at both codes.
    """
    (low, high) = sorted(frequencies, key=frequencies.get)
    if not frequencies[high] > frequencies[low] or not bank[low] > bank[high]:
        raise CharacterisationError("the higher frequency must come with the smaller bank capacitance")

    def mismatch(c_primary):
        return (secondary_capacitance(frequencies[high], c_primary) - bank[high]) \
            - (secondary_capacitance(frequencies[low], c_primary) - bank[low])

    # the primary may only take capacitance up to its own resonance at the higher frequency
    upper = (1 - 1e-9) / ((2 * math.pi * frequencies[high])**2 * L_PRIMARY)
    lower = upper * 1e-4
    if mismatch(lower) * mismatch(upper) > 0:
        raise CharacterisationError("no primary capacitance fits both frequencies")
    for _ in range(iterations):
        middle = math.sqrt(lower * upper)
        if mismatch(middle) * mismatch(lower) > 0:
            lower = middle
        else:
            upper = middle
    c_primary = math.sqrt(lower * upper)
    return {
        "l_primary": L_PRIMARY, "l_secondary": L_SECONDARY, "coupling": COUPLING,
        "c_primary": c_primary,
        "c_core": secondary_capacitance(frequencies[high], c_primary) - bank[high],
    }

BUFFER_DECK = """model buffer input capacitance and delay
.include {header}
.include {netlist}
.include divider.spice
.param vtank_dc={vtank}
.csparam vtank_dc={vtank}

* tank supply, stepped by alter
vsupply supply 0 dc {vtank}
rsupply supply vtank 0.5

* secondary of the tank, 250 ohm a side, at the gate bias and swing of the running core
vinp sourcep 0 dc {gate} ac 1 sin({gate} {amplitude} {frequency} 0 0 0)
vinn sourcen 0 dc {gate} ac 1 180 sin({gate} {amplitude} {frequency} 0 0 180)
rinp sourcep inp 250
rinn sourcen inn 250

xbuffer vtank 0 inp inn outp outn buffer
xload vtank 0 outp outn divider_input

.control
set numdgt=10
let step = {step}
let vlow = vtank_dc - step
let vhigh = vtank_dc + step
let cycles = 8
foreach level $&vlow $&vhigh
  alter vsupply dc = $level
  ac lin 1 {frequency} {frequency}
  let admittance = (v(sourcep) - v(inp)) / 250 / v(inp)
  let capacitance = imag(admittance) / (2 * pi * {frequency})
  echo "capacitance = $&capacitance"
  tran 0.5p 14n 8n
  let input = v(inp) - v(inn)
  let output = v(outp) - v(outn)
  let total = 0
  let k = 1
  while k le cycles
    meas tran rising when input=0 rise=$&k
    meas tran following when output=0 rise=$&k
    let lag = following - rising
    if lag lt 0
      let lag = lag + 1 / {frequency}
    end
    let total = total + lag
    let k = k + 1
  end
  let delay = total / cycles
  echo "delay = $&delay"
end
.endc
.end
"""

VALUES = re.compile(r"^\s*(capacitance|delay)\s*=\s*(\S+)", re.MULTILINE)


def buffer_sensitivity(env, directory, vtank, gate, amplitude, frequency=BANK_HZ):
    """Differential input capacitance and delay of the buffer per volt of its supply, about vtank."""
    deck = BUFFER_DECK.format(header=env["header"], netlist=env["netlist"], vtank=f"{vtank:.6g}",
                              gate=f"{gate:.6g}", amplitude=f"{amplitude:.6g}", frequency=f"{frequency:g}",
                              step=VTANK_STEP)
    output = simulate.run(directory, "model_buffer", deck)
    values = {"capacitance": [], "delay": []}
    for name, text in VALUES.findall(output):
        try:
            values[name].append(float(text))
        except ValueError as error:
            raise CharacterisationError(f"{name} = {text} is not a number") from error
    if any(len(series) != 2 for series in values.values()):
        raise CharacterisationError("the buffer run printed no capacitance and delay at both supplies")
    # one side's capacitance to ground is twice the differential capacitance
    capacitance = (values["capacitance"][1] - values["capacitance"][0]) / (4 * VTANK_STEP)
    delay = (values["delay"][1] - values["delay"][0]) / (2 * VTANK_STEP)
    return capacitance, delay
