.include slice.sp
.subckt leotap CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* DECODER AND CONTROL
XDEC A0 A1 A2 A3 A4 WE CE LE RDENE RDENO WREN RWLE0 RWLE1 RWLE2 RWLE3 RWLE4 RWLE5 RWLE6 RWLE7 RWLE8 RWLE9 RWLE10 RWLE11 RWLE12 RWLE13 RWLE14 RWLE15 RWLO0 RWLO1 RWLO2 RWLO3 RWLO4 RWLO5 RWLO6 RWLO7 RWLO8 RWLO9 RWLO10 RWLO11 RWLO12 RWLO13 RWLO14 RWLO15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SEL0 SEL0B SEL1 SEL1B WSEL0 WSEL1 WEQ WEN CEQ A0Q A0N VDD VSS decoder
XCTL CLK CEQ WEQ WEN A0Q A0N SAE ACTIVE PRE_B RDENE RDENO WREN RDQ LE WCK RWL_R VDD VSS ctrl

* ARRAY
* Bit b of word w sits in column 2b + w[0], on the read wordlines RWLE of the even
* columns or RWLO of the odd ones.
XCOL0 RBL0 WBL0 WBLB0 RWLE0 RWLE1 RWLE2 RWLE3 RWLE4 RWLE5 RWLE6 RWLE7 RWLE8 RWLE9 RWLE10 RWLE11 RWLE12 RWLE13 RWLE14 RWLE15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL1 RBL1 WBL1 WBLB1 RWLO0 RWLO1 RWLO2 RWLO3 RWLO4 RWLO5 RWLO6 RWLO7 RWLO8 RWLO9 RWLO10 RWLO11 RWLO12 RWLO13 RWLO14 RWLO15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL2 RBL2 WBL2 WBLB2 RWLE0 RWLE1 RWLE2 RWLE3 RWLE4 RWLE5 RWLE6 RWLE7 RWLE8 RWLE9 RWLE10 RWLE11 RWLE12 RWLE13 RWLE14 RWLE15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL3 RBL3 WBL3 WBLB3 RWLO0 RWLO1 RWLO2 RWLO3 RWLO4 RWLO5 RWLO6 RWLO7 RWLO8 RWLO9 RWLO10 RWLO11 RWLO12 RWLO13 RWLO14 RWLO15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL4 RBL4 WBL4 WBLB4 RWLE0 RWLE1 RWLE2 RWLE3 RWLE4 RWLE5 RWLE6 RWLE7 RWLE8 RWLE9 RWLE10 RWLE11 RWLE12 RWLE13 RWLE14 RWLE15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL5 RBL5 WBL5 WBLB5 RWLO0 RWLO1 RWLO2 RWLO3 RWLO4 RWLO5 RWLO6 RWLO7 RWLO8 RWLO9 RWLO10 RWLO11 RWLO12 RWLO13 RWLO14 RWLO15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL6 RBL6 WBL6 WBLB6 RWLE0 RWLE1 RWLE2 RWLE3 RWLE4 RWLE5 RWLE6 RWLE7 RWLE8 RWLE9 RWLE10 RWLE11 RWLE12 RWLE13 RWLE14 RWLE15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL7 RBL7 WBL7 WBLB7 RWLO0 RWLO1 RWLO2 RWLO3 RWLO4 RWLO5 RWLO6 RWLO7 RWLO8 RWLO9 RWLO10 RWLO11 RWLO12 RWLO13 RWLO14 RWLO15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL8 RBL8 WBL8 WBLB8 RWLE0 RWLE1 RWLE2 RWLE3 RWLE4 RWLE5 RWLE6 RWLE7 RWLE8 RWLE9 RWLE10 RWLE11 RWLE12 RWLE13 RWLE14 RWLE15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL9 RBL9 WBL9 WBLB9 RWLO0 RWLO1 RWLO2 RWLO3 RWLO4 RWLO5 RWLO6 RWLO7 RWLO8 RWLO9 RWLO10 RWLO11 RWLO12 RWLO13 RWLO14 RWLO15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL10 RBL10 WBL10 WBLB10 RWLE0 RWLE1 RWLE2 RWLE3 RWLE4 RWLE5 RWLE6 RWLE7 RWLE8 RWLE9 RWLE10 RWLE11 RWLE12 RWLE13 RWLE14 RWLE15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL11 RBL11 WBL11 WBLB11 RWLO0 RWLO1 RWLO2 RWLO3 RWLO4 RWLO5 RWLO6 RWLO7 RWLO8 RWLO9 RWLO10 RWLO11 RWLO12 RWLO13 RWLO14 RWLO15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL12 RBL12 WBL12 WBLB12 RWLE0 RWLE1 RWLE2 RWLE3 RWLE4 RWLE5 RWLE6 RWLE7 RWLE8 RWLE9 RWLE10 RWLE11 RWLE12 RWLE13 RWLE14 RWLE15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL13 RBL13 WBL13 WBLB13 RWLO0 RWLO1 RWLO2 RWLO3 RWLO4 RWLO5 RWLO6 RWLO7 RWLO8 RWLO9 RWLO10 RWLO11 RWLO12 RWLO13 RWLO14 RWLO15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL14 RBL14 WBL14 WBLB14 RWLE0 RWLE1 RWLE2 RWLE3 RWLE4 RWLE5 RWLE6 RWLE7 RWLE8 RWLE9 RWLE10 RWLE11 RWLE12 RWLE13 RWLE14 RWLE15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column
XCOL15 RBL15 WBL15 WBLB15 RWLO0 RWLO1 RWLO2 RWLO3 RWLO4 RWLO5 RWLO6 RWLO7 RWLO8 RWLO9 RWLO10 RWLO11 RWLO12 RWLO13 RWLO14 RWLO15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS column

