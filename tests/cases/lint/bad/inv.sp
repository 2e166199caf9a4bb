.subckt inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
RY Y VSS 1k
XB Y Z VDD VSS buf
.ends inv
