# Leotap

Leotap is a SKY130 SRAM hard macro for a processor's vector register file and scratchpad.
It holds 32 words of 8 bits in a 16 by 16 array of 8T cells with 2:1 column interleave,
and it runs one read or write every 5 ns (200 MHz) from 1.62 to 1.98 V and -20 to 85 C.
Every circuit is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8. Each row has two
read wordlines, one for its even and one for its odd columns, so a read discharges only the
bitlines of the word that A0 selects.

A read is timed by a replica bitline, not by a clock phase. Sixteen replica cells on a
replica wordline that copies a read wordline's path discharge a replica bitline through a
copy of the column mux gate into a copy of the sense inverter and the output latch's input.
That edge enters a 16-stage delay line at the stage that the 4-bit TRIM code picks and
leaves from the last stage, which raises SAE and, on a read, STROBE. Production trim sets
the code at 1.8 V and 27 C. The replica path, the delay line and the bit-0 column slice form
the core, which is drawn in Magic and simulated from its extracted netlist.

```
 CLK CE WE A[4:0]                                        TRIM[3:0]
     |                                                        |
 +---v------------+  RWLE,O[15:0] +----------------+   +------v-----------------+
 | decoder        |-------------->| array 16 x 16  |   | core (drawn)           |
 | input regs,    |   WWL[15:0]   | 8T cells       |   | replica column, copies |
 | predecode,     |-------------->|                |   | of mux, sense, latch;  |
 | NAND3-INV drv  |               +--+---------^---+   | 16 entry-point stages; |
 +---^------------+     RBL[15:0]    |         |       | bit-0 slice            |
     | RDENE,O, WREN                 |         |       +--+-------------+-------+
 +---+------------+          +-------v----+ +--+-----+    | STROBE      | SAE
 | ctrl           |  RDQ     | colslice x7| | wdrv x8|    |             |
 | ACTIVE latch,  |--------->| precharge, | | D regs,|<---+             |
 | enables, RWL_R |          | mux, sense,| | NAND2  |                  |
 +---^------------+          | out latch  | | drivers|                  |
     +-----------------------+-----+------+ +--^-----+------------------+
                                   v           |
                                 Q[7:0]      D[7:0]
```

## Results

The circuits are those of bbaf7d6; the trim sequencer with its flow bench, the setup and
hold bench and the ripple runs at the other corners came after it. All figures are from the
extracted core, with the rest of the macro as schematic. Every figure is taken with each Q
loaded by 10 fF of wire and one sky130_fd_sc_hd__inv_2 input.

Run ci13, `bash .ci/run` on a clean clone of 6ff8068 with an empty HOME, took 3355 s and
exited 0: `SIGNOFF PASS core` and `SIGNOFF OPEN leotap`, with only the rows of
signoff/pending open (model_access, bist_bench, bist_reset, guard, guard_crossed and
map_check). The commits after 6ff8068 change only the docs and
signoff/pending. Its macro, ripple and column runs printed the same figures as runs ci11
and v_col, because their decks and netlists are unchanged.

