* Oscillator block on the low-Q crystal at trim code 31: start-up from a 20 ns current pulse into XI
* The post script takes the time to 90% of the settled XI amplitude from the table startup.txt, which
* holds the whole record.
Xdut vdda 0 xi xo iref trim0 trim1 trim2 trim3 trim4 vdd clkout xosc_tr
Vdda vdda 0 {vdd}
Vdd vdd 0 {vdd}
Iref iref 0 10u
Xq xi xo xtal16_low_q
Ikick 0 xi pulse(0 20u 10n 1n 1n 20n 1)
Cload clkout 0 20f
Vt0 trim0 0 {vdd}
Vt1 trim1 0 {vdd}
Vt2 trim2 0 {vdd}
Vt3 trim3 0 {vdd}
Vt4 trim4 0 {vdd}
.include $ROOT/tests/cases/crystal/xtal16.spice

.control
tran 0.5n 30u
let xi = v(xi)
set wr_singlescale
set wr_vecnames
wrdata startup.txt xi
.endc
.end
