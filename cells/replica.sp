.include bitcell.sp
.subckt replica RWL_R RBL_R PRE_B START VDD VSS

* REPLICA CELLS
* Array cells with the write port tied so that each always stores 1 and discharges RBL_R.
* All sixteen discharge, which puts code 0 ahead of a real bitline's decision by more than
* the delay line's fixed path, and their read gates give RWL_R a real wordline's sixteen.
XR0 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR1 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR2 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR3 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR4 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR5 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR6 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR7 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR8 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR9 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR10 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR11 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR12 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR13 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR14 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR15 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell

* PRECHARGE AND KEEPERS
* RBLD stands for the unselected bitline of a pair, so the sense copy sees a whole slice.
XPC RBL_R PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; as the column precharge
XKS KX RSOUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72  ; as the slice keeper
XKL RBL_R VSS KX VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
XPCD RBLD PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKSD KXD RSOUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
XKLD RBLD VSS KXD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0630 pd=1.42 ps=0.72

* MUX GATE COPY
* One gate held on and one held off, as in a slice.
XMN0 RBL_R VDD RSENSE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP0 RBL_R VSS RSENSE VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN1 RBLD VSS RSENSE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 RBLD VDD RSENSE VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPCS RSENSE PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE INVERTER COPY
XSP RSOUT RSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN RSOUT RSENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* LATCH MASTER COPY
* The input gate is held open and the clocked feedback off, as in a slice before STROBE, so
* RSOUT and RM carry the loads of SOUT and M, and the edge leaves through the master inverter.
XM1N RSOUT VDD RM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM1P RSOUT VSS RM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIP RMB RM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN RMB RM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFP RMX RMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2P RM VDD RMX VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2N RM VSS RMY VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFN RMY RMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENTRY BUFFER
XEP START RMB VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  ; sixteen entry gates and 46 fF of bus, stage effort near the master inverter's
XEN START RMB VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends replica
