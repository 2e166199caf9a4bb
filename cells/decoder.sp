.subckt decoder A0 A1 A2 A3 A4 WE CE LE RDENE RDENO WREN RWLE0 RWLE1 RWLE2 RWLE3 RWLE4 RWLE5 RWLE6 RWLE7 RWLE8 RWLE9 RWLE10 RWLE11 RWLE12 RWLE13 RWLE14 RWLE15 RWLO0 RWLO1 RWLO2 RWLO3 RWLO4 RWLO5 RWLO6 RWLO7 RWLO8 RWLO9 RWLO10 RWLO11 RWLO12 RWLO13 RWLO14 RWLO15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SEL0 SEL0B SEL1 SEL1B WSEL0 WSEL1 WEQ WEN CEQ A0Q A0N VDD VSS

* ADDRESS PREDECODE
* The row address is predecoded ahead of its registers, so after the edge each wordline
* NAND3 sees a register output through a single inverter.
XAI1 A1 A1B VDD VSS dec_inv wn=0.42 wp=0.84
XAI2 A2 A2B VDD VSS dec_inv wn=0.42 wp=0.84
XAI3 A3 A3B VDD VSS dec_inv wn=0.42 wp=0.84
XAI4 A4 A4B VDD VSS dec_inv wn=0.42 wp=0.84
XDL0 A1 A2 DL0 VDD VSS dec_nor2
XDL1 A1B A2 DL1 VDD VSS dec_nor2
XDL2 A1 A2B DL2 VDD VSS dec_nor2
XDL3 A1B A2B DL3 VDD VSS dec_nor2
XDH0 A3 A4 DH0 VDD VSS dec_nor2
XDH1 A3B A4 DH1 VDD VSS dec_nor2
XDH2 A3 A4B DH2 VDD VSS dec_nor2
XDH3 A3B A4B DH3 VDD VSS dec_nor2

* REGISTER CLOCK
* The late phase is made here from LE, because ctrl's WCK clocks the write data alone.
XLEB LE LEB VDD VSS dec_inv wn=2.52 wp=5.04  ; eleven registers and two latches

* INPUT REGISTERS
* CE only gates the set pulse while CLK is high, so a latch serves it. WEN is latched in the
* same way, because ctrl gates the write-data clock with it at the CLK edge.
* A0 and its complement are registered apart, each by a strong flop, so that A0Q and A0N
* both settle with the registered WE and with ACTD, and the read enable of either half waits
* for no inverter after the register.
XAI0 A0 A0B VDD VSS dec_inv wn=0.42 wp=0.84
XLA0 A0 LE LEB A0Q VDD VSS dec_pflop wn=1.26 wp=2.52  ; two select inverters, a read enable and a write select
XLA0N A0B LE LEB A0N VDD VSS dec_pflop wn=0.84 wp=1.68  ; a read enable and a write select
XRL0 DL0 LE LEB PL0 VDD VSS dec_pflop
XRL1 DL1 LE LEB PL1 VDD VSS dec_pflop
XRL2 DL2 LE LEB PL2 VDD VSS dec_pflop
XRL3 DL3 LE LEB PL3 VDD VSS dec_pflop
XRH0 DH0 LE LEB PH0 VDD VSS dec_pflop
XRH1 DH1 LE LEB PH1 VDD VSS dec_pflop
XRH2 DH2 LE LEB PH2 VDD VSS dec_pflop
XRH3 DH3 LE LEB PH3 VDD VSS dec_pflop
XWB WE WEB VDD VSS dec_inv wn=0.42 wp=0.84
XLWE WE LE LEB WEQ VDD VSS dec_pflop
XLWN WEB LE LEB WEN VDD VSS dec_latch
XLCE CE LE LEB CEQ VDD VSS dec_latch

