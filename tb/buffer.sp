buffer into divider input, 2.44 GHz tank drive

.include cir/buffer.spice
.include tb/divider.spice

.param amp=0.5 freq=2.44e9
.param vtank_dc={vref}
.csparam freq={freq}
.csparam vtank_dc={vtank_dc}

* regulated tank supply
vsup sup 0 dc {vtank_dc}
rsup sup vtank 0.5
vbuf vtank vtank_buf dc 0

* tank secondary, 250 ohm a side
vinp srcp 0 dc 1.0 sin(1.0 {amp} {freq} 0 0 0)
vinn srcn 0 dc 1.0 sin(1.0 {amp} {freq} 0 0 180)
rinp srcp inp 250
rinn srcn inn 250

xdut vtank_buf 0 inp inn outp outn buffer
xload vtank 0 outp outn divider_input

.control
set num_threads=1
save inp inn outp outn vtank vbuf#branch xdut.gp xdut.gn
tran 0.5p 20n 10n
let period = 1/freq
let vhalf = vtank_dc/2

let vdiff = v(outp)-v(outn)
let vin = v(inp)-v(inn)
let vout = v(outp)
let swing_mvpp = 1e3*(vecmax(vdiff)-vecmin(vdiff))
meas tran ibuf avg i(vbuf) from=10n to=20n
let current_ma = 1e3*ibuf

* delay and duty over eight cycles
let delay_sum = 0
let high_sum = 0
let k = 1
while k le 8
  meas tran tin when vin=0 rise=$&k
  meas tran tout when vdiff=0 rise=$&k
  let d = tout - tin
  if d lt 0
    let d = d + period
  end
  let delay_sum = delay_sum + d
  meas tran tup when vout=$&vhalf rise=$&k
  meas tran tdown when vout=$&vhalf fall=$&k
  let h = tdown - tup
  if h lt 0
    let h = h + period
  end
  let high_sum = high_sum + h
  let k = k + 1
end
let delay_ps = 1e12*delay_sum/8
let duty_pct = 100*high_sum/8/period

* worst voltage across the coupling capacitors and gates
let vtop = v(vtank)
let cap_v = vecmax(abs(v(inp)-v(xdut.gp)))
let cap_n = vecmax(abs(v(inn)-v(xdut.gn)))
if cap_n gt cap_v
  let cap_v = cap_n
end
let gate_v = vecmax(v(xdut.gp))
if vecmax(v(xdut.gn)) gt gate_v
  let gate_v = vecmax(v(xdut.gn))
end
if vecmax(vtop-v(xdut.gp)) gt gate_v
  let gate_v = vecmax(vtop-v(xdut.gp))
end
if vecmax(vtop-v(xdut.gn)) gt gate_v
  let gate_v = vecmax(vtop-v(xdut.gn))
end
let pin_v = vecmax(v(inp))
if vecmax(v(inn)) gt pin_v
  let pin_v = vecmax(v(inn))
end

echo "swing_mvpp = $&swing_mvpp"
echo "current_ma = $&current_ma"
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "stress_cap_v = $&cap_v"
echo "stress_gate_v = $&gate_v"
echo "stress_pin_v = $&pin_v"
.endc

.end
