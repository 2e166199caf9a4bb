.subckt wdrv D WCK WSEL0 WSEL1 WBL0 WBLB0 WBL1 WBLB1 VDD VSS

* DATA REGISTER
* WCK is high only while CLK is high in a write, so the slave loads at a write's edge and
* holds until the next one, and a read leaves the register still.
XCK WCK WCKB VDD VSS wdrv_inv
XL1N D WCKB DL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1P D WCK DL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLIP DM DL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLIN DM DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLFP DF DM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLFN DF DM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2N DF WCK DL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2P DF WCKB DL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1N DM WCK SL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P DM WCKB SL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDTP DT SL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDTN DT SL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBP DB DT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDBN DB DT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2N DB WCKB SL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P DB WCK SL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BITLINE DRIVERS
* Each write bitline is a NAND2 of the column's write select and the data of the other
* polarity, so it sinks only on a selected column and its pull-ups hold the rest high.
XW0 WSEL0 DB WBL0 VDD VSS wdrv_nand
XW1 WSEL0 DT WBLB0 VDD VSS wdrv_nand
XW2 WSEL1 DB WBL1 VDD VSS wdrv_nand
XW3 WSEL1 DT WBLB1 VDD VSS wdrv_nand

* WIRE LOADS
CDB DB VSS 2f  ; 10 um to the four drivers
CDT DT VSS 2f
.ends wdrv

.subckt wdrv_nand A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; holds the bitline high against a half-selected 0
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA Y A NX VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.3780 pd=5.62 ps=2.82  ; pulls 10 fF and the cell below 0.2 V within 0.3 ns
XNB NX B VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.3780 as=0.7308 pd=2.82 ps=5.62
.ends wdrv_nand

.subckt wdrv_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wdrv_inv
