* leotap startup: ACTIVE and WE power up high, then a read on the first CLK edge

* The macro and the kit's buffers come in through the project root.
.include $ROOT/cells/leotap.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
VDD VDD 0 {vdd}
VIO VDDIO 0 {vdd}
VSS VSS 0 0

* INPUTS
* CLK rises at 5 ns and 10 ns. CE, WE and the address of word 5 are set from the start.
VCLK S_CLK 0 PWL(0 0 4.95n 0 5.05n {vdd} 7.45n {vdd} 7.55n 0 9.95n 0 10.05n {vdd} 12.45n {vdd} 12.55n 0)
VCE S_CE 0 {vdd}
VWE S_WE 0 0
VA0 S_A0 0 {vdd}
VA1 S_A1 0 0
VA2 S_A2 0 {vdd}
VA3 S_A3 0 0
VA4 S_A4 0 0
XBCLK S_CLK VSS VSS VDDIO VDDIO CLK sky130_fd_sc_hd__buf_2
XBCE S_CE VSS VSS VDDIO VDDIO CE sky130_fd_sc_hd__buf_2
XBWE S_WE VSS VSS VDDIO VDDIO WE sky130_fd_sc_hd__buf_2
XBA0 S_A0 VSS VSS VDDIO VDDIO A0 sky130_fd_sc_hd__buf_2
XBA1 S_A1 VSS VSS VDDIO VDDIO A1 sky130_fd_sc_hd__buf_2
XBA2 S_A2 VSS VSS VDDIO VDDIO A2 sky130_fd_sc_hd__buf_2
XBA3 S_A3 VSS VSS VDDIO VDDIO A3 sky130_fd_sc_hd__buf_2
XBA4 S_A4 VSS VSS VDDIO VDDIO A4 sky130_fd_sc_hd__buf_2
XBD S_A1 VSS VSS VDDIO VDDIO D sky130_fd_sc_hd__buf_2
* TRIM at code 5, the trimmed code on the ss process and one above it on ff
XBT S_CE VSS VSS VDDIO VDDIO TRIMH sky130_fd_sc_hd__buf_2
XBTL S_A1 VSS VSS VDDIO VDDIO TRIML sky130_fd_sc_hd__buf_2

* MACRO AND LOADS
XDUT CLK CE WE A0 A1 A2 A3 A4 D D D D D D D D Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 TRIMH TRIML TRIMH TRIML VDD VSS leotap
CQ0 Q0 VSS 10f
CQ1 Q1 VSS 10f
CQ2 Q2 VSS 10f
CQ3 Q3 VSS 10f
CQ4 Q4 VSS 10f
CQ5 Q5 VSS 10f
CQ6 Q6 VSS 10f
CQ7 Q7 VSS 10f
XL0 Q0 VSS VSS VDDIO VDDIO QL0 sky130_fd_sc_hd__inv_2
XL1 Q1 VSS VSS VDDIO VDDIO QL1 sky130_fd_sc_hd__inv_2
XL2 Q2 VSS VSS VDDIO VDDIO QL2 sky130_fd_sc_hd__inv_2
XL3 Q3 VSS VSS VDDIO VDDIO QL3 sky130_fd_sc_hd__inv_2
XL4 Q4 VSS VSS VDDIO VDDIO QL4 sky130_fd_sc_hd__inv_2
XL5 Q5 VSS VSS VDDIO VDDIO QL5 sky130_fd_sc_hd__inv_2
XL6 Q6 VSS VSS VDDIO VDDIO QL6 sky130_fd_sc_hd__inv_2
XL7 Q7 VSS VSS VDDIO VDDIO QL7 sky130_fd_sc_hd__inv_2

* POWER-UP STATE
* ACTIVE and the registered WE come up high with the replica bitline still precharged, as
* at the start of a cycle, so the whole self-timed cycle must run to clear ACTIVE. The address
* registers hold word 0, so the stray write of that cycle lands away from word 5, which holds
* 0xA5 (bit b in column 2b+1 of row 2).
.ic v(xdut.xctl.act)={vdd} v(xdut.xctl.hold)=0 v(xdut.rbl_r)={vdd}
.ic v(xdut.xdec.xlwe.y)=0 v(xdut.xdec.xlwn.y)={vdd}
.ic v(xdut.xdec.xla0.y)={vdd} v(xdut.xdec.xrl0.y)=0 v(xdut.xdec.xrl1.y)={vdd} v(xdut.xdec.xrl2.y)={vdd} v(xdut.xdec.xrl3.y)={vdd}
.ic v(xdut.xdec.xrh0.y)=0 v(xdut.xdec.xrh1.y)={vdd} v(xdut.xdec.xrh2.y)={vdd} v(xdut.xdec.xrh3.y)={vdd}
.ic v(xdut.xcol1.xc2.q)={vdd} v(xdut.xcol1.xc2.qb)=0
.ic v(xdut.xcol3.xc2.q)=0 v(xdut.xcol3.xc2.qb)={vdd}
.ic v(xdut.xcol5.xc2.q)={vdd} v(xdut.xcol5.xc2.qb)=0
.ic v(xdut.xcol7.xc2.q)=0 v(xdut.xcol7.xc2.qb)={vdd}
.ic v(xdut.xcol9.xc2.q)=0 v(xdut.xcol9.xc2.qb)={vdd}
.ic v(xdut.xcol11.xc2.q)={vdd} v(xdut.xcol11.xc2.qb)=0
.ic v(xdut.xcol13.xc2.q)=0 v(xdut.xcol13.xc2.qb)={vdd}
.ic v(xdut.xcol15.xc2.q)={vdd} v(xdut.xcol15.xc2.qb)=0

.option klu
.control
set num_threads=1
save v(vdd) v(xdut.active) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 20p 10.5n
let vsup = mean(v(vdd))
let half = vsup / 2

* ACTIVE CLEARS
* An ACTIVE that never clears reads as the whole simulated span, which fails the row.
let t_clear = 10.5e-9
meas tran t_clear when v(xdut.active)=half fall=1
let active_clear_ns = t_clear * 1e9
echo "active_clear_ns = $&active_clear_ns"

* READ OF WORD 5 ON THE FIRST EDGE, SAMPLED AT THE NEXT
* A bit counts as right only past 80% of its rail, so a mid-rail Q is an error.
let errors = 0
meas tran q0 find v(q0) at=9.95n
meas tran q1 find v(q1) at=9.95n
meas tran q2 find v(q2) at=9.95n
meas tran q3 find v(q3) at=9.95n
meas tran q4 find v(q4) at=9.95n
meas tran q5 find v(q5) at=9.95n
meas tran q6 find v(q6) at=9.95n
meas tran q7 find v(q7) at=9.95n
let errors = errors + (q0 lt 0.8 * vsup)
let errors = errors + (q1 gt 0.2 * vsup)
let errors = errors + (q2 lt 0.8 * vsup)
let errors = errors + (q3 gt 0.2 * vsup)
let errors = errors + (q4 gt 0.2 * vsup)
let errors = errors + (q5 lt 0.8 * vsup)
let errors = errors + (q6 gt 0.2 * vsup)
let errors = errors + (q7 lt 0.8 * vsup)
echo "startup_errors = $&errors"
.endc
.end