* READ WORDLINE DRIVERS
* Each row has a read wordline for the even columns and one for the odd, so a read
* discharges only the selected word's bitlines. The enable arrives last, so it drives the
* top of the NAND3 stack.
XREN0 RDENE PL0 PH0 RWBE0 VDD VSS dec_nand3 wn=0.84 wp=0.42  ; light on the enable, which toggles in every read
XREI0 RWBE0 RWLE0 VDD VSS dec_inv wn=1.26 wp=2.52  ; eight read gates and a row of wire, 41 fF
XRON0 RDENO PL0 PH0 RWBO0 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI0 RWBO0 RWLO0 VDD VSS dec_inv wn=1.26 wp=2.52
XREN1 RDENE PL1 PH0 RWBE1 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI1 RWBE1 RWLE1 VDD VSS dec_inv wn=1.26 wp=2.52
XRON1 RDENO PL1 PH0 RWBO1 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI1 RWBO1 RWLO1 VDD VSS dec_inv wn=1.26 wp=2.52
XREN2 RDENE PL2 PH0 RWBE2 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI2 RWBE2 RWLE2 VDD VSS dec_inv wn=1.26 wp=2.52
XRON2 RDENO PL2 PH0 RWBO2 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI2 RWBO2 RWLO2 VDD VSS dec_inv wn=1.26 wp=2.52
XREN3 RDENE PL3 PH0 RWBE3 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI3 RWBE3 RWLE3 VDD VSS dec_inv wn=1.26 wp=2.52
XRON3 RDENO PL3 PH0 RWBO3 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI3 RWBO3 RWLO3 VDD VSS dec_inv wn=1.26 wp=2.52
XREN4 RDENE PL0 PH1 RWBE4 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI4 RWBE4 RWLE4 VDD VSS dec_inv wn=1.26 wp=2.52
XRON4 RDENO PL0 PH1 RWBO4 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI4 RWBO4 RWLO4 VDD VSS dec_inv wn=1.26 wp=2.52
XREN5 RDENE PL1 PH1 RWBE5 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI5 RWBE5 RWLE5 VDD VSS dec_inv wn=1.26 wp=2.52
XRON5 RDENO PL1 PH1 RWBO5 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI5 RWBO5 RWLO5 VDD VSS dec_inv wn=1.26 wp=2.52
XREN6 RDENE PL2 PH1 RWBE6 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI6 RWBE6 RWLE6 VDD VSS dec_inv wn=1.26 wp=2.52
XRON6 RDENO PL2 PH1 RWBO6 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI6 RWBO6 RWLO6 VDD VSS dec_inv wn=1.26 wp=2.52
XREN7 RDENE PL3 PH1 RWBE7 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI7 RWBE7 RWLE7 VDD VSS dec_inv wn=1.26 wp=2.52
XRON7 RDENO PL3 PH1 RWBO7 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI7 RWBO7 RWLO7 VDD VSS dec_inv wn=1.26 wp=2.52
XREN8 RDENE PL0 PH2 RWBE8 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI8 RWBE8 RWLE8 VDD VSS dec_inv wn=1.26 wp=2.52
XRON8 RDENO PL0 PH2 RWBO8 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI8 RWBO8 RWLO8 VDD VSS dec_inv wn=1.26 wp=2.52
XREN9 RDENE PL1 PH2 RWBE9 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI9 RWBE9 RWLE9 VDD VSS dec_inv wn=1.26 wp=2.52
XRON9 RDENO PL1 PH2 RWBO9 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI9 RWBO9 RWLO9 VDD VSS dec_inv wn=1.26 wp=2.52
XREN10 RDENE PL2 PH2 RWBE10 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI10 RWBE10 RWLE10 VDD VSS dec_inv wn=1.26 wp=2.52
XRON10 RDENO PL2 PH2 RWBO10 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI10 RWBO10 RWLO10 VDD VSS dec_inv wn=1.26 wp=2.52
XREN11 RDENE PL3 PH2 RWBE11 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI11 RWBE11 RWLE11 VDD VSS dec_inv wn=1.26 wp=2.52
XRON11 RDENO PL3 PH2 RWBO11 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI11 RWBO11 RWLO11 VDD VSS dec_inv wn=1.26 wp=2.52
XREN12 RDENE PL0 PH3 RWBE12 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI12 RWBE12 RWLE12 VDD VSS dec_inv wn=1.26 wp=2.52
XRON12 RDENO PL0 PH3 RWBO12 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI12 RWBO12 RWLO12 VDD VSS dec_inv wn=1.26 wp=2.52
XREN13 RDENE PL1 PH3 RWBE13 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI13 RWBE13 RWLE13 VDD VSS dec_inv wn=1.26 wp=2.52
XRON13 RDENO PL1 PH3 RWBO13 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI13 RWBO13 RWLO13 VDD VSS dec_inv wn=1.26 wp=2.52
XREN14 RDENE PL2 PH3 RWBE14 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI14 RWBE14 RWLE14 VDD VSS dec_inv wn=1.26 wp=2.52
XRON14 RDENO PL2 PH3 RWBO14 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI14 RWBO14 RWLO14 VDD VSS dec_inv wn=1.26 wp=2.52
XREN15 RDENE PL3 PH3 RWBE15 VDD VSS dec_nand3 wn=0.84 wp=0.42
XREI15 RWBE15 RWLE15 VDD VSS dec_inv wn=1.26 wp=2.52
XRON15 RDENO PL3 PH3 RWBO15 VDD VSS dec_nand3 wn=0.84 wp=0.42
XROI15 RWBO15 RWLO15 VDD VSS dec_inv wn=1.26 wp=2.52

