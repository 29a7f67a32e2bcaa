bias start-up from a supply ramp
.include cir/bias.spice

* supply ramp
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 1
vmark mark 0 {tramp*min(1, 1.62/vdd)}

* trim at code 8
vlogic logic 0 pwl(0 0 {tramp} {vdd})
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 logic 1k

xbias vdd 0 trim0 trim1 trim2 trim3 itest ireg itail 0 bias

* loads
vtester itest 0 0.9
vireg ireg ireg_load 0
xreg ireg_load ireg_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regulator bias diode
vitail itail itail_load 0
xtail itail_load itail_load 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ core tail diode

* steps of a thousandth of the ramp, never coarser than 1 us
.tran 10n {tramp+40u} 0 {min(1u, max(20n, tramp/1000))}

.control
set num_threads=1
save vdd mark i(vtester) i(vireg) i(vitail) i(vsupply)
run
let current = i(vtester)
let last = length(current) - 1
let final = current[last]
let start = mark[0]
let error = abs(current - final) / abs(final)
meas tran settled when error=0.05 cross=last
if final < 50e-6
  echo "bench: itest ended at $&final A, the reference never started"
  let settled = time[last]
end
* already within the band when the supply passes 1.62 v counts as zero
let settle = max(settled - start, 0) * 1e6
echo "settle_us = $&settle"
let ireg_final = i(vireg)[last] * 1e6
let itail_final = i(vitail)[last] * 1e6
let itest_final = final * 1e6
let supply_final = -i(vsupply)[last] * 1e6
echo "itest_ua = $&itest_final"
echo "ireg_ua = $&ireg_final"
echo "itail_ua = $&itail_final"
echo "idd_ua = $&supply_final"
.endc
.end
