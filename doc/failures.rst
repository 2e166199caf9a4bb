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

Slow output latch and STROBE
----------------------------

With the extracted core the demo deck read in 4.08 ns at ss_cold at code 5 (run brk0).
STROBE reached VDD/2 3.32 ns after CLK and the slowest Q, always bit 0, came 0.77 ns later,
against 0.40 to 0.47 ns for the schematic slices. STROBE rose in 0.42 ns (10 to 90%) from a
3.36 um PMOS over about 90 fF. In bit 0 the slave took MB through 0.42 um gates while its own
feedback, still enabled by the slow STB with its 6 fF of extracted wire, held the slave node
at 0, so the slave node rose only once STB had fallen, and Q followed through two more gates.
The slave now takes a strong copy of MB, two inverters that settle before STROBE, and drives
the Q driver directly. The STB inverter is 1.26/1.26 um and the STROBE inverter 7.56/3.78 um.
STROBE to Q became 0.32 ns, and the same deck read in 3.60 ns (run va4).

Late wordlines
--------------

In the same run RWL rose 1.00 ns after CLK, 0.19 ns after the replica wordline. The row
address passed two register clocks, the slave, two output inverters, a predecode NAND2 and
its inverter before the row NAND3, and the register clocks were 1.26/2.52 um inverters over
about 80 fF of register gates. The row address is now predecoded ahead of its registers,
whose outputs drive the row NAND3 gates through one inverter, the register clocks are
2.52/5.04 um, and the enables take the ACTIVE latch's own output instead of two buffer
stages. RWL then rose 0.72 ns after CLK, 35 ps after RWL_R, and the demo deck read in
3.48 ns at code 5 (runs vb3 and vc).

The first read after a write still raised RDEN 0.66 ns after CLK instead of 0.41 ns,
because RDEN waited for the WE register and an inverter behind it (run d4_ss). A register
for WE's complement brought that to 0.57 ns (run d5_ss). A register whose closed master
drives its output while CLK is high was tried next and was no better (0.60 ns, run d7_ss),
because its extra gates slowed LE. The read wordline now rises in every cycle, writes
included, which the 8T cell's separate read port allows, and only STROBE is kept to reads.
RDEN then rose 0.415 ns after CLK in every read of the demo deck (run d8_ss).

The latch decided later than the map said
-----------------------------------------

Judged against VDD/2, the map of the extracted core said a code passed where real reads
returned bit 0 wrong. At tt, 1.8 V and code 2 (run dbg_c2) the master node M had reached
1.02 V when STB began to fall, and then fell to 0. The master's feedback gate turned on with
STROBE, before STB shut the input, while MF, two gates behind M, still held the previous 0,
so the feedback pulled the rising M back and shared its charge with it. A long feedback
inverter alone did not help (run dbg2_c2). The feedback is now a clocked inverter that turns
on only after STB has fallen, with its pull-down enabled later still by a slow STBB, and the
same read was then right (run dbg3_c2).

The map still passed first code minus one for most words while their real reads failed bit
0, judged on M against VDD/2 (five bits at ss_cold and at fs_hot, runs m2_ss_cold and
m2_fs_hot) and judged on the master inverter's output MB (runs m4_ss_cold and m4_fs_hot).
In a real read at code 2 on the ss process at 1.8 V and 27 C (run dbg4_c2), M stalled at 0.9
to 0.98 V while SOUT rose to 1.65 V. STROBE had already shut the PMOS input gate, and the
NMOS gate cannot pass a 1 much above VDD less its threshold, which on that process sits at
the master inverter's switching point. In the code-15 read, where STROBE had not fired, M
went on rising. The PMOS input gate is now shut by STBF, one gate after STB, so a rising M
follows SOUT until the latch has closed. The map and the sense margins are taken where STBF
rises, from MB, and the map check reads word 0 of each pattern after a write, as the trim
pass does.

The latch hold's own check at ff_hot
------------------------------------

With the new master the column bench at ff_hot (nominal sample, run c2_ff_hot) stopped in
its latch-hold measurement: at the closing edge the sense output stood at 1.54 V, 77% of
the supply, short of the 80% that the measurement asked before it would time the hold,
while the bitline sat 320 mV below the trip point. We relaxed that precondition to VDD/2,
the master inverter's switching point, because the master decides there. This loosens a
check of the bench's own, not a row: a sense output between 50% and 80% at the closing edge
now counts as decided. The bench then gave 349 ps of hold (run c3_ff_hot).

Access after these changes
--------------------------