Macro bench, one run per corner (runs ci11 and ci13):

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Pattern errors, reads and writes (bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| Read access, CLK to Q (ns) | 3.5 at ss_cold (2.5 stretch) | 2.32 | 3.49996 | 1.75 | 2.74 | 2.19 |
| First passing code at 1.8 V, 27 C, macro map | 1 to 13 | 3 | 4 | 2\* | 2\* | 4 |
| Read energy per access (pJ) | 6 at tt; 5.4 budget, open | 5.960 | 4.74 | 7.80 | 4.58 | 7.86 |
| Largest single read's energy (pJ) | aim 6 | 7.62 | 5.86 | 10.03 | 5.86 | 10.07 |
| WREN in a read cycle (V) | 0.15 | 0.0009 | 0.0008 | 0.0023 | 0.0008 | 0.0011 |
| Map check, bits disagreeing with real reads | 0; open | 0 | 28 | 48 | 42 | 32 |
| Code-15 cycle end after CLK, 1.8 V (ns) | 5 at tt | 4.03 | 4.82 | 3.51 | 4.09 | 4.01 |
| STROBE ahead of precharge, code 15 (ps) | 0 at tt | 327 | 404 | 274 | 319 | 334 |

\* The map's code. On the ff and sf processes real reads fail at it, so they first pass at a
higher code (the trim map below).

The access at ss_cold meets its row by 0.04 ps: the ss process trims to code 6, and the
slowest of the 96 reads, word 17 of the complement, reads 3.49996 ns (printed 3.5000). The
read energy at tt meets its row by 0.04 pJ. Neither has margin, so the plan's 3.15 ns gate
for the access and its 5.4 pJ budget for the energy stand open (signoff/pending, access_gate
and energy_budget). The access is within the
simulator's own scatter: with a model file that moves the kit's cards out of the device
subcircuits, the same pattern deck read 3.5030 ns, each read moving by -23 to +29 ps (run
h_ss_cold, extracted core; doc/failures.rst, Model cards out of the device subcircuits).

Column bench, 8 mismatch samples at each corner and 20 at ss_cold (runs v_col, ci11 and ci13):

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Discharging bitline below trip at the latch edge (mV) | at least 200 | 588 | 697 | 399 | 638 | 394 |
| Held bitline above trip at the latch edge (mV) | at least 200 | 977 | 808 | 1116 | 901 | 1039 |
| Write flip after WWL (ns) | 1.2 at ss_cold | 0.21 | 0.34 | 0.16 | 0.25 | 0.22 |
| Half-selected cell separation (mV) | at least 500 | 1528 | 1410 | 1642 | 1380 | 1676 |
| Latch hold against precharge (ps) | 100 at ff_hot, fs_hot | 368 | 586 | 198 | 524 | 297 |
| Samples with a wrong bit at the trimmed code minus one | 0; open | none | none | samples 3 and 8 | none | sample 6 |
| Replica drift against the bitline (taps) | 2, aim 1; open | -0.23 to +0.02 | +1.81 to +2.60 | -2.26 to -1.56 | +1.42 to +1.93 | -2.31 to -1.63 |

At 1.62 V and 85 C, the rows guard_crossed, sense_low_crossed and sense_high_crossed, ff
samples 4 and 8 and fs sample 6 read a wrong bit at the trimmed code minus one, with drift
from -1.86 to -1.14 taps; the low margins were at least 410 mV and the high margins at
least 772 mV (runs v_col and ci11).

With 100 mV peak-to-peak of 10 MHz ripple around 1.75 V, the patterns read and wrote
without an error at every corner. The row binds at tt (run ci13); `make -j4 ripple-corners`
ran the other corners at their own process and temperature (runs rc_ss_cold, rc_ff_hot,
rc_sf_cold and rc_fs_hot, extracted core):

| Ripple run | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Errors (bits) | 0 | 0 | 0 | 0 | 0 |
| Code (the map's first passing code plus two) | 5 | 6 | 4\* | 4\* | 6 |
| Read access (ns) | 2.54 | 3.11 | 2.15 | 2.43 | 2.73 |
| Read energy, mean and largest (pJ) | 5.65, 7.30 | 5.63, 7.29 | 5.89, 7.65 | 5.44, 7.03 | 5.98, 7.73 |
| WREN in a read cycle (V) | 0.0009 | 0.0019 | 0.0021 | 0.0032 | 0.0011 |

\* The map's first passing code plus two. On ff and sf real reads first pass above the map's
code, so this code keeps at most one code of guard.

The code-15 pass returned every bit at every process. The startup deck cleared ACTIVE 2.50
ns after power-up at ss_cold and 1.29 ns at ff_hot and read the preset word on the first
edge (runs st5_ss and st5_ff).

Read energy at tt went from 7.15 pJ with the slices' wire loads and nothing else changed
(run loads_tt) to 5.90 pJ (run m2_tt) with the cuts in doc/failures.rst. The entry NMOS
restored after run ci6 added about 0.02 pJ, and the second A0 flop and the wider slave
PMOS about 0.04 pJ (the demo at tt read 6.017 pJ on b4f90a4 and 6.059 pJ here, runs d5o_tt
and d5p_tt), which brings the macro to 5.960 pJ.

The slowest read of the demo deck at ss_cold, code 6, the ss trimmed code (run d6p_ss),
passes the read path's stages at these times after CLK:

| ACTIVE | RDEN | RWL_R | RWL | RBL_R | replica sense | START | tap 15 | SAE | STROBE | slave | Q |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.44 | 0.56 | 0.79 | 0.80 | 0.94 | 1.23 | 1.79 | 2.92 | 3.11 | 3.20 | 3.30 | 3.48 |

That is 0.80 ns from CLK to RWL, 2.31 ns from RWL to SAE and 0.37 ns from SAE to Q, against
the plan's 0.6, 1.5 and 0.4 ns; on b4f90a4 the same deck gave 0.86, 2.25 and 0.42 ns (run
d6_ss). The 2.5 ns stretch is not met: at ss_cold the replica's drift of about +2.3 taps
and the two guard codes are about 0.7 ns of the read.

The trim map is built from each output latch's master inverter output where STBF rises.
The real reads of the slowest words agree with it at tt. On the ss and fs processes they
already read right one code below the map's first pass (28 and 32 bits), so the map is a
code late there, which costs a tap of access but no data. On the ff and sf processes the map
is a code early. On sf bits 1 to 7 of those words read wrong at the map's first pass (42
bits; bit 0, the drawn slice, read right). On ff real reads at the map's first pass fail
with a 20 ps maximum step (bits 1 to 7 of words 1 and 5, 0xFF) and read right there with
the 100 ps maximum step that the macro bench's decks take, a 100 ps print step and no
maximum step (runs s17/f23_s20 and s17/f23_s100, nominal sample, 1.8 V and 27 C, extracted
core); in those decks the map check counts 48 bits read right one code below. So on ff and
sf the map's trimmed code keeps at most one code of guard, not two, and the production
trim, which reads the arrays for real, trims a die there above the map's code plus two.
The patterns at ff_hot and sf_cold read right at the map's trimmed code in the macro
bench's decks (runs m5_*, ci11 and ci13). The map check has no further attempt before the
specification is built (signoff/pending).

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | a rising edge with CE high starts one self-timed cycle |
| CE | in | chip enable, sampled at the CLK edge |
| WE | in | 1 writes, 0 reads, registered at the CLK edge |
| A[4:0] | in | word address, registered at the CLK edge; A[0] picks the column of each pair |
| D[7:0] | in | write data, registered at the CLK edge |
| Q[7:0] | out | read data, held from one read to the next and through writes |
| TRIM[3:0] | in | tap code; it changes only while the macro is idle, at least one cycle before the next CLK edge with CE high |
| VDD, VSS | supply | one supply, 1.62 to 1.98 V |

