.subckt delayline START ACTIVE TRIM0 TRIM1 TRIM2 TRIM3 SAE VDD VSS

* TAPS
* Each tap is a NAND2 gated by ACTIVE and an inverter, so every tap falls at once when
* ACTIVE falls. A tap is about 90 ps at tt, a fifth of the bitline time to trip, so that
* one tap lets the slowest bitline fall at least 150 mV.
XN0 START ACTIVE NB0 VDD VSS dly_nand2
XI0 NB0 T0 VDD VSS dly_inv
XN1 T0 ACTIVE NB1 VDD VSS dly_nand2
XI1 NB1 T1 VDD VSS dly_inv
XN2 T1 ACTIVE NB2 VDD VSS dly_nand2
XI2 NB2 T2 VDD VSS dly_inv
XN3 T2 ACTIVE NB3 VDD VSS dly_nand2
XI3 NB3 T3 VDD VSS dly_inv
XN4 T3 ACTIVE NB4 VDD VSS dly_nand2
XI4 NB4 T4 VDD VSS dly_inv
XN5 T4 ACTIVE NB5 VDD VSS dly_nand2
XI5 NB5 T5 VDD VSS dly_inv
XN6 T5 ACTIVE NB6 VDD VSS dly_nand2
XI6 NB6 T6 VDD VSS dly_inv
XN7 T6 ACTIVE NB7 VDD VSS dly_nand2
XI7 NB7 T7 VDD VSS dly_inv
XN8 T7 ACTIVE NB8 VDD VSS dly_nand2
XI8 NB8 T8 VDD VSS dly_inv
XN9 T8 ACTIVE NB9 VDD VSS dly_nand2
XI9 NB9 T9 VDD VSS dly_inv
XN10 T9 ACTIVE NB10 VDD VSS dly_nand2
XI10 NB10 T10 VDD VSS dly_inv
XN11 T10 ACTIVE NB11 VDD VSS dly_nand2
XI11 NB11 T11 VDD VSS dly_inv
XN12 T11 ACTIVE NB12 VDD VSS dly_nand2
XI12 NB12 T12 VDD VSS dly_inv
XN13 T12 ACTIVE NB13 VDD VSS dly_nand2
XI13 NB13 T13 VDD VSS dly_inv
XN14 T13 ACTIVE NB14 VDD VSS dly_nand2
XI14 NB14 T14 VDD VSS dly_inv
XN15 T14 ACTIVE NB15 VDD VSS dly_nand2
XI15 NB15 T15 VDD VSS dly_inv

* CODE PREDECODE
XC0 TRIM0 TB0 VDD VSS dly_inv_s
XC1 TRIM1 TB1 VDD VSS dly_inv_s
XC2 TRIM2 TB2 VDD VSS dly_inv_s
XC3 TRIM3 TB3 VDD VSS dly_inv_s
XPL0 TB0 TB1 PLB0 VDD VSS dly_nand2_s
XPLI0 PLB0 PL0 VDD VSS dly_inv_s
XPL1 TRIM0 TB1 PLB1 VDD VSS dly_nand2_s
XPLI1 PLB1 PL1 VDD VSS dly_inv_s
XPL2 TB0 TRIM1 PLB2 VDD VSS dly_nand2_s
XPLI2 PLB2 PL2 VDD VSS dly_inv_s
XPL3 TRIM0 TRIM1 PLB3 VDD VSS dly_nand2_s
XPLI3 PLB3 PL3 VDD VSS dly_inv_s
XPH0 TB2 TB3 PHB0 VDD VSS dly_nand2_s
XPHI0 PHB0 PH0 VDD VSS dly_inv_s
XPH1 TRIM2 TB3 PHB1 VDD VSS dly_nand2_s
XPHI1 PHB1 PH1 VDD VSS dly_inv_s
XPH2 TB2 TRIM3 PHB2 VDD VSS dly_nand2_s
XPHI2 PHB2 PH2 VDD VSS dly_inv_s
XPH3 TRIM2 TRIM3 PHB3 VDD VSS dly_nand2_s
XPHI3 PHB3 PH3 VDD VSS dly_inv_s

