* Oscillator block on the low-Q crystal: XI over 20 us at trim codes 0 and 31, started as the duty bench starts
* make record-study slices each table into the duty bench's shorter records and applies the post script's
* settling test to each, to find the shortest record that settles. Ihold must match the duty bench's.
Xdut vdda 0 xi xo iref trim0 trim1 trim2 trim3 trim4 vdd clkout xosc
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
tran 0.5n 20u
let xi = v(xi)
wrdata record_code0.txt xi

* CODE 31
let high = v(vdda)[0]
alter vt0 dc = $&high
alter vt1 dc = $&high
alter vt2 dc = $&high
alter vt3 dc = $&high
alter vt4 dc = $&high
alter @ihold[pwl] = [ 0 0.99m 1n 0 ]
tran 0.5n 20u
let xi = v(xi)
wrdata record_code31.txt xi

* signoff wants one printed figure from every bench
echo "record_us = 20"
.endc
.end
