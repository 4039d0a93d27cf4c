* Oscillator core: negative resistance between XI and XO at 16 MHz over the 32 trim codes
* The crystal's C0 of 3 pF is across XI and XO. An ac current of 1 A flows into XI and out of XO, so
* Z is V(XI) - V(XO), and Rneg is -Re(Z). The IREF sink is a current source, as the chip's bias
* generator is.
Xdut vdda 0 xi xo iref trim0 trim1 trim2 trim3 trim4 vdd clkout xosc
Vdda vdda 0 {vdd}
Vdd vdd 0 {vdd}
Iref iref 0 {iref}
C0 xi xo 3p
Iac xo xi dc 0 ac 1
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0

* The operating point starts with gmin stepping. Magic orders the rc netlist differently at each extraction,
* and on one order the direct Newton step drove a res_xhigh_po body to 1e192 V, so ngspice printed an error
* before gmin stepping found the point (mirror sample 40 in CI on 2026-12-24).
.option noopiter

.control
* Shell variables carry values across the plots that each analysis opens.
op
let high = v(vdda)
set vhigh = "$&high"
echo "code rneg_ohm" > rneg.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let v0 = b0*$vhigh
  let v1 = b1*$vhigh
  let v2 = b2*$vhigh
  let v3 = b3*$vhigh
  let v4 = b4*$vhigh
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  ac lin 1 16meg 16meg
  let rneg = -real(v(xi) - v(xo))
  echo "$code $&rneg" >> rneg.txt
end
.endc
.end
