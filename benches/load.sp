* Load bank: C1 and C2 over the 32 trim codes at 16 MHz, and the off-plate bias current at code 31
* Each side is driven alone, with the other held at AC ground, so C1 and C2 include the coupling
* between the sides. Both nodes sit at half the supply, near the core's DC level.
Xbank xi xo trim0 trim1 trim2 trim3 trim4 vdda 0 bank
Vdda vdda 0 {vdd}
Vxi xi 0 dc {vdd/2} ac 1
Vxo xo 0 dc {vdd/2} ac 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0

.control
* Shell variables carry values across the plots that each analysis opens.
op
let high = v(vdda)
set vhigh = "$&high"
echo "code c1_pf c2_pf" > load.txt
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
  alter @vxi[acmag] = 1
  alter @vxo[acmag] = 0
  ac lin 1 16meg 16meg
  let c1 = imag(-i(vxi))/(2*pi*16e6)*1e12
  set c1 = "$&c1"
  alter @vxi[acmag] = 0
  alter @vxo[acmag] = 1
  ac lin 1 16meg 16meg
  let c2 = imag(-i(vxo))/(2*pi*16e6)*1e12
  echo "$code $c1 $&c2" >> load.txt
end

* series resistance of each side at code 31, switches and wiring included
alter @vxi[acmag] = 1
alter @vxo[acmag] = 0
ac lin 1 16meg 16meg
let esr1 = real(-1/i(vxi))
set esr1 = "$&esr1"
alter @vxi[acmag] = 0
alter @vxo[acmag] = 1
ac lin 1 16meg 16meg
let esr2 = real(-1/i(vxo))
echo "esr1_ohm = $esr1"
echo "esr2_ohm = $&esr2"
op
let bias = -i(vdda)*1e6
echo "bias_ua = $&bias"
.endc
.end