A[0], WE and D pass through master-slave registers, and A[4:1] is predecoded ahead of its
registers, so the array sees them change only at the rising CLK edge, however late a
cycle's wordlines fall. CE is latched while CLK is low, because it only gates the set pulse.
The addressed read wordline rises in every cycle, writes included, which the 8T cell's
separate read port allows, so the read enable never waits for the WE register. Only STROBE,
and with it Q, is kept to reads. The benches change the inputs at the falling edge. Q is
unknown after power-up until the first read.

The setup and hold bench (`make -j2 setup-hold`) moves one input's change toward the CLK
edge and past it, on bit 0 of the macro (the column bench's circuit) at the code that bit
0's own trim gives (4 at ss_cold, 3 at ff_hot), and bisects to 10 ps at the pins. A deck passes only when every read returns the right
word and every cell of the column pair holds what an ideal macro leaves. For TRIM, the read
must also fire within 20 ps of the same read with TRIM settled, so the TRIM figures follow
that tolerance. A negative setup means the input may change after the edge. Figures are in
ns, nominal sample, schematic with the extracted core (runs sh_ss_cold and sh_ff_hot):

| Input | Setup, ss_cold | Hold, ss_cold | Setup, ff_hot | Hold, ff_hot |
|---|---|---|---|---|
| A[4:0] | 0.235 | 0.110 | 0.086 | 0.064 |
| D | -0.111 | 0.251 | -0.078 | 0.125 |
| WE | 0.056 | 0.107 | 0.012 | 0.059 |
| CE | 0.110 | 0.114 | 0.038 | 0.066 |
| TRIM | -1.119 | 1.887 | -0.384 | 1.483 |

TRIM only picks the tap that ends the replica's delay, so it matters from about 1.1 ns to
1.9 ns after the edge at ss_cold. The pin rule above, a change only while the macro is idle
and a cycle ahead of the next enabled edge, is what the trim sequencer and the benches keep.


## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Magic, Python 3 with NumPy
and pytest, GNU make, Icarus Verilog for the sequencer's test, OpenROAD-flow-scripts under
`$FLOW_HOME` with Yosys, OpenROAD, OpenSTA and KLayout for the flow bench, and `signoff`,
the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

```
make setup demo     # builds the core's layout, writes four words and reads them at tt
make setup test     # netlist rules and the pytest suite
make signoff        # the core's own sign-off, then the macro's
```

`make demo` prints what it read, the access time and its breakdown, and the read energy.
It reads at code 5, or at the code that the environment variable DEMO_CODE gives.
`make test` is the command that CI runs before `signoff run`. `make layout` builds the
core into build/layout/core.gds, and `make layout-plot` redraws doc/core_layout.png from it.

## Benches

| Bench | Circuit | Prints |
|---|---|---|
| macro | whole macro, one run per corner | first_code, map_check_errors, errors, access_ns, read_energy_pj, read_energy_max_pj, wren_runt_v, trim_errors, trim_cycle_ns, strobe_lead_ps |
| ripple | whole macro at tt, 100 mV peak-to-peak, 10 MHz ripple around 1.75 V | the same but map_check_errors: its trim is the tt macro run's, whose map that run checks |
| column | ctrl, decoder, core, both bit-0 columns and one write driver, one run per mismatch sample | first_code, low_margin_mv, high_margin_mv, guard_errors, flip_ns, wwl_fall_ns, halfsel_mv, hold_ps, trip_v, lead_taps, trim_lead_taps, drift_taps |
| startup | plain deck, whole macro powered up with ACTIVE and WE high | active_clear_ns, startup_errors |
| demo | whole macro, four writes and four reads, code 5 or DEMO_CODE | errors, access_ns, read_energy_pj, read_energy_max_pj, wren_runt_v, rwl_to_sae_ns, sae_to_q_ns, and CLK to each stage of the slowest read (clk_to_*_ns) |
| core_reset | plain deck, the drawn core alone (signoff/core.toml) | reset_ns |
| setup_hold | the column bench's circuit at the trimmed code, one input moved at a time (make setup-hold) | setup and hold of A, D, WE, CE and TRIM (setup_a_ns, hold_a_ns and so on) |
| flow | the trim sequencer through OpenROAD-flow-scripts on sky130hd, run once | violations, slow_slack_ns, fast_slack_ns, and setup and hold apart at each corner |

Every command bench also prints cpu_min, the CPU time of its simulations, and
sec_per_cycle, the transient analysis time per simulated 5 ns cycle. Each deck includes a
model file cut at run time to the size bins that its devices select, and tests/test_models.py
shows every parameter of the cut file identical to the kit's at tt, ss and ff.

The macro bench works in two phases. The trim phase runs at 1.8 V and 27 C on the corner's
process. It reads the checkerboard with code 15 from cells preset to it, and then the
complement, one deck for each, because the pass only reads and the presets save 64 write
cycles. A preset deck starts from its operating point, with its first CLK edge, an idle
one, at 5 ns. The delay line runs to its last stage in every read, so tap k rises where code k
would fire. The pass and fail map of all sixteen codes is built from each output latch's
master inverter output MB, sampled where the latch would close if that tap had fired (STBF
rising, which shuts the master's PMOS input) and judged against VDD/2. `python -m leotap.trim MAP.csv` turns the
map into the trimmed code, the first code at which both patterns pass plus two. A short
second deck then reads the three slowest words of each pattern for real at the first
passing code and one code below, from cells preset to the patterns, and prints how many
bits disagree with the map. Each of those words is read right after the word that the trim
pass read before it, word 0 after an idle cycle, so that the read switches from the same
column and row as in the trim pass. The pattern phase writes and reads the checkerboard, its
complement and address-in-data at the corner's supply and temperature with the trimmed
code. Errors are counted at the next CLK edge after every read and every write (Q must
hold the last word read through writes), access is CLK to the slowest Q crossing, and a
read whose data changed but whose Q never crosses fails the bench. The bench also prints
the largest single read's energy and wren_runt_v, the highest WREN in any read cycle.

The checkerboard is physical: cell (row, column) holds (row + column) mod 2, so the words
are 0x00 and 0xFF. Address-in-data puts the address in bits 4 to 0 and its low three bits
inverted in bits 7 to 5.

The column bench treats each mismatch sample as a die. At 1.8 V and 27 C it sweeps the code
upward from 0 with real reads of a stored 1 and a stored 0, one idle cycle after every TRIM
change (TRIM changes with that cycle's CLK edge, as the trim sequencer's register changes it), stops as production does at the top of the first passing code's guard band (codes
0 to 5 in a first deck, the rest in a second only if that band lies higher), and trims on
what Q returned. At the corner it writes rows 13 and 14 beside a
half-selected 0 and 1 and row 15 back to 0 (a write counts only if the storage nodes cross
once and stay apart to the end of the cycle), then reads a discharging cell and the held
row 15, whose fifteen neighbours store 1, and reads both again at the trimmed code minus
one. Margins are taken where STBF, which shuts the latch master's PMOS input, rises through
VDD/2, on the bitline and on the sense node, against the sample's own sense-inverter trip
point from a slow ramp, and the worse node is printed. The ramp forces the sense node from
0.3 to 0.7 of VDD in 16 ns (every trip point seen lies between 0.43 and 0.54 of VDD) and
reruns the deck's stimulus with CE and CLK held low, so no cycle disturbs it and no
register clocks.

drift_taps comes from the reads that the bench already makes. For the discharging read at
the trimmed code, lead_taps is the time from the sense node's fall through the trip point
minus 200 mV to the latch's closing edge, in steps of that read's own delay line (its entry
tap to its last tap over the code's stages). trim_lead_taps is the same lead for the same
cell at 1.8 V and 27 C, from the first trim deck, which runs its own trip ramp. drift_taps
is the first minus the second. A positive drift is time that the access pays for nothing,
and a negative one eats the guard, which guard_errors shows directly. At tt both leads are
taken at the same supply and temperature, and they differ by a few hundredths of a tap to
half a tap with the history of the read (the corner deck's read follows three writes, the
trim deck's an idle cycle).

The startup deck holds the core's replica bitline precharged and ACTIVE and the registered
WE high at power-up, so a whole self-timed write cycle must run to clear ACTIVE, and then
reads a preset word on the first CLK edge. The code is held at 5, the trimmed code on the
ss process in the macro bench.

### Crossings

The column bench, the shortest bench that holds every block, was run once on its nominal
sample at the eight crossings of the table below, on the extracted core and the circuits
of bbaf7d6, by `signoff sim signoff/leotap.toml column --corner CORNER --samples 0 --at
...` (runs xc_*). Every block worked and every row was met at each of the eight, the guard
read included, and drift_taps stayed within two taps; the largest was -1.75 taps at sf,
1.98 V and 85 C, which had passed two taps (-2.17) before the A0 register and slave
changes. With the corners sf_cold and fs_hot of the results table they are the plan's
crossings: fast and hot at 1.62 V, slow and cold at 1.98 V, and sf and fs at both supply
ends and both temperature ends. The other crossings of the specification's ranges were not
run: ss at 85 C and ff at -20 C, each at 1.62 and 1.98 V, and tt at 1.62 and 1.98 V with
-20 and 85 C.

| Crossing | first code | low margin (mV) | high margin (mV) | guard errors | flip (ns) | half-select (mV) | hold (ps) | drift (taps) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -20 C | 2 | 765 | 1106 | 0 | 0.20 | 1765 | 425 | +1.03 |
| ff, 1.62 V, 85 C | 1 | 453 | 858 | 0 | 0.21 | 1399 | 384 | -1.27 |
| sf, 1.98 V, -20 C | 1 | 698 | 1191 | 0 | 0.16 | 1734 | 315 | +1.53 |
| sf, 1.62 V, 85 C | 1 | 477 | 914 | 0 | 0.22 | 1396 | 460 | -1.21 |
| sf, 1.98 V, 85 C | 1 | 447 | 1180 | 0 | 0.16 | 1695 | 317 | -1.75 |
| fs, 1.62 V, 85 C | 2 | 457 | 785 | 0 | 0.29 | 1438 | 438 | -1.55 |
| fs, 1.98 V, -20 C | 2 | 743 | 1061 | 0 | 0.19 | 1764 | 315 | +0.75 |
| fs, 1.62 V, -20 C | 2 | 727 | 790 | 0 | 0.27 | 1462 | 461 | +1.15 |

The crossings of resistance and capacitance (ff with high, ss with low) were not run. No
netlist of the macro holds a kit resistor or capacitor, and Magic's extracted capacitance
does not follow the kit's rescap corner, so those runs would repeat ff_hot and ss_cold. The
project rows guard_crossed, sense_low_crossed and sense_high_crossed hold ff and fs at 1.62 V
and 85 C, the two crossings with the smallest margins in the first round of these runs,
with 8 mismatch samples each. There the nominal sample reads right at the trimmed code
minus one, but single samples do not: ff samples 4 and 8 and fs sample 6 (runs col_pf_ff
and col_pf_fs), so guard_crossed is open with the guard row (signoff/pending).


## The drawn core

The core (replica column, delay line and the bit-0 column slice) is drawn by layout/core.tcl
from Magic's device generators: one drawn bitcell placed sixteen times in the array's
orientation for the replica column, the replica's mux, sense and latch copies drawn as the
slice's own cells in the same orientation, and sixteen identical delay-line stages abutted
in a row. RBL_R runs beside a VSS line, away from RWL_R, and START has a track of its own
in the stage row, away from ACTIVE. The replica column's write bitlines are split in two
parts, each tied so that its cells store 1. `signoff run signoff/core.toml` checks it with
the kit's KLayout DRC deck and
Magic's full rules, matches it against cells/core.sp in Netgen, extracts its capacitance
and simulates it alone. The macro's benches then simulate the extracted core while the
rest of the macro stays schematic.

![Drawn core](doc/core_layout.png)

| Figure (signoff/core.toml, run core_p, the final layout) | tt, ss_cold, ff_hot |
|---|---|
| DRC (KLayout deck and Magic's full rules) | clean |
| LVS against cells/core.sp | match |
| Area | 15,137 um² |
| Extracted wiring capacitance | 735 fF |
| RBL_R's coupling to RWL_R | 1.03 fF (4.14 fF before the VSS line) |
| ACTIVE's coupling to START | 3.4 fF (19.9 fF before START moved) |
| Every tap low after ACTIVE falls, code 15 (budget 0.5 ns) | 0.225 to 0.446 ns, worst at ss_cold |

The planted fault tests/faults/keeper_length.patch draws the long keeper devices at 0.2 um
instead of 2 um, and LVS catches it.

The floorplan is L-shaped and mostly empty: the delay line is 190 um long and the replica
column 51 um tall, and the drawn bitcell is 3.215 by 8.30 um, because every generator
device has its own diffusion and contacts. The array's estimated wire loads use the same
pitch. The macro as a whole is not drawn, so its area is an estimate that we have not made
yet.


## Trim sequencer

rtl/leotap_trim.sv runs the production trim on chip from the macro's own CLK. After START
it writes the checkerboard at TRIM 15, reads all 32 words at every code from 0 to 15, then
writes the complement and reads it from code 0 upward until the first code at which both
patterns read cleanly, plus two, has been read. TRIM changes only at the edge of an idle
cycle, and a whole idle cycle follows every change. The result follows leotap/trim.py: the
first passing code plus two, with FAIL when no code passes, when the sum passes 15, or when
a code of the guard band fails.

| Port | Direction | Function |
|---|---|---|
| CLK | in | the macro's clock |
| RST | in | synchronous reset, active high |
| START | in | a rising edge starts one trim |
| Q[7:0] | in | the macro's read data, registered at the edge after each read |
| CE, WE, A[4:0], D[7:0] | out | the macro's inputs while the trim runs, all from registers |
| TRIM[3:0] | out | 15 after reset and for the writes, the code under test, then the trimmed code (15 on FAIL) |
| DONE, FAIL | out | set when a trim ends, cleared by the next START |

A trim takes (18 + n) x 34 + 2 cycles from the edge that samples START to DONE, where n is
the number of complement codes read: 1158
cycles (5.79 us at 200 MHz) for a full sweep and 818 cycles for a first pass at code 3, as
the RTL runs in Icarus (tests/test_trim_rtl.py checks the count). Q is
registered as it arrives and compared a cycle later, so the macro's access time stays off
the compare logic.

tests/test_trim_rtl.py runs the sequencer in Icarus around a behavioural macro that reads a
chosen word wrong at each code a forced map fails. On 16 maps (first passes at 0, 3, 7, 13,
14 and 15, no pass, a failing code inside and above the guard band for each pattern, and
patterns that pass from different codes) the sequencer settles on the code or the failure
that leotap/trim.py gives. The testbench also fails on a write at a code other than 15, a
TRIM change that is not followed by an idle edge, a sweep that skips a word or a code, and
any unknown output after reset. The bist bench around the real-number model, which the
bist rows need, is not built yet (signoff/pending).

The flow bench (`make flow`, or the flow bench under signoff) takes the sequencer through
OpenROAD-flow-scripts on sky130hd at 200 MHz with a 5% derate and reads each figure from
the flow's own reports, with OpenSTA loading the slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty one at a time on the routed netlist and its parasitics. Q's input
delay is the macro's access, 3.5 ns at most and 1.75 ns at least.

| Figure (flow bench, run ci13, routed layout) | Limit | Result |
|---|---|---|
| Routing, DRC and antenna violations | 0 | 0 |
| Worst slack at the slow corner (setup 0.2136, hold 0.8173 ns) | at least 0 | 0.2136 ns |
| Worst slack at the fast corner (setup 1.4424, hold 0.2357 ns) | at least 0 | 0.2357 ns |
| Cells, core area | | 457 cells, 7,292 um^2 |
| CPU time | | 4.1 minutes |

The slow corner's setup path runs from the word counter through its incrementer and the
next-state logic into the CE register.


## Run time

Every command bench prints the CPU time of its own simulations (cpu_min) and the transient
analysis time per simulated 5 ns cycle (sec_per_cycle). The figures below come from run
ci13, the whole CI run on this machine's 8 cores.

| Bench | Plan's budget | Measured in run ci13 |
|---|---|---|
| macro, one corner | 45 CPU-minutes | 45.0 to 47.8 CPU-minutes, 8.7 to 9.3 s a cycle |
| ripple, tt | | 40.7 CPU-minutes, 8.9 s a cycle |
| column, one sample | 3 CPU-minutes | 1.6 to 2.5 CPU-minutes, 1.97 on average over 68 runs (134 in all) |
| flow | | 4.1 CPU-minutes |
| signoff/core.toml, whole | | runs beside the macro's sign-off; its spec check took 64 s |
| whole CI run | 60 minutes on 8 cores | 56 minutes (3355 s); the macro's spec check 3212 s and its fault 122 s |

The same benches took 61 and 65 minutes in runs ci12 and ci11 here and 3573 s in the CI
of the landing 2950bb2, with the macro runs at 10.1 to 11.2 s a cycle in run ci11 against
8.7 to 9.3 in run ci13, so the machine's speed moves the whole run by a tenth. The run is
bound by the whole-macro runs. Each holds about 290 simulated cycles, while the column runs
share the two cores left, so the spec check ends with the last column runs a few minutes
after the macro runs. A whole-macro deck expands to about 22,000 circuit equations and
3,900 kit transistors. ngspice spends about 16 s of each deck parsing it, about 19 s
reaching the first operating point, and two thirds of its transient time loading the
devices (a 12-cycle copy of the tt trim deck with `rusage all`, runs step). Moving the
kit's model cards out of the device subcircuits would take a whole-macro run from 51 to 36
CPU-minutes, but it waits for access margin at ss_cold (doc/failures.rst).

Run ci15, `.ci/run` on a clean clone of 21f1c8a, whose decks and netlists are those of
run ci13, took 1574 s on a machine about twice as fast: the five macro runs took 21.2 to
22.9 CPU-minutes each at 4.1 to 4.4 s a cycle, the ripple run 19.6, the 68 column runs
56.4 and the flow 1.9 CPU-minutes (about 189 in all), and the macro's spec check 1485 s.
The specification's 30-minute aim, and the 120 minutes that a 2-core machine would allow,
stand open (signoff/pending), because on the machine of run ci13 the same benches needed
about 420 CPU-minutes.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit per file; leotap.sp is the top level, and slice.sp wraps a schematic slice with the drawn slice's extracted loads |
| layout/ | core.tcl, the Magic script that draws the core; plot.py, which draws its picture |
| benches/ | plain ngspice decks: startup and the core's reset bench |
| rtl/ | leotap_trim.sv, the trim sequencer |
| flow/ | the trim sequencer's OpenROAD-flow-scripts configuration, constraints and a placement hook |
| leotap/ | command benches, trim procedure, measurement code, model-file cut, raw-file reader, netlist rules |
| signoff/ | leotap.toml and core.toml, the locked limits and the pending list |
| tests/ | pytest suite; tests/cases holds the inputs it writes, tests/faults the planted faults |
| doc/ | design review table, design failures and the core's layout picture |
