* 16 MHz fundamental AT-cut crystal of the 3.2 x 2.5 mm SMD class, ESR 60 Ohm at most and C0 3 pF.
* Parts of that class have a motional capacitance of 3 to 7 fF, and 5 fF is taken. Lm follows from
* series resonance at 16 MHz.
.subckt xtal16 A B
Lm A m1 19.7893m
Cm m1 m2 5f
Rm m2 B 60
C0 A B 3p
.ends

* low-Q copy for start-up runs: Lm divided and Cm multiplied by 100, same frequency and ESR
.subckt xtal16_low_q A B
Lm A m1 197.893u
Cm m1 m2 500f
Rm m2 B 60
C0 A B 3p
.ends
