* stand-ins for the mirror bench: each output is a current of known size, 1% over, 2% under, 2% over and 2% under the drawn ratio
.subckt mirror_cc IN OUT S B
R1 IN S 50k
I1 OUT S 10.1u
.ends
.subckt mirror_id IN OUT S B
R1 IN S 50k
I1 OUT S 9.8u
.ends
.subckt mirror_bias IN OUT S B
R1 S IN 50k
I1 S OUT 224.4u
.ends
.subckt mirror_bias_24x3 IN OUT S B
R1 S IN 50k
I1 S OUT 215.6u
.ends
