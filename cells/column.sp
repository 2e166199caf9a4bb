.include bitcell.sp
.subckt column RBL WBL WBLB RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS

* CELLS
XC0 WBL WBLB RBL WWL0 RWL0 VDD VSS bitcell
XC1 WBL WBLB RBL WWL1 RWL1 VDD VSS bitcell
XC2 WBL WBLB RBL WWL2 RWL2 VDD VSS bitcell
XC3 WBL WBLB RBL WWL3 RWL3 VDD VSS bitcell
XC4 WBL WBLB RBL WWL4 RWL4 VDD VSS bitcell
XC5 WBL WBLB RBL WWL5 RWL5 VDD VSS bitcell
XC6 WBL WBLB RBL WWL6 RWL6 VDD VSS bitcell
XC7 WBL WBLB RBL WWL7 RWL7 VDD VSS bitcell
XC8 WBL WBLB RBL WWL8 RWL8 VDD VSS bitcell
XC9 WBL WBLB RBL WWL9 RWL9 VDD VSS bitcell
XC10 WBL WBLB RBL WWL10 RWL10 VDD VSS bitcell
XC11 WBL WBLB RBL WWL11 RWL11 VDD VSS bitcell
XC12 WBL WBLB RBL WWL12 RWL12 VDD VSS bitcell
XC13 WBL WBLB RBL WWL13 RWL13 VDD VSS bitcell
XC14 WBL WBLB RBL WWL14 RWL14 VDD VSS bitcell
XC15 WBL WBLB RBL WWL15 RWL15 VDD VSS bitcell

* WIRE LOADS
* 16 cells of the drawn bitcell's 3.215 um height on metal at 0.2 fF/um
CRBL RBL VSS 10.3f
CWBL WBL VSS 10.3f
CWBLB WBLB VSS 10.3f
* one 8.3 um cell width of each wordline at 0.2 fF/um
CRWL0 RWL0 VSS 1.7f
CRWL1 RWL1 VSS 1.7f
CRWL2 RWL2 VSS 1.7f
CRWL3 RWL3 VSS 1.7f
CRWL4 RWL4 VSS 1.7f
CRWL5 RWL5 VSS 1.7f
CRWL6 RWL6 VSS 1.7f
CRWL7 RWL7 VSS 1.7f
CRWL8 RWL8 VSS 1.7f
CRWL9 RWL9 VSS 1.7f
CRWL10 RWL10 VSS 1.7f
CRWL11 RWL11 VSS 1.7f
CRWL12 RWL12 VSS 1.7f
CRWL13 RWL13 VSS 1.7f
CRWL14 RWL14 VSS 1.7f
CRWL15 RWL15 VSS 1.7f
CWWL0 WWL0 VSS 1.7f
CWWL1 WWL1 VSS 1.7f
CWWL2 WWL2 VSS 1.7f
CWWL3 WWL3 VSS 1.7f
CWWL4 WWL4 VSS 1.7f
CWWL5 WWL5 VSS 1.7f
CWWL6 WWL6 VSS 1.7f
CWWL7 WWL7 VSS 1.7f
CWWL8 WWL8 VSS 1.7f
CWWL9 WWL9 VSS 1.7f
CWWL10 WWL10 VSS 1.7f
CWWL11 WWL11 VSS 1.7f
CWWL12 WWL12 VSS 1.7f
CWWL13 WWL13 VSS 1.7f
CWWL14 WWL14 VSS 1.7f
CWWL15 WWL15 VSS 1.7f
.ends column
