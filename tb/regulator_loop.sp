regulator loop gain, core off (en=0) or on (en=1)

.include cir/regulator.spice

.param en=1

* supply, and the reference of the regulator alone, so the ac drive reaches only its ota
vdd vdd 0 {vdd}
vsrc vsrc 0 {vref} ac 1
rsrc vsrc vref 1k

* ireg from a pmos mirror, as the bias block feeds it
ibias pbias 0 20u
xbiasd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiaso ireg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xreg vdd 0 vref ireg vtank regulator

* the loads as the macro has them: core, bank, buffer and transformer at their operating point
.include cir/core.spice
.include cir/bank.spice
.include cir/buffer.spice
.include cir/transformer.spice
.include cir/wires.spice
.include tb/divider.spice
vreference reference 0 {vref}
rreference reference vbias 100
vcode4 code4 0 {vdd}
vcodelow codelow 0 0
venable enable 0 {en*vdd}
renable enable en 1k
iitail vdd itail 100u
xcore 0 vbias itail en drainp drainn gatep gaten vgate core
xbank 0 vtank vbias gatep gaten codelow codelow codelow codelow code4 bank
xbuffer vtank 0 gatep gaten outp outn buffer
xtransformer drainp drainn vtank gatep gaten vgate transformer
xwires 0 drainp drainn gatep gaten vtank outp outn wires
vdivider divider_supply 0 1.2
xdivider divider_supply 0 outp outn divider_input

.control
set num_threads=1
save vtank xreg.fb xreg.refint
op
print v(vtank)
ac dec 100 10 10G

* vtank returns to the ota with unity gain and refint, behind the soft-start filter, reaches only the ota gate,
* so T = H / (1 - H) with H taken from the ota input
let h = v(xreg.fb) / v(xreg.refint)
let t = h / (1 - h)
let mag = db(t)
let ph = 180 / pi * cph(t)
let freq = real(frequency)
let n = length(freq)

* unity-gain crossover, interpolated in log frequency
let fu = 0
let pm = 0
let k = 0
while k < n - 1
  if mag[k] > 0
    if mag[k + 1] <= 0
      let x = mag[k] / (mag[k] - mag[k + 1])
      let fu = exp(ln(freq[k]) + x * (ln(freq[k + 1]) - ln(freq[k])))
      let pm = 180 + ph[k] + x * (ph[k + 1] - ph[k])
      break
    end
  end
  let k = k + 1
end

* phase crossing of -180 degrees
let f180 = 0
let gm = 0
let k = 0
while k < n - 1
  if ph[k] > -180
    if ph[k + 1] <= -180
      let x = (ph[k] + 180) / (ph[k] - ph[k + 1])
      let f180 = exp(ln(freq[k]) + x * (ln(freq[k + 1]) - ln(freq[k])))
      let gm = -(mag[k] + x * (mag[k + 1] - mag[k]))
      break
    end
  end
  let k = k + 1
end

let dcgain = mag[0]
echo "dc loop gain (dB): $&dcgain"
if fu > 0
  echo "unity-gain crossover (Hz): $&fu"
  echo "phase_margin_deg = $&pm"
else
  * no crossing: stop with an error so the run is void
  echo "error: the loop gain never crosses 0 dB below 10 GHz"
  let void = missing_unity_crossing
end
if f180 > 0
  echo "phase crossover (Hz): $&f180"
  echo "gain_margin_db = $&gm"
else
  echo "note: the phase never reaches -180 degrees below 10 GHz, gain margin printed as 99"
  echo "gain_margin_db = 99"
end
.endc

.end
