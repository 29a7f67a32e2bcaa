* whole-circuit fixture
* parameters: held vsupply tramp code trim ripple tone
* held = 1 starts every source at its final level, for a run from a solved operating point

* dirty rail through the package and board impedance
vsupply rail_source 0 pwl(0 {held*vsupply} {tramp} {vsupply})
vripple rail rail_source sin(0 {ripple} {tone})
lsupply rail vdd_bond 1n
rsupply vdd_bond vdd 0.3

* bench reference, tester and divider supply
vreference reference 0 {vref}
rreference reference vref 100
vtester tester 0 0.9
rtester tester itest 10
vdivider divider_supply 0 1.2

* logic inputs at vdd level through 1 kohm
renable enable en 1k
rpowerdown powerdown pd 1k
vcode0 code_level0 0 pwl(0 {held*vsupply*(floor(code/1)-2*floor(code/2))} {tramp} {vsupply*(floor(code/1)-2*floor(code/2))})
vcode1 code_level1 0 pwl(0 {held*vsupply*(floor(code/2)-2*floor(code/4))} {tramp} {vsupply*(floor(code/2)-2*floor(code/4))})
vcode2 code_level2 0 pwl(0 {held*vsupply*(floor(code/4)-2*floor(code/8))} {tramp} {vsupply*(floor(code/4)-2*floor(code/8))})
vcode3 code_level3 0 pwl(0 {held*vsupply*(floor(code/8)-2*floor(code/16))} {tramp} {vsupply*(floor(code/8)-2*floor(code/16))})
vcode4 code_level4 0 pwl(0 {held*vsupply*(floor(code/16)-2*floor(code/32))} {tramp} {vsupply*(floor(code/16)-2*floor(code/32))})
rcode0 code_level0 code0 1k
rcode1 code_level1 code1 1k
rcode2 code_level2 code2 1k
rcode3 code_level3 code3 1k
rcode4 code_level4 code4 1k
vtrim0 trim_level0 0 pwl(0 {held*vsupply*(floor(trim/1)-2*floor(trim/2))} {tramp} {vsupply*(floor(trim/1)-2*floor(trim/2))})
vtrim1 trim_level1 0 pwl(0 {held*vsupply*(floor(trim/2)-2*floor(trim/4))} {tramp} {vsupply*(floor(trim/2)-2*floor(trim/4))})
vtrim2 trim_level2 0 pwl(0 {held*vsupply*(floor(trim/4)-2*floor(trim/8))} {tramp} {vsupply*(floor(trim/4)-2*floor(trim/8))})
vtrim3 trim_level3 0 pwl(0 {held*vsupply*(floor(trim/8)-2*floor(trim/16))} {tramp} {vsupply*(floor(trim/8)-2*floor(trim/16))})
rtrim0 trim_level0 trim0 1k
rtrim1 trim_level1 trim1 1k
rtrim2 trim_level2 trim2 1k
rtrim3 trim_level3 trim3 1k

xguitank vdd 0 vref en pd code0 code1 code2 code3 code4 trim0 trim1 trim2 trim3 itest outp outn guitank
xdivider divider_supply 0 outp outn divider_input