* WRITE WORDLINE DRIVERS
XWN0 WREN PL0 PH0 WWB0 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI0 WWB0 WWL0 VDD VSS dec_inv wn=1.26 wp=2.52
XWN1 WREN PL1 PH0 WWB1 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI1 WWB1 WWL1 VDD VSS dec_inv wn=1.26 wp=2.52
XWN2 WREN PL2 PH0 WWB2 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI2 WWB2 WWL2 VDD VSS dec_inv wn=1.26 wp=2.52
XWN3 WREN PL3 PH0 WWB3 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI3 WWB3 WWL3 VDD VSS dec_inv wn=1.26 wp=2.52
XWN4 WREN PL0 PH1 WWB4 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI4 WWB4 WWL4 VDD VSS dec_inv wn=1.26 wp=2.52
XWN5 WREN PL1 PH1 WWB5 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI5 WWB5 WWL5 VDD VSS dec_inv wn=1.26 wp=2.52
XWN6 WREN PL2 PH1 WWB6 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI6 WWB6 WWL6 VDD VSS dec_inv wn=1.26 wp=2.52
XWN7 WREN PL3 PH1 WWB7 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI7 WWB7 WWL7 VDD VSS dec_inv wn=1.26 wp=2.52
XWN8 WREN PL0 PH2 WWB8 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI8 WWB8 WWL8 VDD VSS dec_inv wn=1.26 wp=2.52
XWN9 WREN PL1 PH2 WWB9 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI9 WWB9 WWL9 VDD VSS dec_inv wn=1.26 wp=2.52
XWN10 WREN PL2 PH2 WWB10 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI10 WWB10 WWL10 VDD VSS dec_inv wn=1.26 wp=2.52
XWN11 WREN PL3 PH2 WWB11 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI11 WWB11 WWL11 VDD VSS dec_inv wn=1.26 wp=2.52
XWN12 WREN PL0 PH3 WWB12 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI12 WWB12 WWL12 VDD VSS dec_inv wn=1.26 wp=2.52
XWN13 WREN PL1 PH3 WWB13 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI13 WWB13 WWL13 VDD VSS dec_inv wn=1.26 wp=2.52
XWN14 WREN PL2 PH3 WWB14 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI14 WWB14 WWL14 VDD VSS dec_inv wn=1.26 wp=2.52
XWN15 WREN PL3 PH3 WWB15 VDD VSS dec_nand3 wn=1.26 wp=0.84
XWI15 WWB15 WWL15 VDD VSS dec_inv wn=1.26 wp=2.52

