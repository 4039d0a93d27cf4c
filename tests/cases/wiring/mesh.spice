* mesh, extracted by hand
.subckt mesh VSS TRIM0 TRIM1 D
X0 D TRIM0 VSS__n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 D TRIM1 VSS__n4 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
X2 D TRIM1 VSS__n3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
R0 VSS VSS__n1 1
R1 VSS__n1 VSS__n2 2
R2 VSS__n1 VSS__n3 0.5
R3 VSS__n2 VSS__n3 1.5
R4 VSS__n3 VSS__n4 0.7
R5 VSS__n2 VSS__n4 3
R6 VSS VSS__n3 4
R7 VSS__n4 VSS__n5 2.2
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mesh