The macro bench of the CI run read in 3.38 ns at ss_cold on the extracted core at code 5
(run ci3), against the specification's 3.5 ns, and in 2.22 ns at tt. Read energy at tt rose
from 5.39 to 5.81 pJ against the 6 pJ limit, and the whole-macro runs went from about 6 s to
7.4 to 8.0 s of CPU per cycle, so CI took 70 minutes instead of 56.

A power-up write over the preset cells
--------------------------------------

In that CI run three column samples (sf_cold samples 5 and 8, fs_hot sample 5) stopped at
their first write: the cell to be written already held the new value. The ACTIVE latch had
come out of the initial operating point set, with a write enabled, and WWL13 was high at
time 0 and wrote row 13 before the first edge. The predecode registers that replaced the
address registers changed that operating point. The column and map-check decks, which preset
their cells, now also start the ACTIVE latch cleared, and the startup deck alone runs a
power-up cycle. Rerun that way (runs fix_sf and fix_fs, the same samples), sf_cold samples 5
and 8 read with low margins of 692 and 632 mV, high margins of 879 and 929 mV and no wrong
bit at the trimmed code minus one, flipped in 0.18 and 0.19 ns and kept at least 1418 mV
on the half-selected cell, and fs_hot sample 5 gave 448 and 1018 mV, 365 ps of latch hold
and no wrong bit.

CI time
-------

The last landing's CI took 70 minutes on 8 cores (run ci3), 516 CPU-minutes of benches:
44 to 47 for each of the five macro runs and the ripple run, and 3.2 to 4.5 for each of the
68 column samples, about four fifths of which went into sweeping all sixteen codes (161 of
194 s of transient in ss_cold sample 1). The column bench now
stops its sweep where the production trim does, at the top of the first passing code's
guard band: a first deck reads codes 0 to 5, which holds the guard band of every first code
seen at 1.8 V and 27 C (1 to 3), and a second deck reads the rest only if needed. The
ripple run, whose trim phase is the tt macro run's, no longer repeats the map check. In
run ci4 the column samples took 1.2 to 2.2 CPU-minutes, none needed the second deck, the
benches took 374 CPU-minutes and CI 51 minutes. With the latch's slow STBFD inverter the
next run (ci5) took 388 CPU-minutes and 53 minutes.

Open: the map at the boundary code
----------------------------------

The map has now been judged four ways: the master node against the undecided band (one
code late), the master node against VDD/2 (one code early, before the clocked feedback and
again after it), the master inverter's output where STB falls (one code early), and the
master inverter's output where STBF rises (one code late for bit 0 at ss_cold and fs_hot,
three and five bits, exact at tt, runs m8_ss_cold, m8_fs_hot and m8_tt). In the last of
these, three checkerboard words whose code-15 waveforms were the same to the millivolt read
differently at code 2 at fs_hot, two right and one wrong, so the real read depends on
something the code-15 pass does not show. The row read before each word differs between the
trim pass and the check, and a change of row raises RWL about 50 ps later than a repeat of
the same row (run d8_ss), which is a third of a tap. The two sections below record what
the read before does, why the latch itself defeats a rule on one node, and a fifth attempt,
a sampling master, that was not kept. The check now reproduces the trim pass's read order;
the map_check row stays open.

A race inside the latch
-----------------------

