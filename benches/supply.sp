* Oscillator core: current from VDDA and the IREF pin voltage at the operating point
* VDDA feeds the core, the bias and the load bank's off-plate bias, and the IREF sink draws its current
* out of the pin, so the supply current holds the reference current too. Code 0 leaves every off-plate
* bias on.
Xdut vdda 0 xi xo iref 0 0 0 0 0 vdd clkout xosc
Vdda vdda 0 {vdd}
Vdd vdd 0 {vdd}
Iref iref 0 {iref}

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
