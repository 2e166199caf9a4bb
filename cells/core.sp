.include replica.sp
.include delayline.sp
.include colslice.sp
.subckt core RWL_R PRE_B ACTIVE TRIM0 TRIM1 TRIM2 TRIM3 SAE RBL0 RBL1 SEL0 SEL0B SEL1 SEL1B STROBE Q VDD VSS
XREP RWL_R PRE_B RDONE VDD VSS replica
XDLY RDONE ACTIVE TRIM0 TRIM1 TRIM2 TRIM3 SAE VDD VSS delayline
XCS RBL0 RBL1 SEL0 SEL0B SEL1 SEL1B PRE_B STROBE Q VDD VSS colslice
.ends core
