* Oscillator core: operating point of the Pierce nfet, the bias mirror, the level shift and the detector
* at 10 uA out of the IREF pin
Xdut vdda 0 xi xo iref 0 0 0 0 0 vdd clkout xosc
Vdda vdda 0 {vdd}
Vdd vdd 0 {vdd}
Iref iref 0 10u

.control
op
let xo = v(xo)
let xi = v(xi)
let pin = v(iref)
let pg = v(xdut.xcore.pg)
let p2d = v(xdut.xcore.p2d)
let mn_ua = @m.xdut.xcore.xmn.msky130_fd_pr__nfet_01v8[id]*1e6
let mn_gm_ms = @m.xdut.xcore.xmn.msky130_fd_pr__nfet_01v8[gm]*1e3
let mn_gm_over_id = @m.xdut.xcore.xmn.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xcore.xmn.msky130_fd_pr__nfet_01v8[id]
let detector_ua = @m.xdut.xcore.xmd.msky130_fd_pr__nfet_01v8[id]*1e6
let core_ua = -i(vdda)*1e6
echo "xo_v = $&xo"
echo "xi_v = $&xi"
echo "iref_pin_v = $&pin"
echo "pg_v = $&pg"
echo "p2d_v = $&p2d"
echo "mn_ua = $&mn_ua"
echo "mn_gm_ms = $&mn_gm_ms"
echo "mn_gm_over_id = $&mn_gm_over_id"
echo "detector_ua = $&detector_ua"
echo "core_ua = $&core_ua"
.endc
.end
