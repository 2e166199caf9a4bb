Design failures
===============

Each entry is a failure met while bringing the macro up, with its cause and the fix that
went in. The figures come from debugging decks and single bench runs made by hand during
bring-up, at tt unless stated, and each names its run. Up to "The address latch missed the
next edge" they simulate the schematic. From "Slow taps in the extracted core" on, the core
is its extracted layout and the rest of the macro schematic, and a figure from CI says so.

Precharge on during the access
------------------------------

The first whole-macro run never cleared ACTIVE. PRE_B was taken from ACTB through four
inverters, so it was low while ACTIVE was high and the precharge fought every read. The
replica bitline sat at 0.9 V, the replica detector never fired and SAE never rose. PRE_B
is now taken from the latch output ACT through the same four stages, so it follows ACTIVE.

Taps too slow for the cycle
---------------------------

With 0.35 um channels in every tap the step was about 240 ps at tt, so tap 15 came 3.9 ns
after tap 0 and the code-15 read could not finish in the 5 ns cycle. The taps now use
minimum channels, which gives about 90 ps per tap in the array.

Code 0 passed at tt
-------------------

The first column run passed at code 0, so the trim had nothing to find. Behind tap 15 the
pass-gate tap mux and the SAE driver added 0.58 ns before STROBE, which is more than the
replica saved over a real bitline. The mux is now a NAND3, NAND4, NOR2 and NAND2 tree with
the code predecoded, which cut the offset to about 0.42 ns, and the replica column has
eight active cells instead of four. In the column bench at tt, codes 0 to 3 now fail and
the first passing code is 4.

Held read at 19 mV
------------------

The first column run with a held read printed a high margin of 19 mV. SEL1B was the
inverse of A0N instead of A0Q, so the PMOS of the unselected mux gate was on and the sense
node followed the other column's discharging bitline. SEL1B now comes from A0Q and SEL0B
from SEL1B. The held read then gave 886 mV.

Simulation cost
---------------

The first debug deck ran at 72 s of CPU per 5 ns cycle. A 20 ps transient step also set
the largest step ngspice would take, so the solver crawled through idle time. The decks
now give a 100 ps step and use KLU, which brought the same deck to about 12 s a cycle.

The kit's compatibility mode
----------------------------

We once tried ``set ngbehavior=hs`` and compared it with ngspice's default reading. At
ss_cold the bitcell read current moved from 40.2 to 40.5 uA at 1.8 V and 27 C, and the read
device's card showed vth0 of 0.60 V against 0.68 V, so we dropped the mode. That comparison
was the wrong way round. The kit's own ngspice init file sets ``ngbehavior=hsa``, the BSIM
compatibility mode in which ``nf`` and ``w`` are read as the kit means them, and signoff's
init file sets the same. The benches then wrote an init file of their own into each run
folder, which replaced signoff's and dropped the mode (finding 18). They no longer do, so
every run reads the kit as the kit intends, and every figure from then on was recorded that
way.

The same change cut the cost. The demo deck (ten cycles of the whole macro) took 371
CPU-seconds and 3.67 GB at tt with the benches' own init file, and 113 CPU-seconds and
2.96 GB with signoff's, with the same access (1.9573 ns) and read energy (3.5683 pJ) to the
last digit. At ss_cold access moved from 2.9129 to 2.9121 ns and energy from 2.7309 to
2.7326 pJ. A model file cut to the size bins that the deck's devices select, written into the
run folder at run time, then brought the same deck to 58 to 72 CPU-seconds and 0.53 GB with
every waveform identical (runs before_tt, after_tt and demo_tt on the schematic before the
sense-path changes).

Code 0 passed with an exact replica wordline
--------------------------------------------

Once the replica wordline was an exact copy of a read wordline's path (RWL_R rose within
10 ps of RWL0 at tt, where it used to lead by 133 ps) and the replica sense copy carried the
real sense output's load and latch input, the column bench at tt passed at code 0 (run
col2_tt, nominal sample). From the replica's latch master copy to the close of the output
latch at code 0 took 0.63 ns at tt, while the real bitline's decision came only 0.52 ns
after the replica's. We gated STROBE from the last tap inside the delay line, which took the
SAE buffer out of the read path, let all sixteen replica cells discharge RBL_R, moved the
sense trip to about 0.45 VDD so a real bitline falls further than the replica's before it
trips, and widened the output NAND2 of each stage. The first passing codes became 3, 3 and 2
on the tt, ss and ff processes (runs e_tt, e_ss_cold and e_ff_hot, nominal sample).

The address latch missed the next edge
--------------------------------------

With the input latches enabled by a NOR3 of CLK, ACTIVE and the delayed replica wordline,
a code-15 read on the ss process at 1.8 V and 27 C cleared ACTIVE 4.35 ns after CLK and
RWL_R fell at 4.79 ns. The three-high PMOS stack raised LE only 5.14 ns after the edge, past
the next one, so the next read used the old address and raised row 0 instead of row 15 (run
k16ss). LE is now a NOR2 of CLK and the delayed RWL_R, which rises while CLK is still high
and falls after ACTIVE, so it covers ACTIVE too. With the wider stage NAND2 the same read
cleared ACTIVE at 3.57 ns and row 15 rose on the next edge (run e_ss_cold).

