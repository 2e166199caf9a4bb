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
 +---v------------+   RWL[15:0]   +----------------+   +------v-----------------+
 | decoder        |-------------->| array 16 x 16  |   | core (drawn)           |
 | input regs,    |   WWL[15:0]   | 8T cells       |   | replica column, copies |
 | predecode,     |-------------->|                |   | of mux, sense, latch;  |
 | NAND3-INV drv  |               +--+---------^---+   | 16 entry-point stages; |
 +---^------------+     RBL[15:0]    |         |       | bit-0 slice            |
     | RDEN, WREN                    |         |       +--+-------------+-------+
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

The figures below come from `bash .ci/run` on a clean clone of this landing (2026-12-21, run
ci5, 53 minutes on 8 cores), which ended `SIGNOFF PASS core` and `SIGNOFF OPEN leotap`, open
only on the rows of signoff/pending. Macro and column figures simulate the extracted core
with the rest of the macro as schematic; the startup deck does the same. Column figures are
the worst of the mismatch samples (8 per corner, 20 at ss_cold). Rows marked open stand in
signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Pattern errors, reads and writes (bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| Ripple pattern errors, 1.75 V ± 50 mV (bits) | 0, stretch | 0 | | | | |
| Read access, CLK to Q (ns) | 3.5 at ss_cold (2.5 stretch) | 2.22 | 3.38 | 1.65 | 2.67 | 2.10 |
| First passing code at 1.8 V, 27 C, macro map | 1 to 13 | 2 | 3 | 1 | 1 | 3 |
| Read energy per access (pJ) | 6 at tt | 5.95 | 4.68 | 7.72 | 4.49 | 7.87 |
| Discharging bitline below trip at the latch edge (mV) | at least 200 | 586 | 719 | 403 | 664 | 405 |
| Held bitline above trip at the latch edge (mV) | at least 200 | 969 | 810 | 1105 | 897 | 1031 |
| Write flip after WWL (ns) | 1.2 at ss_cold | 0.18 | 0.27 | 0.13 | 0.19 | 0.18 |
| Half-selected cell separation (mV) | at least 500 | 1562 | 1443 | 1675 | 1409 | 1711 |
| Latch hold against precharge (ps) | 100 at ff_hot, fs_hot | 391 | 603 | 258 | 514 | 292 |
| Wrong bits at trimmed code minus one | 0 | 0 | 0 | 0 | 0 | 0 |
| Map check, bits disagreeing with real reads | 0; open | 6 | 0 | 0 | 0 | 5 |
| Model access error (%) | 10; open | not built | | | | |

At the two worst crossings (ff and fs at 1.62 V and 85 C, 8 samples each) the low margins
were at least 439 and 417 mV, the high margins at least 837 and 766 mV, and no sample read
a wrong bit at the trimmed code minus one (row guard_crossed). The code-15 pass
of the trim phase returned every bit at every process, its cycle (SAE low and the sense
node restored) ended 4.02 ns after the CLK edge at tt and 4.85 ns on the ss process, and
STROBE rose at least 292 ps before precharge began. The startup deck cleared ACTIVE 2.55 ns
after power-up at ss_cold and 1.31 ns at ff_hot and read the preset word on the first edge.

The slowest read of the demo deck at ss_cold, code 5 (run d8_ss during bring-up, extracted
core, before the master's feedback was turned on late, which the access of run ci5 matches
within 1 ps) passes the read path's stages at these times after CLK:

| ACTIVE | RDEN | RWL_R | RWL | RBL_R | replica sense | START | tap 15 | SAE | STROBE | slave | Q |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.43 | 0.41 | 0.69 | 0.72 | 0.86 | 1.17 | 1.75 | 2.76 | 2.95 | 3.03 | 3.24 | 3.36 |

That is 0.72 ns from CLK to RWL, 2.22 ns from RWL to SAE and 0.42 ns from SAE to Q,
against the plan's 0.6, 1.5 and 0.4 ns. Most of the RWL to SAE time is the replica's fixed
path (0.88 ns from RBL_R to START) and five taps of about 0.2 ns. doc/failures.rst records
how the access came down from 4.08 ns in the same deck.

The trim map is built from each output latch's master inverter output where STBF rises. Both
halves of the master's feedback turn on well after the input has shut, the pull-down on
STBB and the pull-up on STBFD, slow inverters from STB and STBF, so M holds its level until
MB has answered it. Read in the trim pass's order, the real reads agree with the map on
bits 1 to 7 everywhere and on bit 0 at ss_cold, ff_hot and sf_cold; at tt and fs_hot bit 0
of the slowest words already reads right one code below the map's first pass (run ci5), so
the map is a code late there, which costs a tap of access but no data. doc/failures.rst
records the rules tried. Slices 1 to 7 are simulated without wire loads (signoff/pending),
so bit 0, the drawn slice, is the slowest and alone sets the first passing code.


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
and with it Q, is kept to reads. Inputs must be stable from before the CLK edge until
after it, and the benches change them at the falling edge. The setup and hold times are not
characterised yet. Q is unknown after power-up until the first read.

## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Magic, Python 3 with NumPy
and pytest, GNU make, and `signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

```
make setup demo     # builds the core's layout, writes four words and reads them at tt
make setup test     # netlist rules and the pytest suite
make signoff        # the core's own sign-off, then the macro's
```

`make demo` prints what it read, the access time and its breakdown, and the read energy.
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

Every command bench also prints cpu_min, the CPU time of its simulations, and
sec_per_cycle, the transient analysis time per simulated 5 ns cycle. Each deck includes a
model file cut at run time to the size bins that its devices select, and tests/test_models.py
shows every parameter of the cut file identical to the kit's at tt, ss and ff.

The macro bench works in two phases. The trim phase runs at 1.8 V and 27 C on the corner's
process. It reads the checkerboard with code 15 from cells preset to it, and then the
complement, one deck for each, because the pass only reads and the presets save 64 write
cycles. The delay line runs to its last stage in every read, so tap k rises where code k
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
change, stops as production does at the top of the first passing code's guard band (codes
0 to 5 in a first deck, the rest in a second only if that band lies higher), and trims on
what Q returned. At the corner it writes rows 13 and 14 beside a
half-selected 0 and 1 and row 15 back to 0 (a write counts only if the storage nodes cross
once and stay apart to the end of the cycle), then reads a discharging cell and the held
row 15, whose fifteen neighbours store 1, and reads both again at the trimmed code minus
one. Margins are taken where STBF, which shuts the latch master's PMOS input, rises through
VDD/2, on the bitline and on the sense node, against the sample's own sense-inverter trip
point from a slow ramp, and the worse node is printed. The ramp reruns the deck's stimulus
with CE held low, so no cycle disturbs it.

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
sample at each crossing of the specification's ranges, on the extracted core of this
landing, by `signoff sim signoff/leotap.toml column --corner CORNER --samples 0 --at ...`
(runs x_*, during bring-up). Every block worked and every row was met at every crossing.
drift_taps passed two taps at sf, 1.98 V and 85 C. sf at 1.62 V and -20 C and fs at 1.98 V
and 85 C are the corners sf_cold and fs_hot of the results table.

| Crossing | first code | low margin (mV) | high margin (mV) | guard errors | flip (ns) | half-select (mV) | hold (ps) | drift (taps) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -20 C | 2 | 753 | 1106 | 0 | 0.21 | 1765 | 424 | +1.15 |
| ff, 1.62 V, 85 C | 1 | 460 | 857 | 0 | 0.21 | 1399 | 389 | -1.42 |
| sf, 1.98 V, -20 C | 1 | 701 | 1191 | 0 | 0.16 | 1734 | 317 | +1.23 |
| sf, 1.62 V, 85 C | 1 | 480 | 914 | 0 | 0.22 | 1395 | 467 | -1.46 |
| sf, 1.98 V, 85 C | 1 | 452 | 1180 | 0 | 0.16 | 1694 | 322 | -2.17 |
| fs, 1.62 V, 85 C | 2 | 463 | 785 | 0 | 0.29 | 1439 | 437 | -1.54 |
| fs, 1.98 V, -20 C | 2 | 760 | 1061 | 0 | 0.19 | 1766 | 294 | +1.64 |
| fs, 1.62 V, -20 C | 2 | 728 | 790 | 0 | 0.27 | 1463 | 466 | +1.13 |

The crossings of resistance and capacitance (ff with high, ss with low) were not run. No
netlist of the macro holds a kit resistor or capacitor, and Magic's extracted capacitance
does not follow the kit's rescap corner, so those runs would repeat ff_hot and ss_cold. The
project rows guard_crossed, sense_low_crossed and sense_high_crossed hold ff and fs at 1.62 V
and 85 C, the two crossings with the smallest margins in the first round of these runs,
with 8 mismatch samples each.


## The drawn core

The core (replica column, delay line and the bit-0 column slice) is drawn by layout/core.tcl
from Magic's device generators: one drawn bitcell placed sixteen times in the array's
orientation for the replica column, the replica's mux, sense and latch copies drawn as the
slice's own cells in the same orientation, and sixteen identical delay-line stages abutted
in a row. `signoff run signoff/core.toml` checks it with the kit's KLayout DRC deck and
Magic's full rules, matches it against cells/core.sp in Netgen, extracts its capacitance
and simulates it alone. The macro's benches then simulate the extracted core while the
rest of the macro stays schematic.

![Drawn core](doc/core_layout.png)

| Figure (signoff/core.toml, run ci5) | tt, ss_cold, ff_hot |
|---|---|
| DRC (KLayout deck and Magic's full rules) | clean |
| LVS against cells/core.sp | match |
| Area | 15,137 um² |
| Extracted wiring capacitance | 733 fF |
| Every tap low after ACTIVE falls, code 15 (budget 0.5 ns) | 0.211 to 0.391 ns, worst at ss_cold |

The planted fault tests/faults/keeper_length.patch draws the long keeper devices at 0.2 um
instead of 2 um, and LVS catches it.

The floorplan is L-shaped and mostly empty: the delay line is 190 um long and the replica
column 51 um tall, and the drawn bitcell is 3.215 by 8.30 um, because every generator
device has its own diffusion and contacts. The array's estimated wire loads use the same
pitch. The macro as a whole is not drawn, so its area is an estimate that we have not made
yet.


## Run time

CPU time comes from the same CI run on this 8-core machine. Every command bench prints the
CPU time of its own simulations (cpu_min) and the transient analysis time per simulated
5 ns cycle (sec_per_cycle).

| Bench | Plan's budget | Measured |
|---|---|---|
| macro, one corner | 45 CPU-minutes | 43 to 46 CPU-minutes, 7.1 to 7.6 s a cycle |
| ripple | 45 CPU-minutes | 41 CPU-minutes, 7.4 s a cycle |
| column, one sample | 3 CPU-minutes | 1.4 to 2.4 CPU-minutes, 1.3 to 2.5 s a cycle |
| startup deck, two corners, and the planted fault's two reruns | | 105 s for the fault check |
| signoff/core.toml, whole | | about 40 s |
| whole CI run | 60 minutes on 8 cores | 388 CPU-minutes in the benches, 53 minutes |

The cut model file holds a whole-macro run at about 0.5 GB, so CI runs as many jobs as
cores (8 here). The six whole-macro runs (five corners and ripple) set the floor of the
wall time, and the 68 column samples fill the other cores around them. The last landing's
CI took 70 minutes (run ci3, 516 CPU-minutes). Two cuts brought it to 51 (run ci4) without fewer
patterns, corners, samples or rows: the column bench's trim sweep stops at the top of the
first passing code's guard band, as the production trim does, so that its first deck reads
codes 0 to 5 instead of all sixteen (no sample of run ci4 needed the second deck), and the
ripple run, whose trim is the tt macro run's, leaves the map check to that run. The latch's
slow inverter for STBFD then added about 5% to a whole-macro cycle (run ci5, 53 minutes).
The specification's 30-minute aim stands open.


## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit per file; leotap.sp is the top level |
| layout/ | core.tcl, the Magic script that draws the core; plot.py, which draws its picture |
| benches/ | plain ngspice decks: startup and the core's reset bench |
| leotap/ | command benches, trim procedure, measurement code, model-file cut, raw-file reader, netlist rules |
| signoff/ | leotap.toml and core.toml, the locked limits and the pending list |
| tests/ | pytest suite; tests/cases holds the inputs it writes, tests/faults the planted faults |
| doc/ | design review table, design failures and the core's layout picture |