Real reads on the fs process at 1.8 V and 27 C, in the read order of the trim pass (run
ctx_fs, a short deck outside signoff on the extracted core), showed why no rule on one node at one edge follows
the clocked-feedback master. A read decided 1 where M had reached 1.18 to 1.26 V when STBF
rose and 0 where it had reached 1.03 to 1.09 V, although the master inverter switches at
0.99 V there (a DC sweep of the slice's schematic, run diag_fs). After the input shut, M floated for the
100 ps until the slow STBB enabled the feedback's pull-down, and MB, driven by an M only
just past the inverter's switching point, fell at about 3 mV/ps; where MB was still above
about 1.2 V when STBB rose, the pull-down took M back to 0. The latch decides on a race
between MB and STBB.

A sampling master was tried in its place, in four versions on the schematic slices (runs
latch/*, decks outside signoff that read eight words at code 15 and again at codes 0, 1 or
2): the two sides of a cross-coupled pair follow SOUT and its complement through input
gates that STB shuts, and the pair turns on only afterwards, so the latch would keep
whichever of M and MB was higher. PMOS input gates let M start a read at 0 after a 0 and at
|Vtp| after a 1 (runs latch/c0 and c1). Full transmission gates shut their halves a gate
apart, and in between MB could not fall while M still rose (runs latch/t0, t1 and tss1).
NMOS gates alone left MB at 1.9 V after a 0 and at 1.03 V after a 1 (runs latch/n0 and n1);
with MB lifted to VDD between reads, every read at codes 0 and 1 decided as M minus MB at
the falling STB of the code-15 pass said, on the fs, ss and ff processes (runs latch/r0,
r1, rss1 and rff0). Drawn into the core (DRC clean, LVS match), that version failed
elsewhere. Its NMOS gates hold M below VDD minus a threshold, so the pair decides only once
MB, a complement inverter behind, has come down to that level: at ff_hot and 1.98 V a read
at the trimmed code minus one lost a fully switched SOUT because MB was still at 1.5 to
1.8 V when STB fell (run g5), and the guard row failed in two of eight ff_hot samples and
two of the first three fs samples at 1.62 V (runs n_colmc_ff and n_colmc_fs162). The whole
macro at sf_cold still found three bits at the boundary code on bit 0 (run n_mac_sf_cold),
and at tt, ss_cold and fs_hot the bench stopped ranking the slowest words because the
decision level never left the middle band (runs n_mac_*). A fifth version with the PMOS
halves on STROBE and the NMOS halves on STB kept M at that same level in between and read
450 to 650 mV short of the code-15 pass (runs latch/s0, s1 and sss1). The clocked-feedback
master stays, and the map check stays open.

Feedback turned on late
-----------------------

The race above came from the pull-up half of the master's feedback, which turned on with
STB, before the input had shut, while the pull-down waited for the slow STBB. The pull-up
now waits as well, for STBFD, a slow inverter from STBF, so both halves turn on 40 to 90 ps
after the input has shut (runs latch/L0 to Lss3, schematic slices) and M keeps its level
meanwhile. On the extracted core this removed the guard misses: no wrong bit at the
trimmed code minus one in eight ff_hot samples, eight ff samples at 1.62 V and eight fs
samples at 1.62 V (runs L_col_ff and L_col_fs162, which hold ff_hot sample 1 and fs
sample 2 that missed before), and none at any of the eight crossings of supply and
temperature, sf at 1.98 V and 85 C included (runs cross4 and L_cross_sf, nominal sample).
In run ci5 no sample of any corner read a wrong bit at the trimmed code minus one, and the
read energy at tt rose from 5.81 to 5.95 pJ against the 6 pJ limit.

With M held, the latch should keep 1 exactly where M was past the master inverter's
switching point, so a map from M at STBF's rise against that point, taken from a DC sweep
of a slice at the trim condition (0.78 to 0.99 V over the five processes), was tried (runs
L_mac_*). It agreed at tt, but bit 0 of the slowest words failed one code above where that
map first passed at ss_cold, ff_hot, sf_cold and fs_hot, and the map's first code fell to 0
at ff_hot and sf_cold, below the row's 1. In 40 to 90 ps MB does not settle to the
inverter's answer when M is near the switching point, most of all on the drawn slice's
loaded MB, so the latch wants M further past it. The map stays on MB where STBF rises.

Kept on MB (runs LM_mac_* during bring-up, and run ci5 alike), the map gave the same first
codes as before, 2, 3, 1, 1 and 3 at tt, ss_cold, ff_hot, sf_cold and fs_hot, and the check
found 6, 0, 0, 0 and 5 bits, all bit 0 of words that read right one code below the map's
first pass. The latch's answer lies between the two readings: M against the switching point
was exact at tt and a code early elsewhere, MB at STBF exact at ss_cold, ff_hot and sf_cold
and a code late at tt and fs_hot. The map check stays open; the late feedback stays for the
guard.

Reads that depend on the read before
------------------------------------

Two effects of the read before move a real read by 10 to 40 ps, a third of a tap. A change
of column switches the mux selects after precharge has ended; SEL0B and SEL1 fall one
inverter after SEL0 and SEL1B rise, and that late coupling pulls the sense node down, so on
the fs process the same word's sense node crossed VDD/2 at 1.37 ns after a read of the other
column and at 1.41 ns after a read of the same column (run ctx_fs, extracted core). The trim pass reads in
address order and so always changes column. After a code-15 read the replica's entry buffer
still held START at 0.3 to 0.4 V at the next edge and the replica bitline at 1.77 V (run
latch/rssx, ss process at 1.8 V, extracted core), and the taps of back-to-back code-15 reads came 10 to 30 ps
earlier than those of a code-15 read after an idle cycle. The map check now reads each
checked word right after the word that the trim pass read before it, with that word preset
to its pattern, so the read switches from the column and row that it switched from in the
trim pass. The select skew and the replica's recovery after a code-15 read are not mended;
the guard band covers them in use.

Read in that order (run ci4, extracted core), the real reads agreed with the map on bits 1 to 7 at every
corner and on bit 0 at ff_hot and sf_cold, but bit 0 of the slowest words read right one
code below the map's first pass at tt (4 bits), ss_cold (3) and fs_hot (6). Before the
change (run ci3) the count was 0, 3, 0, 2 and 5 bits at tt, ss_cold, ff_hot, sf_cold and
fs_hot. The map is now late in one direction only, and only on bit 0, whose slice is the
drawn one with its wiring extracted. The map reads MB where STBF rises, while the latch,
deciding in the race above, still takes a 1 whose MB falls before STBB rises.

The waveforms of that run also show that no later instant would do. Reading MB at STBF's
rise plus a fixed delay, from 0 to 120 ps, for the twelve checked reads of each corner
(an analysis of the run's own trim-phase waveforms, outside signoff): ss_cold and fs_hot
agree from 20 and 40 ps on, ff_hot and sf_cold only up to 60 ps, and tt disagrees in 4
bits up to 55 ps, in 1 at 60 ps and in 3 at 65 ps and later. No one instant agrees at all
five corners, and a delay fitted to them would be a calibration, not the latch's closing
edge.

Schematic slices without wire loads
-----------------------------------

Slices 1 to 7 are simulated from cells/colslice.sp, which holds devices only, while bit 0
is the drawn slice with its extracted wiring: 6.0 fF on SOUT, 4.0 fF on MB, 3.1 fF on STBF
and 8.5 fF on STB (run ci4's extracted core). In the decks of the sampling-master trials
(runs latch/L0 to Lss3, schematic slices, a variant whose feedback turns on late) bit 1
had M 0.36 to 0.81 V past the master inverter's switching point when STBF rose even at
code 0, while in the CI run's map check bit 0 was the only bit that failed at the first
passing code minus one. The first passing code of the macro is thus set by bit 0 alone,
and the other seven slices read as if they had no wires. Their wire loads belong in a
wrapper of the slice, as the core's are, and are not added yet.

Guard at the trimmed code minus one
-----------------------------------

A read at the trimmed code minus one failed in single samples (ff_hot sample 1, fs at 1.62 V
sample 2, runs ci3 and ci4) and on the nominal sample at sf, 1.98 V and 85 C (runs cross3).
That looked like the replica path speeding up against the bitline from the trim condition:
it is mostly gates after sixteen fast replica cells, so it follows the logic more than the
bitline. Eight replica cells storing 1 and eight storing 0 (drawn with
the upper half's write bitlines swapped, DRC clean and LVS match) slowed the replica
bitline so much that the first passing code fell by one everywhere, to 0 at ff_hot and
sf_cold (column bench on the extracted core, nominal samples, runs r8_col_* against
b_col_*), below the row's 1; it was not kept. Fewer replica cells need a faster fixed path
with them, which was not tried. The misses came from the latch rather than the replica:
with the master's feedback turned on late (above) no sample missed.

Slices with their wire loads
----------------------------

Slices 1 to 7 now carry the drawn slice's extracted loads in a wrapper (cells/slice.sp),
and the lines along the slices were first estimated at 133 um plus a 10 um drop into each
slice. With that and nothing else changed, the macro bench at tt (run loads_tt, extracted
core) read 7.15 pJ per read against the 6 pJ row (5.95 pJ in run ci5), 8.96 pJ for the
largest single read, an access of 2.32 ns (2.22 ns) and a first passing code of 3 (2),
and the map check found 21 bits against 6. The demo deck at tt went from 6.08 to 7.13 pJ
(runs demo0 and demo1). The drops were later taken out, because the slice at the column
pair's pitch runs the lines over its own gates, and the drawn slice's extraction already
holds that wiring, so STROBE, PRE_B and the selects carry the pitch's 27 fF.

Read energy with the wire loads
-------------------------------

A split-supply copy of the demo deck at tt, code 5 (run esplit, extracted core) gave per
read, with the loads and before any cut:

- control 2.32 pJ: ACTIVE latch and buffer 0.69, replica wordline 0.49, register clocks
  0.36, read and write enables 0.36, PRE_B 0.32, edge pulse 0.10
- slices 1 to 7 2.03 pJ: strobe inverters 0.77, bitline precharge 0.57, copy of MB 0.26,
  mux and sense 0.20, master 0.12, Q driver 0.08
- delay line 1.09 pJ, replica 0.60 pJ, bit-0 slice 0.26 pJ
- decoder 0.78 pJ: column selects 0.38, registers 0.20, read wordline drivers 0.19

The cuts, in order, each measured on the demo deck at tt:

- The enables wait for the registers, the replica row hangs on the real read enable
  instead of a copy of it, the ACTIVE buffer is halved and the write-data registers are
  clocked on writes only: 7.13 to 6.50 pJ (run c_v5_tt), control from 2.27 to 1.64 pJ.
- Lines along the slices at the pitch's 27 fF, and ACTIVE and START drawn apart (19.9 to
  3.4 fF of coupling): 6.26 pJ (run demo2).
- Read wordlines split by column half, so a read no longer discharges the bitlines of the
  other word in its row: bitline precharge in slices 1 to 7 fell from 0.55 to 0.40 pJ.
  With the two read enables at full size, ACTD and SAEBF carried two large NAND3s and the
  enables rose from 0.30 to 0.44 pJ, which ate the gain (6.31 pJ, run demo3); at half
  size the demo read 6.19 pJ (run demo4). A deck that reads eight checkerboard words and
  four address-in-data words from preset cells went from 6.30 to 6.02 pJ (runs epat base
  and split), and the split cost about 30 ps of access at ss_cold (demo at code 5, 3.44
  to 3.47 ns, runs c_v5_ss_cold and demo4ss).
- The delay-line stages take less gate on ACTIVE and START (smaller ACTIVE pull-ups and
  entry-stack NMOS, minimum START, ENTER and tap-input pull-ups): 6.26 to 6.17 pJ at tt
  (runs t_base_tt and t_t3_tt, before the split wordlines), access at ss_cold 44 ps
  shorter, stage_reset 0.38 to 0.44 ns at ss_cold. Both ACTIVE pull-ups at 0.42 um left
  the taps 0.58 ns after ACTIVE fell, past the 0.5 ns row (run t_t1_rst), and the entry
  stack's ACTIVE NMOS at 0.42 um cost 33 ps of access at ss_cold (run t_t2); both stopped
  at 0.63 um.
- The read row NAND3s at 0.84/0.42 um instead of 1.26/0.84 um, so each read enable that
  rises carries less gate: the demo read 6.00 pJ at tt (run demo5) and 3.40 ns at ss_cold,
  code 5 (run demo5ss).

The replica's copy of the read enable is a quarter of the size with a quarter of the load,
but RWL_R now rises about 60 ps before the selected read wordline at tt and at ss_cold
(runs demo5 and rwlchk). The real enable waits for A0N or A0Q, the A0 register's outputs,
of which A0N comes one inverter after A0Q, while the copy waits for nothing. The lead is
close to constant from tt to ss_cold, so the trim absorbs it as a shorter fixed path. An
unselected enable's NAND3 also dips as its output shares charge with the stack when ACTD
rises. Neither is mended.

Few replica cells
-----------------

Four replica cells storing 1 beside twelve dummies storing 0, with the old fixed path of
about 0.34 ns, moved the drift only from 1.51 to 1.32 taps at ss_cold and from -2.07 to
-2.92 taps at ff_hot (copies of the column bench deck with the old extraction's wire loads
on the schematic core, made during bring-up), because a hot real bitline
slows while the whole replica path, its four cells included, speeds up with the supply.
Two cells gave a first passing code of 0 on the ss process, and six a wrong bit at the
trimmed code minus one at ff_hot. With four cells, the master copy replaced by a detector
inverter on RSOUT, a tapered START driver and AOI22 entry stages, the fixed path came to
0.32 ns at tt with estimated wire loads (0.19 ns bare), and a long NMOS (L 0.5 um) in each
tap's chain input made a tap about 150 ps at tt. The column bench on the schematic then
gave drift of -0.48, +0.61, -1.24, +1.06 and -1.83 taps at tt, ss_cold, ff_hot, sf_cold
and fs_hot (runs trk_col_*), but the drift in time was unchanged, about -280 ps at ff_hot:
longer taps only count it as fewer taps. Two taps of guard then cost about 0.1 ns more
access at ss_cold, 3.35 ns at code 4 and about 3.54 ns at the ss trimmed code of 5 (run
d_vf6_ss), past the 3.5 ns row, and stage_reset came to 0.49 ns on the schematic against
0.5. None of it was kept. The four-cell replica was drawn (DRC clean, LVS match) and is
back to sixteen cells storing 1, with the write bitlines still split in two parts.

RBL_R beside VSS alone, and the read wordlines split by column half, moved the drift on the
extracted core (nominal samples) from -0.65, +1.55, -2.31, +1.25 and -1.87 taps (runs col1
and drift0_*) to -0.04, +2.04, -1.66, +1.84 and -1.69 taps (runs c4_*).

Enable wait and write-data clock
--------------------------------

- The startup deck stopped on an .ic syntax error for xdut.xdec.xlwn.y once WEN became a
  latch without that node, because in the kit's compatibility mode an .ic on a missing
  node is an error. The latch names its inner node Y, as the registers do.
- A larger register output inverter (2.52/5.04 um) slowed WEQ at ss_cold from 398 to 449
  ps, because the master inverter drives the slave node, and the runt on WREN came back
  (1.0 V at ss_cold). The master inverter was made larger instead, and WEQ now falls at
  336 ps.
- A wait of four inverters put RWL at 857 ps at ss_cold, 183 ps later than before. Two
  inverters are enough.
- With the write-data registers clocked on writes only, the data reaches the drivers 124 to
  189 ps after WSEL starts to rise at ss_cold, against 40 to 97 ps before it earlier; it is
  still ahead of WSEL's midpoint and no write failed.

Replica layout
--------------

- Moving RWL_R one lane left, with a VSS line between it and RBL_R, raised RWL_R from 15.3
  to 18.6 fF beside WBLB and the shield. RWL_R stays where it was, VSS takes RBL_R's old
  track and RBL_R runs right of the write wordline strap.
- START on the 2.24 um track of the stage row cut its coupling to ACTIVE only to 6.25 fF,
  because the metal 2 lay over ACTIVE's gate contacts. On the 3.20 um track it is 3.41 fF.

Guard at ff_hot after the delay-line cuts
-----------------------------------------

In run ci6 two of the first four ff_hot column samples (3 and 4) found their first passing
code at 0 and read a wrong bit at the trimmed code minus one, failing the guard row, which
the nominal sample and runs before the cuts had met. The entry NAND3's ACTIVE NMOS, at the
foot of its stack, had been cut from 0.84 to 0.63 um to take gate off ACTIVE, and it slowed
the entry stage, which is the replica's fixed path at every code, so the replica came later
against the bitline and code 0 passed on those samples. With that device back at 0.84 um
(and the other delay-line cuts kept) the same samples found first code 1 and read every bit
right, at 1.98 V and at 1.62 V (run p_ff). The ACTIVE gate that it saved was about 5 fF, or
0.02 pJ a read.

The CI run of b4f90a4 then read a wrong bit at the trimmed code minus one in ff_hot sample
6, and this landing's netlists do so in ff_hot sample 3 and fs_hot sample 6, and at 1.62 V
in ff samples 4 and 8 and fs sample 6 (runs col_pf_ff and col_pf_fs), with drift from -1.1
to -2.3 taps. Which samples fail moves with every change of the fixed path or the latch,
because the first passing code rounds each sample's lead to a whole code. A DC run
of the read stack and the keeper at 0.6 VDD on the bitline (runs kdc) shows why the hot
bitline falls behind: from ff at 1.8 V and 27 C to 1.98 V and 85 C a cell's current rises
from 55.1 to 57.9 uA, 5%, and the keeper's from 5.5 to 7.2 uA, 31%, while the swing to
the trip point minus 200 mV rises about 9%; the long read devices lose to heat what the
supply gives them, and the gates do not. The guard rows stay open with the drift.

Access at ss_cold past 3.5 ns after the entry NMOS came back
-----------------------------------------------------------

The CI run of b4f90a4 (5016 s, exit 1) read 3.5355 ns at ss_cold against the 3.5 ns row.
The entry stage's ACTIVE NMOS, back at 0.84 um, made the replica's fixed path a little
faster, the first passing code on the ss process went from 3 to 4, and the trimmed code
from 5 to 6. The demo deck at ss_cold and code 6 gave 3.53 ns (run d6_ss). A copy of it
with the control and slice nodes saved (run x_ss) showed two avoidable delays:

- The read wordline rose 0.86 ns after CLK. The even half's read enable waited for A0N,
  which the A0 register made one inverter after A0Q, 0.41 to 0.44 ns after CLK, and ACTD
  had already risen at 0.33 ns, so in the two reads that moved to an odd word the even
  half's enable gate also fell through VDD/2 (0.41 ns after CLK).
- A rising slave node S passed through the slave's NMOS alone until STB fell, and then
  through a 0.84 um PMOS, so a Q that fell came 0.11 ns after one that rose.

A0 and its complement are now registered by two flops with strong outputs, as the row
predecode is, and both settle with ACTD; the read wordline rises 0.796 ns after CLK, within
9 ps of RWL_R (run d6p_ss). The slave's PMOS is 1.68 um. The demo at ss_cold and code 6
went to 3.477 ns (run d6p_ss; 3.515 ns with the PMOS at 0.84 um, run d6a_ss), and at tt
it read 6.059 pJ against 6.017 pJ on b4f90a4 (runs d5p_tt and d5o_tt). The macro bench then read 3.49996 ns at ss_cold, still at code 6
(printed 3.5000, run m5_ss_cold), and 5.960 pJ at tt (run m5_tt): the row is met with no
margin left.

Two other attempts were not kept:

- Taking A0N from the A0 register's slave node itself, with no second flop, gave the same
  wordline time for 5.999 pJ (run d5y_tt). But in the column bench, where A0 never
  changes, it moved the sense trip point by 20 mV and the lead at ff_hot by half a tap
  (sample 4: 2.95 taps, against 3.48 with the old register on the same netlist otherwise,
  runs y_ff and od_ff4). That points at the switching enable gates kicking the weakly held
  slave node, and with it the column selects.
- The slave's PMOS at 2.52 um, the row's widest, with the read enables' NAND3 NMOS at 1.68
  um, brought the read wordline 24 ps earlier but loaded ACTD, so RWL_R came 20 ps later,
  and the demo at ss_cold and code 6 read 3.491 ns and at tt 6.105 pJ (runs d6q_ss and
  d5q_tt).

Trip ramp stopped on a microvolt
--------------------------------

In the same CI run, ss_cold sample 13 of the column bench stopped with "vin decreases": the
forced sense node stepped back by 1 uV at 22.5 ns, where another source's breakpoint cut
the time step, and the trip point was read with the sense node as the axis. It is now found
in time, where the inverter's output crosses its input, and read from the sense node there
(a test case holds such a step). Sample 13 then finished, with its flip in 0.34 ns (run
s13n_ss, that sample's seed on this landing's netlist outside signoff, and run ci8). The
ramp also holds CLK low now, so no register clocks during it, which took its transient
time from 23 to 12 s (run ovh).

CI time after the access fix
----------------------------

Run ci8 took 70 minutes on 8 cores, with six whole-macro runs of 50 to 58 CPU-minutes and 68
column runs of 179 in all. We tried three things on the simulator before touching the
benches, each on a 12-cycle copy of the tt trim deck with ngspice's own counters (runs step
and e_*). Every deck in this note simulates the extracted core with the rest of the macro as
schematic.

- A 1 ns transient step in place of 100 ps took 15% off the transient time, but moved the
  delay line's taps, SAE, STROBE and Q by a median of 25 ps and up to 88 ps. The 100 ps step
  is part of the accuracy, so it stays.
- Gear integration took 27% more time, the sparse solver in place of KLU twice as much,
  bypass off 47% more. A larger Newton limit per time point changed nothing, because every
  rejected point was a truncation-error rejection. Transparent huge pages for ngspice's heap
  gave 2% under a full load.
- The transient is two thirds device loading, for about 3,900 kit transistors. Each kit
  device copies every size bin that the cut model file keeps (6 for the NMOS, 11 for the
  PMOS), because the kit defines its models inside the device subcircuit. A copy of the
  startup deck with the cut file in place of the kit's whole file needed 0.7 GB in place of
  3.3 GB and ran its transient 13% faster with the same figures (runs st). We took the kept
  bins for the end of that road, which was wrong (see the next note).

The cuts kept are in the benches:

- The column bench's trip ramps force the sense node from 0.3 to 0.7 of VDD in 16 ns, the
  old ramp's slope, in place of 0 to VDD in 40 ns. Every trip point seen lies between 0.43
  and 0.54 of VDD, and a point outside the ramp fails the measure.
- TRIM changes with the CLK edge of the idle cycle that follows it, as the trim sequencer's
  register changes it, so a code change costs one idle cycle, not two.
- Every preset deck starts from its operating point with one idle edge at 5 ns, in place of
  two at 15 and 20 ns. The pattern deck, which ramps the supply, is unchanged.

On tt samples 1 and 2 and their 1.62 V crossings, run side by side on the old and new
benches, a column run went from 2.13 to 1.73 CPU-minutes (runs cmp_old and cmp_new). Over all
68 column runs, against run ci8, no code changed and the trip points moved by at most
0.3 mV. The figures timed at an edge moved more: up to 32 mV of low margin and 41 ps of
latch hold (both tt sample 7), 42 ps of WWL fall, 12 ps of write flip and 0.29 taps of
drift. The reads are the same and only the deck's start moved, so we take this as the
share of those figures that comes from the simulator's time grid. ff_hot sample 8 now also misses the guard read
(run v_col, 125 CPU-minutes in all). The trim maps and codes of the five macro runs are unchanged and so are their map
checks, and their pattern decks are the same files as before (run v_macro, stopped once the
pattern decks were written). The core's sign-off now runs beside the macro's in CI.

Run ci11, the CI run of these benches, took 65 minutes (3904 s). The column runs took 153
CPU-minutes against 179 in run ci8. The six whole-macro runs took 48 to 57 CPU-minutes at
10.1 to 11.2 s a cycle, against 50 to 58 and 9.7 to 10.8 in run ci8: their preset decks got
shorter, but the machine ran slower. Those runs set the time, because each must finish its
trim pass before its pattern deck can start. The budget stays open (signoff/pending).

Model cards out of the device subcircuits
-----------------------------------------

ngspice copies every model card of a subcircuit into each instance of it, so a whole-macro
deck on the cut file still held about 20,000 cards for 3,900 transistors. The only card
parameter that depends on the instance is the sheet resistance, rsh = {swx_nrds}, and BSIM4
uses it only as rsh times the drain and source squares. We moved the cards of nfet_01v8,
pfet_01v8 and pfet_01v8_hvt to the top level with rsh = 1 and the squares multiplied by
swx_nrds, so every device keeps its drain and source resistance. ngspice's own dump then
matched the kit's in every other model and instance parameter for every project size at
tt, ss and ff. A size on the edge between two bins fits both, and ngspice takes the first
card it meets, which inside a subcircuit depends on how the size reached the device: the
control's long-channel inverters, sized through parameters, took the short bin and the
bitcells' read ports the long one. With the cards moved, both take the long one. The two
bins meet there to about 1e-7 in drain current, gm and threshold. Mismatch draws change,
as the kit notes say of any such file, so each sample becomes a new draw.

On a 12-cycle copy of the tt trim deck (runs s16/e_b and s16/e_h, side by side, extracted
core) the moved cards took ngspice from 705 to 110 MB, subcircuit expansion from 10.8 to
1.5 s and the transient from 93 to 82 s. Edges agreed within 0.3 ps once the registers
had clocked, and by up to 36 ps in the first reads, because the operating point left several
input registers in other states. Whole runs, four at once, extracted core:

- macro at tt (run h_tt): 36.3 CPU-minutes at 7.2 s a cycle, against 51.4 and 10.0 in run
  ci12; access 2.3151 ns and read energy 5.9601 pJ, against 2.3151 and 5.9600.
- macro at ss_cold (run h_ss_cold): 37.0 CPU-minutes; the same codes, but access 3.5030 ns
  against the 3.5 ns row, where run ci12 read 3.49996 ns. Read by read, the 96 accesses
  moved by -23 to +29 ps with a median of 0, and the slowest read changed from word 17 of
  the complement to another. Bit 0, the drawn slice, is the last to cross in the slowest
  reads, about 12 ps after slices 1 to 7.
- column at ff_hot, 8 samples (run h_col_ff): 1.2 to 1.6 CPU-minutes a run, against 1.9 to
  2.7 over the column runs of run ci11. The guard read now misses at sample 1 alone, and the low margin fell to 364 mV,
  with the new draws.

The ss_cold access had 0.04 ps of margin, and the simulator's rounding alone moves each
read by tens of picoseconds, so the faster file makes the row fail. It is not kept. The
access needs real margin at ss_cold before the file can land, and the CI time waits on
that. Three demo-deck attempts at ss_cold and code 6 (runs s16/demo v1 to v11, extracted
core) show where the
margin is not:

- Larger inverters in the enable wait brought RWL_R 20 to 80 ps earlier, but not the read
  wordline, which waits for the A0 register at the foot of the read enable's NAND3 (A0Q and
  A0N settle 0.29 to 0.36 ns after CLK, the row predecode 0.39 to 0.42 ns). The replica
  would then fire early against the real bitline.
- The read enables' and the replica enable's NAND3 NMOS at twice the width brought the read
  wordline 28 ps earlier and cost 0.075 pJ a read at tt (demo 6.059 to 6.134 pJ), past the
  0.04 pJ left under the energy row.
- The eight predecode registers' slave gates at 0.42 um in place of 0.84 um lightened LE
  and LEB, which brought A0Q and A0N about 10 ps earlier and saved 0.013 pJ at tt (run
  s16/demo v11). But the predecode then settled 0.45 to 0.51 ns after CLK, within 30 ps of
  the read enable, and the wordline did not move.

Run ci13, on 6ff8068 with the flow bench added and the model file unchanged, took 3355 s
(56 minutes), with the macro runs at 8.7 to 9.3 s a cycle against 10.1 to 11.2 in run ci11.
The CI of the landing 2950bb2 had taken 3573 s. The plan's 60 minutes on 8 cores held in
both, and the machine's speed decides by how much.

