* Oscillator block from power-up: current from VDDA 100 us after VDDA and VDD ramp from 0 V
* Both supplies rise over the ramp time, and the IREF sink stops sinking as its pin reaches 0 V, as the chip's
* bias generator does, so the bias can stay in its state with no current. No crystal is connected, so the
* block does not oscillate and the step may grow to 1 us.
Xdut vdda 0 xi xo iref 0 0 0 0 0 vdd clkout xosc_tr
Vdda vdda 0 pwl(0 0 {ramp} {vdd})
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Biref iref 0 i = {iref} * tanh(max(v(iref), 0) / 0.05)

* With trapezoidal integration and steps of 1 us, one crossing (ss with low passives, -40 C, 1.62 V,
* 10.5 uA, 10 us ramp) ran away numerically to 12 kV on XI, and with steps of 0.1 us it started cleanly.
* Gear integration damps that ringing at the long step.
.option method=gear
.tran 10n {ramp + 101u} 0 1u
.meas tran ivdda find i(vdda) at = {ramp + 100u}
.meas tran pin_v find v(iref) at = {ramp + 100u}
.meas tran core_ua param = '-ivdda * 1e6'
.end
