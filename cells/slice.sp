.subckt slice RBL0 RBL1 SEL0 SEL0B SEL1 SEL1B PRE_B STROBE Q VDD VSS
XCS RBL0 RBL1 SEL0 SEL0B SEL1 SEL1B PRE_B STROBE Q VDD VSS colslice

* WIRE LOADS
* The drawn bit-0 slice's extracted capacitance (core extraction of signoff/core.toml),
* coupling counted to ground. ngspice names the inner nets of XCS as XCS.<net>, so these
* capacitors land on the slice's own nets.
CRBL0 RBL0 VSS 2.15f
CRBL1 RBL1 VSS 2.12f
CSEL0 SEL0 VSS 0.6f
CSEL0B SEL0B VSS 0.6f
CSEL1 SEL1 VSS 0.6f
CSEL1B SEL1B VSS 0.6f
CSENSE XCS.SENSE VSS 3.05f
CSOUT XCS.SOUT VSS 5.98f
CSTB XCS.STB VSS 8.34f
CSTBF XCS.STBF VSS 4.38f
CSTBB XCS.STBB VSS 2.60f
CSTBFD XCS.STBFD VSS 2.03f
CM XCS.M VSS 2.42f
CMB XCS.MB VSS 4.25f
CDX XCS.DX VSS 1.04f
CMBX XCS.MBX VSS 3.09f
CS XCS.S VSS 2.71f
CSB XCS.SB VSS 1.04f
CSF XCS.SF VSS 1.35f
CMX XCS.MX VSS 0.23f
CMY XCS.MY VSS 0.20f
CKX0 XCS.KX0 VSS 0.18f
CKX1 XCS.KX1 VSS 0.18f
.ends slice
