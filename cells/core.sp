.include replica.sp
.include delayline.sp
.include colslice.sp
.subckt core RWL_R RBL_R PRE_B ACTIVE RDQ TRIM0 TRIM1 TRIM2 TRIM3 SAE RBL0 RBL1 SEL0 SEL0B SEL1 SEL1B STROBE Q VDD VSS

* The drawn block holds devices alone. The wire loads of its ports sit at the level above,
* and those of its inner nets come from extraction.
XREP RWL_R RBL_R PRE_B START VDD VSS replica
XDLY START ACTIVE RDQ TRIM0 TRIM1 TRIM2 TRIM3 SAE STROBE VDD VSS delayline
XCS RBL0 RBL1 SEL0 SEL0B SEL1 SEL1B PRE_B STROBE Q VDD VSS colslice
.ends core
