.subckt ctrl CLK CEQ WEQ WEN A0Q A0N SAE ACTIVE PRE_B RDENE RDENO WREN RDQ LE WCK RWL_R VDD VSS

* CLOCK EDGE PULSE
* The pulse is three long-channel inverters wide, which sets ACTIVE at ss_cold and still
* ends well before the replica path can fire tap 0 at ff_hot.
XD1 CLK CD1 VDD VSS ctl_inv wn=0.42 wp=0.84 l=0.5
XD2 CD1 CD2 VDD VSS ctl_inv wn=0.42 wp=0.84 l=0.5
XD3 CD2 CDB VDD VSS ctl_inv wn=0.42 wp=0.84 l=0.5
XSET CLK CDB CEQ SETB VDD VSS ctl_nand3 wn=1.68 wp=0.42  ; drives the 3.36 um latch gates

* ACTIVE LATCH
XRST SAE RSTB VDD VSS ctl_inv wn=0.42 wp=0.84
XSR1 SETB HOLD ACT VDD VSS ctl_nand2 wn=3.36 wp=3.36
XSR2 ACT RSTB HOLD VDD VSS ctl_nand2 wn=0.84 wp=0.84
XAB ACT ACTB VDD VSS ctl_inv wn=1.26 wp=2.52
XAO ACTB ACTIVE VDD VSS ctl_inv wn=2.52 wp=5.04  ; 32 delay-line gates and 48 fF of core wiring, edges off the read path

* PRECHARGE
* Two extra stages hold precharge off until STROBE has closed the output latches.
XP1 ACT PB1 VDD VSS ctl_inv wn=0.42 wp=0.84
XP2 PB1 PB2 VDD VSS ctl_inv wn=0.42 wp=0.84
XP3 PB2 PB3 VDD VSS ctl_inv wn=0.84 wp=1.68
XP4 PB3 PRE_B VDD VSS ctl_inv wn=2.52 wp=5.04  ; 45 fF of precharge gates and wire

* ENABLE WAIT
* The enables rise from ACTD, a copy of ACT held back by two inverters, so that the
* registered WE and the row predecode have settled before a wordline can follow. The wait
* runs from ACT, not from the CLK pulse, so an ACTIVE that powers up high still fires it.
XW1 ACT AW1 VDD VSS ctl_inv wn=0.42 wp=0.84
XW2 AW1 ACTD VDD VSS ctl_inv wn=0.84 wp=1.68

* READ AND WRITE ENABLES
* A read enable rises in every cycle, writes included, on the half of the rows that A0
* selects, so the replica times writes too. The 8T cell's separate read port allows it,
* and STROBE alone is kept to reads.
* ACTD falls two small gates after ACT, long before SAE falls and lets SAEBF rise again.
XREE ACTD SAEBF A0N RDBE VDD VSS ctl_nand3 wn=1.26 wp=0.84  ; A0 settles first, at the foot of the stack
XREEI RDBE RDENE VDD VSS ctl_inv wn=2.52 wp=5.04  ; sixteen NAND3 inputs and 40 um
XREO ACTD SAEBF A0Q RDBO VDD VSS ctl_nand3 wn=1.26 wp=0.84
XREOI RDBO RDENO VDD VSS ctl_inv wn=2.52 wp=5.04
XWE ACTD WEQ SAEBF WRB VDD VSS ctl_nand3 wn=2.52 wp=1.68
XWEI WRB WREN VDD VSS ctl_inv wn=2.52 wp=5.04

* REPLICA WORDLINE
* A read enable at a quarter of the size with a quarter of the load drives a row NAND3 with
* the enable at the same stack position and a row driver. RWL_R rises within about 10 ps of
* the read wordline, because A0Q and A0N, each from a flop of its own, settle with ACTD.
* RWL_R's sixteen cells and own wire load it as a read wordline's eight cells and row of
* wire do.
XRER ACTD SAEBF VDD RDBR VDD VSS ctl_nand3 wn=0.42 wp=0.42
XRERI RDBR RDENR VDD VSS ctl_inv wn=0.63 wp=1.26
XRLN VSS RDENR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=3 m=3  ; three more row NAND3 inputs
XRLP VDD RDENR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3
XRR1 RDENR VDD VDD RRW VDD VSS ctl_nand3 wn=0.84 wp=0.42
XRR2 RRW RWL_R VDD VSS ctl_inv wn=1.26 wp=2.52

* REGISTER CLOCKS
* LE opens the decoder's masters while CLK is low. WCK clocks the write-data registers on
* writes alone: the WE and CE latches hold while CLK is high, and CLK falls before they
* reopen, so WCK cannot glitch.
XLE CLK LE VDD VSS ctl_inv wn=2.52 wp=5.04  ; eleven registers, two latches and the late-phase inverter
XWL WEN WEL VDD VSS ctl_inv wn=0.42 wp=0.84
XWC CLK WEL CEQ WCB VDD VSS ctl_nand3 wn=1.26 wp=0.84
XWCI WCB WCK VDD VSS ctl_inv wn=1.68 wp=3.36  ; eight data registers and 133 um

* SAE TO THE ENABLES
XSAF SAE SAEBF VDD VSS ctl_inv wn=1.26 wp=2.52

* READ QUALIFIER FOR STROBE
* The registered WE holds for the whole cycle and settles long before the last tap rises.
XRQ WEQ RDQ VDD VSS ctl_inv wn=0.84 wp=1.68  ; gates the last tap into STROBE in the delay line

* WIRE LOADS
CACT ACTIVE VSS 4f  ; 20 um to the core, whose extraction holds the rest
CPRE PRE_B VSS 27f  ; 133 um along the slices
CRDE RDENE VSS 8f
CRDO RDENO VSS 8f
CRDR RDENR VSS 2f
CWR WREN VSS 10f
CLE LE VSS 10f
CWCK WCK VSS 27f  ; 133 um along the write drivers
CRDQ RDQ VSS 8f  ; 40 um to the delay line
.ends ctrl

.subckt ctl_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends ctl_inv

.subckt ctl_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XNA Y A X VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={2*wn+0.3}
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={2*wn+0.3} ps={2*wn+0.58}
.ends ctl_nand2

.subckt ctl_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XNA Y A X1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={2*wn+0.3}
XNB X1 B X2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={2*wn+0.3} ps={2*wn+0.3}
XNC X2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={2*wn+0.3} ps={2*wn+0.58}
.ends ctl_nand3

.subckt ctl_nor2 A B Y VDD VSS wn=0.84 wp=1.68
XPA X A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.15} pd={2*wp+0.58} ps={2*wp+0.3}
XPB Y B X VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.15} as={wp*0.29} pd={2*wp+0.3} ps={2*wp+0.58}
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends ctl_nor2

