buffer input capacitance and delay against vtank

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
vinp srcp 0 dc 1.0 ac 1 sin(1.0 {amp} {freq} 0 0 0)
vinn srcn 0 dc 1.0 ac 1 180 sin(1.0 {amp} {freq} 0 0 180)
rinp srcp inp 250
rinn srcn inn 250

xdut vtank_buf 0 inp inn outp outn buffer
xload vtank 0 outp outn divider_input

.control
set num_threads=1

* input admittance at the pins
save srcp srcn inp inn
ac lin 1 $&freq $&freq
let yp = (v(srcp)-v(inp))/250/v(inp)
let yn = (v(srcn)-v(inn))/250/v(inn)
let cin_p = imag(yp)/(2*pi*freq)
let cin_n = imag(yn)/(2*pi*freq)
let cin_ff = 1e15*max(real(cin_p), real(cin_n))
let rin_p_kohm = 1e-3/real(yp)

* delay at vtank 20 mV apart
let vlow = vtank_dc - 0.01
let vhigh = vtank_dc + 0.01

* low supply
alter vsup dc = $&vlow
save inp inn outp outn
tran 0.5p 14n 8n
let period = 1/freq
let vin = v(inp)-v(inn)
let vdiff = v(outp)-v(outn)
let delay_sum = 0
let k = 1
while k le 8
  meas tran tin when vin=0 rise=$&k
  meas tran tout when vdiff=0 rise=$&k
  let d = tout - tin
  if d lt 0
    let d = d + period
  end
  let delay_sum = delay_sum + d
  let k = k + 1
end
let tau = delay_sum/8

* high supply
alter vsup dc = $&ac1.vhigh
save inp inn outp outn
tran 0.5p 14n 8n
let period = 1/freq
let vin = v(inp)-v(inn)
let vdiff = v(outp)-v(outn)
let delay_sum = 0
let k = 1
while k le 8
  meas tran tin when vin=0 rise=$&k
  meas tran tout when vdiff=0 rise=$&k
  let d = tout - tin
  if d lt 0
    let d = d + period
  end
  let delay_sum = delay_sum + d
  let k = k + 1
end
let tau = delay_sum/8

* delay falls as vtank rises, so the magnitude is printed
let dtau = (tran2.tau - tran1.tau)/(ac1.vhigh - ac1.vlow)
let dtau_dv_ps_per_v = 1e12*abs(dtau)
let delay_low_ps = 1e12*tran1.tau
let delay_high_ps = 1e12*tran2.tau
let cin_ff = ac1.cin_ff
let rin_p_kohm = ac1.rin_p_kohm

echo "cin_ff = $&cin_ff"
echo "rin_p_kohm = $&rin_p_kohm"
echo "delay_low_ps = $&delay_low_ps"
echo "delay_high_ps = $&delay_high_ps"
echo "dtau_dv_ps_per_v = $&dtau_dv_ps_per_v"
.endc

.end
