* tee, extracted by hand
.subckt tee VSS TRIM0 EN D1 D2
X0 D1 TRIM0__g0 VSS__a VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
X1 D2 EN VSS__b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
R0 VSS VSS__mid 1
R1 VSS__mid VSS__a 2
R2 VSS__mid VSS__b 2
R3 TRIM0 TRIM0__g0 40
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends tee