* READ WORDLINE WIRES
* Each read wordline also passes over the eight cells of the other half.
CWE0 RWLE0 VSS 13.6f
CWO0 RWLO0 VSS 13.6f
CWE1 RWLE1 VSS 13.6f
CWO1 RWLO1 VSS 13.6f
CWE2 RWLE2 VSS 13.6f
CWO2 RWLO2 VSS 13.6f
CWE3 RWLE3 VSS 13.6f
CWO3 RWLO3 VSS 13.6f
CWE4 RWLE4 VSS 13.6f
CWO4 RWLO4 VSS 13.6f
CWE5 RWLE5 VSS 13.6f
CWO5 RWLO5 VSS 13.6f
CWE6 RWLE6 VSS 13.6f
CWO6 RWLO6 VSS 13.6f
CWE7 RWLE7 VSS 13.6f
CWO7 RWLO7 VSS 13.6f
CWE8 RWLE8 VSS 13.6f
CWO8 RWLO8 VSS 13.6f
CWE9 RWLE9 VSS 13.6f
CWO9 RWLO9 VSS 13.6f
CWE10 RWLE10 VSS 13.6f
CWO10 RWLO10 VSS 13.6f
CWE11 RWLE11 VSS 13.6f
CWO11 RWLO11 VSS 13.6f
CWE12 RWLE12 VSS 13.6f
CWO12 RWLO12 VSS 13.6f
CWE13 RWLE13 VSS 13.6f
CWO13 RWLO13 VSS 13.6f
CWE14 RWLE14 VSS 13.6f
CWO14 RWLO14 VSS 13.6f
CWE15 RWLE15 VSS 13.6f
CWO15 RWLO15 VSS 13.6f

* TIMING CORE WITH BIT 0
XCORE RWL_R RBL_R PRE_B ACTIVE RDQ TRIM0 TRIM1 TRIM2 TRIM3 SAE RBL0 RBL1 SEL0 SEL0B SEL1 SEL1B STROBE Q0 VDD VSS core
CSAE SAE VSS 8f  ; to ctrl, 40 um

* COLUMN SLICES
* Slices 1 to 7 carry the drawn slice's loads. STROBE runs 133 um along the eight column
* pairs of 16.68 um at 0.2 fF/um, and ctrl and the decoder load PRE_B and the selects the
* same way.
XCS1 RBL2 RBL3 SEL0 SEL0B SEL1 SEL1B PRE_B STROBE Q1 VDD VSS slice
XCS2 RBL4 RBL5 SEL0 SEL0B SEL1 SEL1B PRE_B STROBE Q2 VDD VSS slice
XCS3 RBL6 RBL7 SEL0 SEL0B SEL1 SEL1B PRE_B STROBE Q3 VDD VSS slice
XCS4 RBL8 RBL9 SEL0 SEL0B SEL1 SEL1B PRE_B STROBE Q4 VDD VSS slice
XCS5 RBL10 RBL11 SEL0 SEL0B SEL1 SEL1B PRE_B STROBE Q5 VDD VSS slice
XCS6 RBL12 RBL13 SEL0 SEL0B SEL1 SEL1B PRE_B STROBE Q6 VDD VSS slice
XCS7 RBL14 RBL15 SEL0 SEL0B SEL1 SEL1B PRE_B STROBE Q7 VDD VSS slice

CSTR STROBE VSS 27f

* BITLINE JOGS
* Each read bitline leaves the array at its own column and turns into its slice's mux,
* up to half a column pair (8.3 um) away.
CJ0 RBL0 VSS 1.7f
CJ1 RBL1 VSS 1.7f
CJ2 RBL2 VSS 1.7f
CJ3 RBL3 VSS 1.7f
CJ4 RBL4 VSS 1.7f
CJ5 RBL5 VSS 1.7f
CJ6 RBL6 VSS 1.7f
CJ7 RBL7 VSS 1.7f
CJ8 RBL8 VSS 1.7f
CJ9 RBL9 VSS 1.7f
CJ10 RBL10 VSS 1.7f
CJ11 RBL11 VSS 1.7f
CJ12 RBL12 VSS 1.7f
CJ13 RBL13 VSS 1.7f
CJ14 RBL14 VSS 1.7f
CJ15 RBL15 VSS 1.7f

* WRITE DRIVERS
XWD0 D0 WCK WSEL0 WSEL1 WBL0 WBLB0 WBL1 WBLB1 VDD VSS wdrv
XWD1 D1 WCK WSEL0 WSEL1 WBL2 WBLB2 WBL3 WBLB3 VDD VSS wdrv
XWD2 D2 WCK WSEL0 WSEL1 WBL4 WBLB4 WBL5 WBLB5 VDD VSS wdrv
XWD3 D3 WCK WSEL0 WSEL1 WBL6 WBLB6 WBL7 WBLB7 VDD VSS wdrv
XWD4 D4 WCK WSEL0 WSEL1 WBL8 WBLB8 WBL9 WBLB9 VDD VSS wdrv
XWD5 D5 WCK WSEL0 WSEL1 WBL10 WBLB10 WBL11 WBLB11 VDD VSS wdrv
XWD6 D6 WCK WSEL0 WSEL1 WBL12 WBLB12 WBL13 WBLB13 VDD VSS wdrv
XWD7 D7 WCK WSEL0 WSEL1 WBL14 WBLB14 WBL15 WBLB15 VDD VSS wdrv
.ends leotap
