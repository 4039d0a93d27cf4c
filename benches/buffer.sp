* Squaring buffer alone: duty cycle at CLKOUT for a sine of {amp} V amplitude at 16 MHz on XI
* The sine sits at 0.6 V, near the DC level of XI in the core, and CLKOUT drives 20 fF. The post script
* reads the table buffer.txt and takes the duty over the last whole periods.
Xbuf vdd 0 xi clkout buffer
Vdd vdd 0 {vdd}
Vxi xi 0 sin(0.6 {amp} 16meg)
Cload clkout 0 20f

.control
tran 0.1n 4u
let clkout = v(clkout)
let xi = v(xi)
set wr_singlescale
set wr_vecnames
wrdata buffer.txt clkout xi
.endc
.end
