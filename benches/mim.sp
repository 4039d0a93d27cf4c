* MIM test structures: capacitance between the plates at 16 MHz
* Each top plate is driven with 1 V ac, and C is the current that returns through
* the bottom plate's 0 V source over omega, so wiring to the substrate and to the dummies
* is left out.
X1 top1 bot1 mim_10x10
X2 top2 bot2 0 mim_3x3
X3 top3 bot3 0 mim_split5
X4 top4 bot4 0 mim_split10
X5 top5 bot5 0 mim_split15
X6 top6 bot6 0 mim_5x5
X7 top7 bot7 0 mim_5x30
Vtop1 top1 0 dc 0 ac 1
Vtop2 top2 0 dc 0 ac 1
Vtop3 top3 0 dc 0 ac 1
Vtop4 top4 0 dc 0 ac 1
Vtop5 top5 0 dc 0 ac 1
Vtop6 top6 0 dc 0 ac 1
Vtop7 top7 0 dc 0 ac 1
Vbot1 bot1 0 dc 0
Vbot2 bot2 0 dc 0
Vbot3 bot3 0 dc 0
Vbot4 bot4 0 dc 0
Vbot5 bot5 0 dc 0
Vbot6 bot6 0 dc 0
Vbot7 bot7 0 dc 0

.control
ac lin 1 16meg 16meg
let omega = 2*pi*16e6
let c1 = imag(i(vbot1))/omega
let c2 = imag(i(vbot2))/omega
let c3 = imag(i(vbot3))/omega
let c4 = imag(i(vbot4))/omega
let c5 = imag(i(vbot5))/omega
let c6 = imag(i(vbot6))/omega
let c7 = imag(i(vbot7))/omega
echo "cell c_farad" > caps.txt
echo "mim_10x10 $&c1" >> caps.txt
echo "mim_3x3 $&c2" >> caps.txt
echo "mim_split5 $&c3" >> caps.txt
echo "mim_split10 $&c4" >> caps.txt
echo "mim_split15 $&c5" >> caps.txt
echo "mim_5x5 $&c6" >> caps.txt
echo "mim_5x30 $&c7" >> caps.txt
.endc
.end
