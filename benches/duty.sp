* Oscillator block on the low-Q crystal: duty cycle at CLKOUT, drain-gate swing, node floor and drive level
* at trim codes 0 and 31. Each code starts near its settled state. At the operating point Ihold, across the
* crystal's motional inductance, holds 95% of the least settled motional current of that code over tt, ss
* and ff, and it falls to zero within 1 ns of t = 0, so the inductor hands that current to the motional
* branch. A start above the settled amplitude drives the amplitude loop past IREF. Each code runs for
* 13.5 us with steps of 0.5 ns at most. The last 2 us go into one table a code, which the post script checks
* for a settled amplitude before it takes the figures. At code 0 every switch is off, so the table holds
* the drains of all 24 switches for the floor.
Xdut vdda 0 xi xo iref trim0 trim1 trim2 trim3 trim4 vdd clkout xosc_tr
Vdda vdda 0 {vdd}
Vdd vdd 0 {vdd}
Iref iref 0 10u
Xq xi xo xtal16_low_q
Ihold xi xq.m1 pwl(0 0.67m 1n 0)
Cload clkout 0 20f
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
.include $ROOT/tests/cases/crystal/xtal16.spice

.control
set wr_singlescale
set wr_vecnames

* CODE 0
tran 0.5n 13.5u 11.5u
let clkout = v(clkout)
let xi = v(xi)
let xo = v(xo)
let vrm = v(xq.m2) - v(xo)
let floor_bi4_tl1 = v(xdut.xbank.bi4_tl1)
let floor_bi4_tl2 = v(xdut.xbank.bi4_tl2)
let floor_bi3_tl3 = v(xdut.xbank.bi3_tl3)
let floor_bi1_tl6 = v(xdut.xbank.bi1_tl6)
let floor_bi0_tl6 = v(xdut.xbank.bi0_tl6)
let floor_bi2_tl6 = v(xdut.xbank.bi2_tl6)
let floor_bo1_tr7 = v(xdut.xbank.bo1_tr7)
let floor_bo0_tr7 = v(xdut.xbank.bo0_tr7)
let floor_bo2_tr7 = v(xdut.xbank.bo2_tr7)
let floor_bo3_tr10 = v(xdut.xbank.bo3_tr10)
let floor_bo4_tr11 = v(xdut.xbank.bo4_tr11)
let floor_bo4_tr12 = v(xdut.xbank.bo4_tr12)
let floor_bo4_bl1 = v(xdut.xbank.bo4_bl1)
let floor_bo4_bl2 = v(xdut.xbank.bo4_bl2)
let floor_bo3_bl3 = v(xdut.xbank.bo3_bl3)
let floor_bo1_bl6 = v(xdut.xbank.bo1_bl6)
let floor_bo0_bl6 = v(xdut.xbank.bo0_bl6)
let floor_bo2_bl6 = v(xdut.xbank.bo2_bl6)
let floor_bi1_br7 = v(xdut.xbank.bi1_br7)
let floor_bi0_br7 = v(xdut.xbank.bi0_br7)
let floor_bi2_br7 = v(xdut.xbank.bi2_br7)
let floor_bi3_br10 = v(xdut.xbank.bi3_br10)
let floor_bi4_br11 = v(xdut.xbank.bi4_br11)
let floor_bi4_br12 = v(xdut.xbank.bi4_br12)
wrdata duty_code0.txt clkout xi xo vrm floor_bi4_tl1 floor_bi4_tl2 floor_bi3_tl3 floor_bi1_tl6 floor_bi0_tl6 floor_bi2_tl6 floor_bo1_tr7 floor_bo0_tr7 floor_bo2_tr7 floor_bo3_tr10 floor_bo4_tr11 floor_bo4_tr12 floor_bo4_bl1 floor_bo4_bl2 floor_bo3_bl3 floor_bo1_bl6 floor_bo0_bl6 floor_bo2_bl6 floor_bi1_br7 floor_bi0_br7 floor_bi2_br7 floor_bi3_br10 floor_bi4_br11 floor_bi4_br12

* CODE 31
let high = v(vdda)[0]
alter vt0 dc = $&high
alter vt1 dc = $&high
alter vt2 dc = $&high
alter vt3 dc = $&high
alter vt4 dc = $&high
alter @ihold[pwl] = [ 0 0.99m 1n 0 ]
tran 0.5n 13.5u 11.5u
let clkout = v(clkout)
let xi = v(xi)
let xo = v(xo)
let vrm = v(xq.m2) - v(xo)
wrdata duty_code31.txt clkout xi xo vrm
.endc
.end