Slow taps in the extracted core
-------------------------------

The first extracted core put about 5 fF of wire on every tap and its two inner nodes, and
46 fF on the entry bus. On the ss process at 1.8 V and 27 C the tap step grew from 154 to
187 ps, so a code-15 read raised SAE 4.97 ns after CLK and could not end inside the cycle
(run x1_ss_cold, column bench, nominal sample). The chain NAND2 now has 1.26 um NMOS and
the output NAND2 1.68 um PMOS, which brought the step to 137 ps and SAE at code 15 to
4.00 ns on the same run (x3_ss_cold). The same core first met its reset budget by 13 ps
(0.487 ns against 0.5 ns at ss_cold, every tap low after ACTIVE falls), because each entry
NAND3 pulled up through a 0.42 um PMOS over 57 fF of ACTIVE wiring. Its PMOS are now
0.84 um and the figure is 0.368 ns (signoff run signoff/core.toml).

Input latches starved by long cycles
------------------------------------

Even with the NOR2 enable, the latches could only open once the slowest wordline had
fallen. With the extracted core, a code-15 read on the ss process at 1.8 V and 27 C opened
them 4.92 ns after CLK, and at ss_cold a write at the trimmed code left them open for
0.35 ns, which passed a falling address bit but not a rising one, so the next write went to
row 12 instead of row 14 (runs xdbg and xdbg2). The address, WE and data inputs are now
master-slave registers whose outputs move only at the rising CLK edge, so nothing the array
sees changes while a wordline is high, however late it falls. CE keeps a latch, because it
only gates the set pulse while CLK is high. The wordlines are now also dropped by SAE
through the enables, not by ACTIVE, and the enables take ACTIVE from a light buffer of their
own. After these changes every code of the ss sweep read cleanly (run x4_ss_cold).

A code-15 power-up cycle at ss_cold
-----------------------------------

The first startup deck held TRIM at 15. At ss_cold the power-up write then cleared ACTIVE
4.26 ns after power-up, and the read on the first edge returned 0xFF for 0xA5 (run st4). We
did not trace which node was late. Code 15 is not an operating point at ss_cold, where the
trim gives 5, so the deck now holds TRIM at 5. ACTIVE then clears at 2.73 ns and the read is
right (run st5_ss_cold).

Open: the inferred map is one code off
--------------------------------------

With the master node judged against the undecided band, the trim map at tt said code 3
failed where real reads of the six slowest words passed, so the map was one code late
(48 disagreeing bits, run macro_tt on the schematic before the sense-path changes). Judged
against VDD/2, the master inverter's switching point, the map of the extracted core at tt
gave a first code of 1, while real reads at code 1 returned bit 0, the slice inside the
drawn core, wrong in all six reads (27 disagreeing bits, run mchk). Moving the sample from
STB at VDD/2 to STB at 65% and 80% of VDD changed no code. In the first CI run of this
landing the early map left ff_hot and fs_hot one code short: a read at the trimmed code
returned bit 0 wrong and the macro bench stopped, so the function row had no value there.
We went back to the band, which errs one code late and costs access rather than data, and
the map_check row stands open. We have not found why neither threshold matches the latch.

Open: read access at ss_cold on the extracted core
--------------------------------------------------

On the schematic the macro read in 2.98 ns at ss_cold (demo deck at code 5). With the
extracted core it reads in 4.17 ns (run demo3_ss): CLK to RWL 1.00 ns, RWL to SAE 2.31 ns
and SAE to Q 0.87 ns, against the specification's 3.5 ns. The drawn core carries 46 fF on
the entry bus, 57 fF on ACTIVE and 22.5 fF of STROBE inside it, the taps run at about
190 ps at ss_cold, and the replica path, mostly gates after sixteen fast replica cells,
slows more from 1.8 V and 27 C to 1.62 V and -20 C than the real bitline does. In the
column bench at ss_cold the latch closes at code 5 about 0.84 ns after the real master has
switched (run tdbg), of which the two-code guard is about 0.38 ns.

We tried a second set of sizes: the slave of the address registers opened on CLK with the
slave node as the inverted output, a sense inverter of 1.26/0.84 um, and a larger STROBE
inverter and Q buffer in the slice, as a trial that did not land. The demo deck then read in
4.02 ns at ss_cold (CLK to RWL 0.92 ns, SAE to Q 0.80 ns), and the column bench's slow-ramp
trip measurement at ss_cold found the sense inverter's output crossing its input three
times, so that set was set aside. The next step is the floorplan: a folded delay line with
the entry bus and STROBE driver beside the slices, and a replica path with fewer gates after
the replica bitline so that fewer replica cells can carry more of its delay.