* COLUMN SELECTS
XS0 A0Q SEL0 VDD VSS dec_inv wn=0.84 wp=1.68  ; eight mux gates and 60 um of wire
XS1 SEL0 SEL1 VDD VSS dec_inv wn=0.84 wp=1.68
XS2 A0Q SEL1B VDD VSS dec_inv wn=0.84 wp=1.68
XS3 SEL1B SEL0B VDD VSS dec_inv wn=0.84 wp=1.68
XW0 WREN A0N WSB0 VDD VSS dec_nand2 wn=1.26 wp=0.84
XW1 WSB0 WSEL0 VDD VSS dec_inv wn=2.1 wp=4.2  ; sixteen bitline NAND2 gates
XW2 WREN A0Q WSB1 VDD VSS dec_nand2 wn=1.26 wp=0.84
XW3 WSB1 WSEL1 VDD VSS dec_inv wn=2.1 wp=4.2

* WIRE LOADS
CLEB LEB VSS 10f
CSEL0 SEL0 VSS 27f  ; 133 um along the slices
CSEL0B SEL0B VSS 27f
CSEL1 SEL1 VSS 27f
CSEL1B SEL1B VSS 27f
CWS0 WSEL0 VSS 27f  ; 133 um along the write drivers
CWS1 WSEL1 VSS 27f
CPL0 PL0 VSS 16f  ; 80 um along the drivers
CPH0 PH0 VSS 16f
CPL1 PL1 VSS 16f
CPH1 PH1 VSS 16f
CPL2 PL2 VSS 16f
CPH2 PH2 VSS 16f
CPL3 PL3 VSS 16f
CPH3 PH3 VSS 16f
.ends decoder

.subckt dec_latch D LE LEB Q VDD VSS
XTN D LE X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP D LEB X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI X Y VDD VSS dec_inv wn=0.42 wp=0.84
XF Y XF VDD VSS dec_inv wn=0.42 wp=0.42
XFN XF LEB X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP XF LE X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO Y Q VDD VSS dec_inv wn=0.84 wp=1.68
.ends dec_latch

* Master open while CLK is low, slave while it is high, so the output moves only at the
* rising edge and holds through the whole cycle, however late its wordlines fall.
.subckt dec_pflop D LE LEB Q VDD VSS wn=1.68 wp=3.36
XM D LE LEB MN VDD VSS dec_latch_core
XSN MN LEB Y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP MN LE Y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQ Y Q VDD VSS dec_inv wn={wn} wp={wp}  ; 1.68/3.36 by default, for eight wordline NAND3 gates and 40 um
XSF Q YF VDD VSS dec_inv wn=0.42 wp=0.42
XSFN YF LE Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFP YF LEB Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dec_pflop

.subckt dec_latch_core D LE LEB DN VDD VSS
XTN D LE X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP D LEB X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI X DN VDD VSS dec_inv wn=0.84 wp=1.68  ; drives the slave node through its gate, which sets clock to Q
XF DN XF VDD VSS dec_inv wn=0.42 wp=0.42
XFN XF LEB X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP XF LE X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dec_latch_core

.subckt dec_inv A Y VDD VSS wn=0.42 wp=0.84
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends dec_inv

.subckt dec_nor2 A B Y VDD VSS
XPA X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
XPB Y B X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dec_nor2

.subckt dec_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XNA Y A X VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={2*wn+0.3}
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={2*wn+0.3} ps={2*wn+0.58}
.ends dec_nand2

.subckt dec_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XNA Y A X1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={2*wn+0.3}
XNB X1 B X2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={2*wn+0.3} ps={2*wn+0.3}
XNC X2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={2*wn+0.3} ps={2*wn+0.58}
.ends dec_nand3
