.subckt bitcell WBL WBLB RBL WWL RWL VDD VSS

* STORAGE
XPU0 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, so the access device wins a write
XPU1 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  ; 1.5x access, holds a half-selected 0
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* WRITE ACCESS
XAC0 WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAC1 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* READ STACK
XRD0 RBL RWL RX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0630 pd=1.42 ps=0.72  ; long, so the bitline is slow against a tap (35 uA at ss_cold)
XRD1 RX Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0630 as=0.1218 pd=0.72 ps=1.42  ; gated by Q, so a stored 1 discharges RBL
.ends bitcell
