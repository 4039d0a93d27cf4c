* Oscillator core: current from VDDA and the IREF pin voltage at the operating point
* VDDA feeds the core, the bias and the load bank's off-plate bias, and the IREF sink draws its current
* out of the pin, so the supply current holds the reference current too. Code 0 leaves every off-plate
* bias on.
Xdut vdda 0 xi xo iref 0 0 0 0 0 vdd clkout xosc
Vdda vdda 0 {vdd}
Vdd vdd 0 {vdd}
Iref iref 0 {iref}

* The operating point starts with gmin stepping. Magic orders the rc netlist differently at each extraction,
* and on one order the direct Newton step drove a res_xhigh_po body to 1e192 V, so ngspice printed an error
* before gmin stepping found the point (mirror sample 40 in CI on 2026-12-24).
.option noopiter

.control
op
let core = -i(vdda)*1e6
let pin = v(iref)
let xo = v(xo)
echo "core_ua = $&core"
echo "iref_pin_v = $&pin"
echo "xo_v = $&xo"
.endc
.end
