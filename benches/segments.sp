* Segmentation study: series resistance of one capm area in 5, 10 and 15 strips
* Rs is Re(Z) at 100 MHz, seen from the top plate with the bottom plate and dummies grounded.
X5 top5 0 0 mim_split5
X10 top10 0 0 mim_split10
X15 top15 0 0 mim_split15
V5 top5 0 dc 0 ac 1
V10 top10 0 dc 0 ac 1
V15 top15 0 dc 0 ac 1

.control
ac lin 1 100meg 100meg
let rs5 = real(-1/i(v5))
let rs10 = real(-1/i(v10))
let rs15 = real(-1/i(v15))
echo "cell rs_ohm" > rs.txt
echo "mim_split5 $&rs5" >> rs.txt
echo "mim_split10 $&rs10" >> rs.txt
echo "mim_split15 $&rs15" >> rs.txt
.endc
.end
