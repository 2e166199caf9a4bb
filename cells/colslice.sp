.subckt colslice RBL0 RBL1 SEL0 SEL0B SEL1 SEL1B PRE_B STROBE Q VDD VSS

* PRECHARGE AND KEEPERS
XPC0 RBL0 PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; restores a discharged bitline within about 0.5 ns at ss_cold
XPC1 RBL1 PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKS0 KX0 SOUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72  ; minimum gate, so SOUT carries little keeper load
XKL0 RBL0 VSS KX0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0630 pd=1.42 ps=0.72  ; always on, a few uA against leakage, far below the cell
XKS1 KX1 SOUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
XKL1 RBL1 VSS KX1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0630 pd=1.42 ps=0.72

* COLUMN MUX
XMN0 RBL0 SEL0 SENSE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP0 RBL0 SEL0B SENSE VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; carries the sense node near the trip point
XMN1 RBL1 SEL1 SENSE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 RBL1 SEL1B SENSE VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPCS SENSE PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeps the sense node high between cycles

* SENSE INVERTER
* Trip near half of VDD (0.84 V at tt, 0.81 V at ss_cold, 0.73 V at sf_cold), so 200 mV
* below it the mux NMOS conducts, under the gate's dead band of about 0.65 to 0.95 V, and a
* held bitline stays far above it. The low trip also lets a real bitline fall further than
* the replica's.
XSP SOUT SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; SOUT carries a few fF only
XSN SOUT SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* STROBE INVERTERS
* STROBE drives the gates that want it true. STB shuts the master's NMOS input and STBF,
* one gate later, its PMOS input, so a rising M follows SOUT through the PMOS until the
* latch closes. STBB and STBFD follow STB and STBF slowly and enable the master's
* pull-down and pull-up, both well after the input has shut.
XBP0 STB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XBN0 STB STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XBP2 STBF STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN2 STBF STB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP1 STBB STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; rises about two gates after STB falls
XBN1 STBB STB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP4 STBFD STBF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; falls about as late after STBF as STBB rises after STB
XBN4 STBFD STBF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MASTER, OPEN WHILE STB IS HIGH
* The feedback is a clocked inverter whose two halves turn on only well after the input
* has shut, the pull-down when STBB rises and the pull-up when STBFD falls. M meanwhile
* keeps the level it had when STBF shut the input, MB moves toward the master inverter's
* answer to it, and the feedback then holds what MB shows: the latch keeps 1 where M was
* far enough past the inverter's switching point for MB to have fallen by then. Neither
* half acts while the input is still open, and no stale feedback node shares its charge
* with M.
XM1N SOUT STB M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; M follows a slow SOUT closely
XM1P SOUT STBF M VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIP MB M VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFP MX MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2P M STBFD MX VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2N M STBB MY VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFN MY MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SLAVE DRIVE
* The slave takes a strong copy of MB, so after STROBE the slave node drives Q through
* one gate. The copy settles before STROBE, so its two stages add no access time.
XDXP DX MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDXN DX MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXP MBX DX VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  ; the slave node and Q driver gate within the STROBE edge
XMXN MBX DX VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* SLAVE, OPEN WHILE STROBE IS HIGH
XS1N MBX STROBE S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; overrides the feedback before STB falls
XS1P MBX STB S VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; a rising S follows this device once STB falls, which sets the slow read's access
XSIP SB S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIN SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFP SF SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFN SF SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2N SF STB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P SF STROBE S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Q DRIVER
XQP Q S VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  ; 10 fF of wire and an inv_2 within 0.1 ns
XQN Q S VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

.ends colslice
