* Current mirrors: output over reference current, as an error from the drawn ratio
* Each mirror takes its reference current (10 uA) at IN. The nfet mirrors' outputs are held at half
* the supply. The bias mirrors' outputs are held at the drain of a diode-connected Pierce nfet of
* 80/0.5 um in 16 fingers carrying P2's 220 uA, which is the oscillator's drain level at DC.
Xcc incc outcc 0 0 mirror_cc
Xid inid outid 0 0 mirror_id
Xbias inb outb vdd vdd mirror_bias
Xbias24 inb24 outb24 vdd vdd mirror_bias_24x3
Vdd vdd 0 {vdd}
Icc vdd incc 10u
Iid vdd inid 10u
Ibias inb 0 10u
Ibias24 inb24 0 10u
Vocc outcc 0 {vdd/2}
Void outid 0 {vdd/2}

* output hold of the bias mirror
Idrain vdd drain 220u
Xpierce drain drain 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16
Vobias outb hold 0
Vobias24 outb24 hold 0
Ehold hold 0 drain 0 1

.control
op
* a source's current flows into its + terminal, so the nfet outputs read negative
let cc = (-i(vocc)/10u - 1)*100
let id = (-i(void)/10u - 1)*100
let bias = (i(vobias)/(22*10u) - 1)*100
let bias24 = (i(vobias24)/(22*10u) - 1)*100
let drain = v(drain)
echo "cc_error_pct = $&cc"
echo "id_error_pct = $&id"
echo "bias_error_pct = $&bias"
echo "bias_24x3_error_pct = $&bias24"
echo "bias_out_v = $&drain"
.endc
.end
