* Device sizes reached through subcircuit parameters, for the model cut
.param wglobal=0.84

.subckt inv a y vdd vss wn=0.42 wp={2*wn} l=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l}
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l}
.ends

.subckt pair a y vdd vss wn=0.64
XI1 a m vdd vss inv wn={wn}
XI2 m y vdd vss inv wn=1.26 l=0.5
.ends

.subckt wide a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8
+ w={wglobal*3} l=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

XA in outa vdd 0 pair
XB in outb vdd 0 pair wn=0.42
XC in outc vdd 0 wide
