guitank buffer into the divider input at 2.44 GHz
.include cir/buffer.spice
.include tb/divider.spice

* smallest secondary swing of the running core, 993 mVpp differential (function bench, ss_cold, code 31),
* at the secondary's centre-tap level of that run
.param amp=0.248 common=1.15 freq=2.44e9
.csparam freq={freq}
.csparam vtank_dc={vref}

* regulated tank supply
vsup sup 0 dc {vref}
rsup sup vtank 0.5
vbuf vtank vtank_buf dc 0

* tank secondary, 250 ohm a side
vinp srcp 0 dc {common} sin({common} {amp} {freq} 0 0 0)
vinn srcn 0 dc {common} sin({common} {amp} {freq} 0 0 180)
rinp srcp inp 250
rinn srcn inn 250

xdut vtank_buf 0 inp inn outp outn buffer
xload vtank 0 outp outn divider_input

.control
set num_threads=1
save inp inn outp outn vbuf#branch
tran 0.5p 30n 20n
let period = 1/freq
let cycles = 20
let start = 21n
let stop = start + cycles*period

let vin = v(inp)-v(inn)
let vdiff = v(outp)-v(outn)
let swing_mvpp = 1e3*(vecmax(vdiff)-vecmin(vdiff))
meas tran ibuf avg i(vbuf) from=$&start to=$&stop
let current_ma = 1e3*ibuf

* share of each period with outp above half the tank supply, near the divider's own threshold
let high = integ(v(outp) gt vtank_dc/2)
meas tran high_start find high at=$&start
meas tran high_stop find high at=$&stop
let duty_pct = 100*(high_stop-high_start)/(stop-start)

* input to output zero crossings over eight cycles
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
let delay_ps = 1e12*delay_sum/8

echo "swing_mvpp = $&swing_mvpp"
echo "delay_ps = $&delay_ps"
echo "duty_pct = $&duty_pct"
echo "current_ma = $&current_ma"
.endc

.end