* TAP SELECT
* A NAND3, NAND4, NOR2, NAND2 tree, four gates from the tap to SAE, replaces a pass-gate
* tree whose series resistance added more than two taps of fixed delay.
XG0 T0 PL0 PH0 G0 VDD VSS dly_nand3
XG1 T1 PL1 PH0 G1 VDD VSS dly_nand3
XG2 T2 PL2 PH0 G2 VDD VSS dly_nand3
XG3 T3 PL3 PH0 G3 VDD VSS dly_nand3
XG4 T4 PL0 PH1 G4 VDD VSS dly_nand3
XG5 T5 PL1 PH1 G5 VDD VSS dly_nand3
XG6 T6 PL2 PH1 G6 VDD VSS dly_nand3
XG7 T7 PL3 PH1 G7 VDD VSS dly_nand3
XG8 T8 PL0 PH2 G8 VDD VSS dly_nand3
XG9 T9 PL1 PH2 G9 VDD VSS dly_nand3
XG10 T10 PL2 PH2 G10 VDD VSS dly_nand3
XG11 T11 PL3 PH2 G11 VDD VSS dly_nand3
XG12 T12 PL0 PH3 G12 VDD VSS dly_nand3
XG13 T13 PL1 PH3 G13 VDD VSS dly_nand3
XG14 T14 PL2 PH3 G14 VDD VSS dly_nand3
XG15 T15 PL3 PH3 G15 VDD VSS dly_nand3
XH0 G0 G1 G2 G3 H0 VDD VSS dly_nand4
XH1 G4 G5 G6 G7 H1 VDD VSS dly_nand4
XH2 G8 G9 G10 G11 H2 VDD VSS dly_nand4
XH3 G12 G13 G14 G15 H3 VDD VSS dly_nand4
XJ0 H0 H1 J0 VDD VSS dly_nor2
XJ1 H2 H3 J1 VDD VSS dly_nor2
XS J0 J1 SAE VDD VSS dly_nand2_o  ; ctrl and 40 um of wire

* WIRE LOADS
CT0 T0 VSS 1f
CT1 T1 VSS 1f
CT2 T2 VSS 1f
CT3 T3 VSS 1f
CT4 T4 VSS 1f
CT5 T5 VSS 1f
CT6 T6 VSS 1f
CT7 T7 VSS 1f
CT8 T8 VSS 1f
CT9 T9 VSS 1f
CT10 T10 VSS 1f
CT11 T11 VSS 1f
CT12 T12 VSS 1f
CT13 T13 VSS 1f
CT14 T14 VSS 1f
CT15 T15 VSS 1f
CH0 H0 VSS 2f  ; 10 um to the NOR2
CH1 H1 VSS 2f  ; 10 um to the NOR2
CH2 H2 VSS 2f  ; 10 um to the NOR2
CH3 H3 VSS 2f  ; 10 um to the NOR2
CSAE SAE VSS 8f
.ends delayline

.subckt dly_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA Y A X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; resets the tap at once
.ends dly_nand2

.subckt dly_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dly_inv

.subckt dly_inv_s A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dly_inv_s

.subckt dly_nand2_s A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA Y A X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dly_nand2_s

.subckt dly_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA Y A X1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; the tap input sits next to the output
XNB X1 B X2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC X2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dly_nand3

.subckt dly_nand4 A B C D Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; one on of four pulls H up
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD Y D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A X1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB X1 B X2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC X2 C X3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND X3 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dly_nand4

.subckt dly_nor2 A B Y VDD VSS
XPA X A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPB Y B X VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dly_nor2

.subckt dly_nand2_o A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNA Y A X VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends dly_nand2_o
