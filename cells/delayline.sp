.subckt delayline START ACTIVE RDQ TRIM0 TRIM1 TRIM2 TRIM3 SAE STROBE VDD VSS

* STAGES
* The code picks the stage that the replica edge enters, and SAE always leaves from
* stage 15, so code c adds c stages to one fixed stage and the SAE buffer. Every gate
* is held by ACTIVE, so all taps fall at once when ACTIVE falls.
XS0 START VSS ACTIVE PLB3 PHB3 T0 VDD VSS dly_stage
XS1 START T0 ACTIVE PLB2 PHB3 T1 VDD VSS dly_stage
XS2 START T1 ACTIVE PLB1 PHB3 T2 VDD VSS dly_stage
XS3 START T2 ACTIVE PLB0 PHB3 T3 VDD VSS dly_stage
XS4 START T3 ACTIVE PLB3 PHB2 T4 VDD VSS dly_stage
XS5 START T4 ACTIVE PLB2 PHB2 T5 VDD VSS dly_stage
XS6 START T5 ACTIVE PLB1 PHB2 T6 VDD VSS dly_stage
XS7 START T6 ACTIVE PLB0 PHB2 T7 VDD VSS dly_stage
XS8 START T7 ACTIVE PLB3 PHB1 T8 VDD VSS dly_stage
XS9 START T8 ACTIVE PLB2 PHB1 T9 VDD VSS dly_stage
XS10 START T9 ACTIVE PLB1 PHB1 T10 VDD VSS dly_stage
XS11 START T10 ACTIVE PLB0 PHB1 T11 VDD VSS dly_stage
XS12 START T11 ACTIVE PLB3 PHB0 T12 VDD VSS dly_stage
XS13 START T12 ACTIVE PLB2 PHB0 T13 VDD VSS dly_stage
XS14 START T13 ACTIVE PLB1 PHB0 T14 VDD VSS dly_stage
XS15 START T14 ACTIVE PLB0 PHB0 T15 VDD VSS dly_stage

* CODE PREDECODE
* PLBj is low when TRIM[1:0] is j, PHBi when TRIM[3:2] is i.
XC0 TRIM0 TB0 VDD VSS dly_inv
XC1 TRIM1 TB1 VDD VSS dly_inv
XC2 TRIM2 TB2 VDD VSS dly_inv
XC3 TRIM3 TB3 VDD VSS dly_inv
XPL0 TB0 TB1 PLB0 VDD VSS dly_nand2
XPL1 TRIM0 TB1 PLB1 VDD VSS dly_nand2
XPL2 TB0 TRIM1 PLB2 VDD VSS dly_nand2
XPL3 TRIM0 TRIM1 PLB3 VDD VSS dly_nand2
XPH0 TB2 TB3 PHB0 VDD VSS dly_nand2
XPH1 TRIM2 TB3 PHB1 VDD VSS dly_nand2
XPH2 TB2 TRIM3 PHB2 VDD VSS dly_nand2
XPH3 TRIM2 TRIM3 PHB3 VDD VSS dly_nand2

* STROBE AND SAE
* STROBE is gated here rather than behind SAE, which keeps two gates out of the read's
* fixed delay. RDQ has settled long before the last tap rises.
XST T15 RDQ STBN VDD VSS dly_nand2w
XSTP STROBE STBN VDD VDD sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7  ; eight slices and 80 um, about 90 fF, within 0.15 ns
XSTN STROBE STBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XO1 T15 ACTIVE SAEB VDD VSS dly_nand2s  ; SAE falls two gates after ACTIVE, ahead of the taps
XO2P SAE SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  ; ctrl and 40 um of wire
XO2N SAE SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends delayline

.subckt dly_stage START PREV ACTIVE LOWB HIGHB TAP VDD VSS
XSEL LOWB HIGHB ENTER VDD VSS dly_nor2
XENT START ENTER ACTIVE ENB VDD VSS dly_nand3
XCHN PREV ACTIVE CHB VDD VSS dly_nand2g
XOUT ENB CHB TAP VDD VSS dly_nand2w
.ends dly_stage

.subckt dly_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dly_inv

.subckt dly_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends dly_nand2

.subckt dly_nand2w A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  ; a tap rises through one PMOS
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNA Y A X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends dly_nand2w

.subckt dly_nand2g A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; ACTIVE resets CHB first, so this only loads the tap
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  ; CHB back up within the reset budget
XNA Y A X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends dly_nand2g

.subckt dly_nand2s A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dly_nand2s

.subckt dly_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; START falls after ACTIVE, so its pull-up is never timed
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; ENTER is static and ACTIVE holds ENB high while it settles
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  ; ENB back up within the reset budget
XNA Y A X1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14  ; the entry edge sits next to the output
XNB X1 B X2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.1260 pd=1.14 ps=1.14
XNC X2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26  ; full width, so the entry stage keeps its speed and code 0 fails on every sample
.ends dly_nand3

.subckt dly_nor2 A B Y VDD VSS
XPA X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
XPB Y B X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dly_nor2
