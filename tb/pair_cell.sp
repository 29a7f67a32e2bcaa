guitank pair transconductance and tail steering
.include cir/pair.spice

* drains and gates at the centre-tap levels, the tail as an ideal sink
vvss vss 0 0
vvtank vtank 0 {vref}
vvgate vgate 0 1.15
vsteer steer 0 {vref}
itail tail 0 3.1m
vdrainp drainp 0 {vref}
vdrainn drainn 0 {vref}
vgatep gatep 0 dc 1.15 ac 0.5 180
vgaten gaten 0 dc 1.15 ac 0.5
xdut vss vtank vgate tail steer drainp drainn gatep gaten pair

.control
set num_threads=1
op
let pair_ma = -1e3*(i(vdrainp) + i(vdrainn))
let share_pct = pair_ma/3.1*100
print pair_ma share_pct
ac lin 1 2.44e9 2.44e9
* gaten drives xpairp, so a positive gaten pulls more current out of drainp
let gm_ms = 1e3*real(i(vdrainn) - i(vdrainp))
print gm_ms
.endc
.end
