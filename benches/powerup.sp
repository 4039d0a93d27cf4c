* Oscillator block from power-up: current from VDDA 100 us after VDDA and VDD ramp from 0 V
* Both supplies rise over the ramp time, and the IREF sink stops sinking as its pin reaches 0 V, as the chip's
* bias generator does, so the bias can stay in its state with no current. No crystal is connected, so the
* core does not oscillate. The buffer, with no signal on XI, can toggle CLKOUT on its own.
Xdut vdda 0 xi xo iref 0 0 0 0 0 vdd clkout xosc_tr
Vdda vdda 0 pwl(0 0 {ramp} {vdd})
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Biref iref 0 i = {iref} * tanh(max(v(iref), 0) / 0.05)

* Steps of 1 us let the solution run away numerically on XI: with trapezoidal integration at one crossing
* of the schematic (ss with low passives, -40 C, 1.62 V, 10.5 uA, 10 us ramp, 12 kV), and with gear
* integration on the block's "c" twin at tt and 9.5 uA as the 1 ms ramp ended (-201 V). On the twin the
* buffer can toggle CLKOUT with no signal on XI, and its input then ran away (to 39 kV) with steps of 0.1 us
* under either method at ff, 10.5 uA and the 10 us ramp. A local truncation tolerance of 1 (trtol, default 7)
* with trapezoidal integration and the same steps gave 245.03 uA there, against 245.04 uA on the schematic.
* The block's configuration adds no shunt from every node to ground, because on the rc netlist such a shunt gave
* the .op a false solution. This bench starts at 0 V and needs no .op search, and without the shunt KLU let XI
* jump from 0.666 to -0.597 V in one step of 2.8 ns at 40.2 us and run to -202 V (ff, 9.5 uA, 10 us ramp, 49.15 uA
* at the end; signoff run signoff/xosc.toml on 2026-12-24). With 1 TOhm from every node to ground the same deck
* gave 221.85 uA, and with Sparse 1.3 in place of KLU 221.83 uA (probe runs of 2026-12-24, not committed).
.option trtol=1 rshunt=1e12
.tran 10n {ramp + 101u} 0 0.1u
.meas tran ivdda find i(vdda) at = {ramp + 100u}
.meas tran pin_v find v(iref) at = {ramp + 100u}
.meas tran core_ua param = '-ivdda * 1e6'
.end
