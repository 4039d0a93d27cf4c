* Oscillator core: P2's output through the ports over 22 times IREF, as an error from the drawn ratio
* A first operating point finds XO's level. XI is then held at 0 V, which turns the Pierce nfet off, and
* XO at that level, so P2's output through the cascode leaves by the XO source and, through the bias
* resistor, by the XI source. Their sum is P2's output, and the figure holds what the amplitude loop
* leaves in P1 at rest.
Xdut vdda 0 xi xo iref 0 0 0 0 0 vdd clkout xosc
Vdda vdda 0 {vdd}
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vxi xi_hold 0 0
Vxo xo_hold 0 0
Rxi xi xi_hold 1e12
Rxo xo xo_hold 1e12

* The operating point starts with gmin stepping. Magic orders the rc netlist differently at each extraction,
* and on one order the direct Newton step drove a res_xhigh_po body to 1e192 V, so ngspice printed an error
* before gmin stepping found the point (mirror sample 40 in CI on 2026-12-24).
.option noopiter

.control
* A shell variable carries the level into the plot of the second operating point.
op
let level = v(xo)
set level = "$&level"
alter vxo dc = $level
alter rxi r = 1e-3
alter rxo r = 1e-3
op
let iref_ua = @iref[dc]*1e6
let xi_ua = i(vxi)*1e6
let xo_ua = i(vxo)*1e6
let error = ((xi_ua + xo_ua)/(22*iref_ua) - 1)*100
echo "xo_v = $level"
echo "iref_ua = $&iref_ua"
echo "xi_ua = $&xi_ua"
echo "xo_ua = $&xo_ua"
echo "ratio_error_pct = $&error"
.endc
.end
