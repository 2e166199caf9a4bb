* Core alone: delay-line taps reset after ACTIVE falls, code 15

* SUPPLY
VDD VDD 0 {vdd}
VSS VSS 0 0

* INPUTS THROUGH KIT BUFFERS
* A read at code 15: the replica edge enters stage 0 and runs through all sixteen taps,
* then ACTIVE falls while every tap is still high. The wordline, precharge and RDQ fall
* 0.5 ns after ACTIVE, as ctrl's gates would. ACTIVE itself comes through a copy of
* ctrl's output inverter, because a kit buffer alone is far weaker than the macro's
* driver of the ACTIVE line along the sixteen stages.
VS_ACTB S_ACTB 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 14n 0 14.1n {vdd})
VS_RWL_R S_RWL_R 0 PWL(0 0 2.2n 0 2.3n {vdd} 14.5n {vdd} 14.6n 0)
VS_PRE_B S_PRE_B 0 PWL(0 0 2n 0 2.1n {vdd} 14.5n {vdd} 14.6n 0)
VS_RDQ S_RDQ 0 PWL(0 0 2n 0 2.1n {vdd} 14.5n {vdd} 14.6n 0)
VS_TRIM S_TRIM 0 {vdd}
VS_SEL S_SEL 0 {vdd}
VS_SELB S_SELB 0 0
XB_ACTB S_ACTB VSS VSS VDD VDD ACTB sky130_fd_sc_hd__buf_2
XAP ACTIVE ACTB VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15
XAN ACTIVE ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XB_RWL_R S_RWL_R VSS VSS VDD VDD RWL_R sky130_fd_sc_hd__buf_2
XB_PRE_B S_PRE_B VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_2
XB_RDQ S_RDQ VSS VSS VDD VDD RDQ sky130_fd_sc_hd__buf_2
XB_TRIM0 S_TRIM VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
XB_TRIM1 S_TRIM VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
XB_TRIM2 S_TRIM VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
XB_TRIM3 S_TRIM VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
XB_SEL0 S_SEL VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_2
XB_SEL0B S_SELB VSS VSS VDD VDD SEL0B sky130_fd_sc_hd__buf_2
XB_SEL1 S_SELB VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_2
XB_SEL1B S_SEL VSS VSS VDD VDD SEL1B sky130_fd_sc_hd__buf_2

* CORE
XDUT RWL_R RBL_R PRE_B ACTIVE RDQ TRIM0 TRIM1 TRIM2 TRIM3 SAE RBL0 RBL1 SEL0 SEL0B SEL1 SEL1B STROBE Q VDD VSS core

* LOADS AS IN THE MACRO
* Wires of the top level, the bitlines of the two bit-0 columns, ctrl's gates on SAE, the
* seven other slices on STROBE, and the Q pin's wire and inverter.
CRWLR RWL_R VSS 11.2f
CRBLR RBL_R VSS 8.3f
CRBL0 RBL0 VSS 20f
CRBL1 RBL1 VSS 20f
CRDQ RDQ VSS 8f
CSAE SAE VSS 8f
XLSN VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XLSP VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
CSTR STROBE VSS 28f
XLTN VSS STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 m=7
XLTP VDD STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=7
CQ Q VSS 10f
XLQ Q VSS VSS VDD VDD QL sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(vdd) v(active) v(xdut.xdly.t0) v(xdut.xdly.t1) v(xdut.xdly.t2) v(xdut.xdly.t3)
+ v(xdut.xdly.t4) v(xdut.xdly.t5) v(xdut.xdly.t6) v(xdut.xdly.t7) v(xdut.xdly.t8)
+ v(xdut.xdly.t9) v(xdut.xdly.t10) v(xdut.xdly.t11) v(xdut.xdly.t12) v(xdut.xdly.t13)
+ v(xdut.xdly.t14) v(xdut.xdly.t15)
tran 10p 16n
let vdd = v(vdd)[0]
let half = 0.5 * vdd
let low = 0.1 * vdd
let high = 0.9 * vdd
meas tran fall_active when v(active)=half fall=last

* Every tap must be high just before ACTIVE falls, or its reset would be no test. A failed
* measure keeps its old value, so each is preset to one that fails the row.
let worst = 0
let risen = 0
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = 0
  meas tran level find v(xdut.xdly.t$tap) at=13.9n
  if level > high
    let risen = risen + 1
  end
  let low_at = 1
  meas tran low_at when v(xdut.xdly.t$tap)=low fall=last
  let delay = low_at - fall_active
  if delay > worst
    let worst = delay
  end
end
let reset_ns = worst * 1e9
echo "taps_high = $&risen"
if risen = 16
  echo "reset_ns = $&reset_ns"
else
  echo "not every tap rose, so no reset time is given"
end
.endc

.end
