.include bitcell.sp
.subckt replica RWL_R PRE_B RDONE VDD VSS

* REPLICA CELLS
* Array cells with the write port tied so that each always stores 1 and discharges RBL_R.
* Eight cells put code 0 well ahead of a real bitline's trip.
XR0 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR1 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR2 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR3 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR4 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR5 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR6 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell
XR7 VDD VSS RBL_R VDD RWL_R VDD VSS bitcell

* DUMMY CELLS
* Array cells storing 0 with the read wordline off, for the load and leakage of a real column.
XD8 VSS VDD RBL_R VDD VSS VDD VSS bitcell
XD9 VSS VDD RBL_R VDD VSS VDD VSS bitcell
XD10 VSS VDD RBL_R VDD VSS VDD VSS bitcell
XD11 VSS VDD RBL_R VDD VSS VDD VSS bitcell
XD12 VSS VDD RBL_R VDD VSS VDD VSS bitcell
XD13 VSS VDD RBL_R VDD VSS VDD VSS bitcell
XD14 VSS VDD RBL_R VDD VSS VDD VSS bitcell
XD15 VSS VDD RBL_R VDD VSS VDD VSS bitcell

* PRECHARGE AND KEEPER
XPC RBL_R PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; as the column precharge
XKP RBL_R RDONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as the column keeper
XPCD RBLD PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; the other bitline of the pair

* MUX GATE COPY
* One gate held on and one held off, so the replica sense node sees the mux of a slice.
XMN0 RBL_R VDD RSENSE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP0 RBL_R VSS RSENSE VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN1 RBLD VSS RSENSE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 RBLD VDD RSENSE VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPCS RSENSE PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE INVERTER COPY
XSP RDONE RSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSN RDONE RSENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
CRBL RBL_R VSS 8.3f  ; as a column
CRBLD RBLD VSS 8.3f
CRS RSENSE VSS 1.5f
CRWL RWL_R VSS 12f  ; a full wordline's wire, as the array sees
.ends replica
