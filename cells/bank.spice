* load bank of both crystal nodes, written by cells/bank_cell.py from the description in isoplate/bank.py
.subckt bank XI XO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDA VSS
XC1_1 XI BI4_TL1 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC2_1 XI BI4_TL1 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC3_1 XI BI4_TL1 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC4_1 XI BI4_TL1 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC8_1 XO BO4_BL1 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC7_1 XO BO4_BL1 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC6_1 XO BO4_BL1 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC5_1 XO BO4_BL1 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC1_2 XI BI4_TL2 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC2_2 XI BI4_TL2 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC3_2 XI BI4_TL2 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC4_2 XI BI4_TL2 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC8_2 XO BO4_BL2 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC7_2 XO BO4_BL2 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC6_2 XO BO4_BL2 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC5_2 XO BO4_BL2 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC1_3 XI BI3_TL3 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC2_3 XI BI3_TL3 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC3_3 XI BI3_TL3 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC4_3 XI BI3_TL3 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC8_3 XO BO3_BL3 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC7_3 XO BO3_BL3 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC6_3 XO BO3_BL3 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC5_3 XO BO3_BL3 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC1_4 XI VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC2_4 XI VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC3_4 XI VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC4_4 XI VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC8_4 XO VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC7_4 XO VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC6_4 XO VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC5_4 XO VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD1_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC2_5 XI VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC3_5 XI VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC4_5 XI VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD8_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC7_5 XO VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC6_5 XO VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC5_5 XO VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC1_6 XI BI0_TL6 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=14.3
XC2_6 XI BI1_TL6 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC3_6 XI BI2_TL6 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC4_6 XI BI2_TL6 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC8_6 XO BO0_BL6 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=14.3
XC7_6 XO BO1_BL6 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC6_6 XO BO2_BL6 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC5_6 XO BO2_BL6 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC1_7 XO BO0_TR7 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=14.3
XC2_7 XO BO1_TR7 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC3_7 XO BO2_TR7 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC4_7 XO BO2_TR7 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC8_7 XI BI0_BR7 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=14.3
XC7_7 XI BI1_BR7 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC6_7 XI BI2_BR7 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC5_7 XI BI2_BR7 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD1_8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC2_8 XO VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC3_8 XO VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC4_8 XO VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD8_8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC7_8 XI VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC6_8 XI VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC5_8 XI VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC1_9 XO VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC2_9 XO VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC3_9 XO VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC4_9 XO VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC8_9 XI VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC7_9 XI VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC6_9 XI VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC5_9 XI VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC1_10 XO BO3_TR10 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC2_10 XO BO3_TR10 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC3_10 XO BO3_TR10 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC4_10 XO BO3_TR10 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC8_10 XI BI3_BR10 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC7_10 XI BI3_BR10 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC6_10 XI BI3_BR10 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC5_10 XI BI3_BR10 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC1_11 XO BO4_TR11 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC2_11 XO BO4_TR11 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC3_11 XO BO4_TR11 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC4_11 XO BO4_TR11 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC8_11 XI BI4_BR11 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC7_11 XI BI4_BR11 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC6_11 XI BI4_BR11 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC5_11 XI BI4_BR11 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC1_12 XO BO4_TR12 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC2_12 XO BO4_TR12 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC3_12 XO BO4_TR12 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC4_12 XO BO4_TR12 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC8_12 XI BI4_BR12 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC7_12 XI BI4_BR12 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC6_12 XI BI4_BR12 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XC5_12 XI BI4_BR12 sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD0_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD0_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD0_2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD0_3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD0_4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD0_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD0_6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD0_7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD0_8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD0_9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD0_10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD0_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD0_12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD0_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9_2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9_3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9_4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9_6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9_7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9_8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9_9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9_10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9_12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD9_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD1_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD1_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD2_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD2_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD3_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD3_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD4_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD4_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD5_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD5_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD6_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD6_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD7_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD7_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD8_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XD8_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
XS0_TL BI4_TL1 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=4
XS1_TL BI4_TL2 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=4
XS2_TL BI3_TL3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=4
XS3_TL BI1_TL6 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=1
XS4_TL BI0_TL6 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1
XS5_TL BI2_TL6 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=2
XB0_TL BI4_TL1 TRIM4 MID_TL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB1_TL BI4_TL2 TRIM4 MID_TL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB2_TL BI3_TL3 TRIM3 MID_TL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB3_TL BI1_TL6 TRIM1 MID_TL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB4_TL BI0_TL6 TRIM0 MID_TL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB5_TL BI2_TL6 TRIM2 MID_TL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XU_TL MID_TL MID_TL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
XL_TL VSS VSS MID_TL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
XS0_TR BO1_TR7 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=1
XS1_TR BO0_TR7 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1
XS2_TR BO2_TR7 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=2
XS3_TR BO3_TR10 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=4
XS4_TR BO4_TR11 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=4
XS5_TR BO4_TR12 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=4
XB0_TR BO1_TR7 TRIM1 MID_TR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB1_TR BO0_TR7 TRIM0 MID_TR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB2_TR BO2_TR7 TRIM2 MID_TR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB3_TR BO3_TR10 TRIM3 MID_TR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB4_TR BO4_TR11 TRIM4 MID_TR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB5_TR BO4_TR12 TRIM4 MID_TR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XU_TR MID_TR MID_TR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
XL_TR VSS VSS MID_TR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
XS0_BL BO4_BL1 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=4
XS1_BL BO4_BL2 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=4
XS2_BL BO3_BL3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=4
XS3_BL BO1_BL6 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=1
XS4_BL BO0_BL6 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1
XS5_BL BO2_BL6 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=2
XB0_BL BO4_BL1 TRIM4 MID_BL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB1_BL BO4_BL2 TRIM4 MID_BL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB2_BL BO3_BL3 TRIM3 MID_BL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB3_BL BO1_BL6 TRIM1 MID_BL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB4_BL BO0_BL6 TRIM0 MID_BL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB5_BL BO2_BL6 TRIM2 MID_BL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XU_BL MID_BL MID_BL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
XL_BL VSS VSS MID_BL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
XS0_BR BI1_BR7 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=1
XS1_BR BI0_BR7 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1
XS2_BR BI2_BR7 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=2
XS3_BR BI3_BR10 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=4
XS4_BR BI4_BR11 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=4
XS5_BR BI4_BR12 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=4
XB0_BR BI1_BR7 TRIM1 MID_BR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB1_BR BI0_BR7 TRIM0 MID_BR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB2_BR BI2_BR7 TRIM2 MID_BR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB3_BR BI3_BR10 TRIM3 MID_BR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB4_BR BI4_BR11 TRIM4 MID_BR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XB5_BR BI4_BR12 TRIM4 MID_BR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1
XU_BR MID_BR MID_BR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
XL_BR VSS VSS MID_BR VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
.ends
