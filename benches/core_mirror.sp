* Oscillator core: P2 over P1 in the block, as an error from the drawn ratio of 22
* The block runs at its own operating point with 10 uA out of the IREF pin, and the currents are read
* from the devices. P1 also carries what the amplitude loop leaves at rest, as in operation.
Xdut vdda 0 xi xo iref 0 0 0 0 0 vdd clkout xosc
Vdda vdda 0 {vdd}
Vdd vdd 0 {vdd}
Iref iref 0 10u

.control
op
let p1 = @m.xdut.xp1.msky130_fd_pr__pfet_01v8[id]
let p2 = 0
let p2 = p2 + @m.xdut.xp2_1.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_2.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_3.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_4.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_5.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_6.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_7.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_8.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_9.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_10.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_11.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_12.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_13.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_14.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_15.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_16.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_17.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_18.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_19.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_20.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_21.msky130_fd_pr__pfet_01v8[id]
let p2 = p2 + @m.xdut.xp2_22.msky130_fd_pr__pfet_01v8[id]
let error = (p2/(22*p1) - 1)*100
echo "ratio_error_pct = $&error"
.endc
.end
