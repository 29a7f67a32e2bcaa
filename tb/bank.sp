guitank bank capacitance and tank centring
.include cir/bank.spice
.include cir/core.spice
.include cir/mirror.spice
.include cir/pair.spice
.include cir/buffer.spice
.include cir/transformer.spice
.include cir/wires.spice
.include tb/divider.spice

.param code=0
.param enable=1
.include tb/tank.spice

* bank alone, driven differentially at 2.44 GHz about the gate bias
vdrivep drivep 0 dc 1.1 ac 0.5
vdriven driven 0 dc 1.1 ac 0.5 180
rdrivep drivep tankp 1m
rdriven driven tankn 1m
xbank 0 vtank vref tankp tankn code0 code1 code2 code3 code4 bank

.control
* accumulators live in the const plot, which every analysis can see
setplot const
let cdiff = vector(32)
let fpeak = vector(32)
let omega = 2*pi*2.44e9
* the code sources are altered in place: alterparam and reset would read the kit's models again for every code
let vbit = @vsupply[dc]
let k = 0
while k < 32
  let bit = vbit*(floor(k/1) - 2*floor(k/2))
  alter vcode0 dc = $&bit
  let bit = vbit*(floor(k/2) - 2*floor(k/4))
  alter vcode1 dc = $&bit
  let bit = vbit*(floor(k/4) - 2*floor(k/8))
  alter vcode2 dc = $&bit
  let bit = vbit*(floor(k/8) - 2*floor(k/16))
  alter vcode3 dc = $&bit
  let bit = vbit*(floor(k/16) - 2*floor(k/32))
  alter vcode4 dc = $&bit
  ac lin 1 2.44e9 2.44e9
  let y = -i(vdrivep)/(v(tankp)-v(tankn))
  let cdiff[k] = imag(y)/omega
  * the peak is found on a 20 MHz grid, then read on the 1 MHz grid from 2.0 GHz over 61 points about it,
  * the same points that a 1201-point sweep from 2.0 to 3.2 GHz would take there, at a twelfth of the points
  ac lin 61 2.0e9 3.2e9
  let z = mag(v(drainp)-v(drainn))
  let slope = deriv(z)
  meas ac fcoarse when slope=0 fall=1
  let fstart = 2.0e9 + 1e6*(floor((fcoarse - 2.0e9)/1e6) - 30)
  let fstop = fstart + 60e6
  ac lin 61 $&fstart $&fstop
  let z = mag(v(drainp)-v(drainn))
  let slope = deriv(z)
  meas ac fmax when slope=0 fall=1
  let fpeak[k] = fmax
  let k = k + 1
end

let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = cdiff[k+1] - cdiff[k]
  let k = k + 1
end
let min_step_ff = vecmin(steps)*1e15
let max_step_ff = vecmax(steps)*1e15
let c_code0_ff = cdiff[0]*1e15
let c_code31_ff = cdiff[31]*1e15
let f_code0_mhz = real(fpeak[0])/1e6
let f_code16_mhz = real(fpeak[16])/1e6
let f_code31_mhz = real(fpeak[31])/1e6

* small-signal step at the code pair that brackets 2.44 GHz
let step_2440_mhz = 0
let k = 0
while k < 31
  if fpeak[k] >= 2.44e9
    if fpeak[k+1] < 2.44e9
      let step_2440_mhz = (fpeak[k] - fpeak[k+1])/1e6
    end
  end
  let k = k + 1
end
if step_2440_mhz = 0
  echo "error: no code pair brackets 2.44 GHz"
  quit 1
end
let top_margin_mhz = f_code0_mhz - 2440 - step_2440_mhz - 10
let bottom_margin_mhz = 2440 - step_2440_mhz - 10 - f_code31_mhz
print min_step_ff max_step_ff c_code0_ff c_code31_ff
print f_code0_mhz f_code16_mhz f_code31_mhz step_2440_mhz top_margin_mhz bottom_margin_mhz
.endc
.end
