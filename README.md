# Leotap

Leotap is a SKY130 SRAM hard macro for a processor's vector register file and scratchpad.
It holds 32 words of 8 bits in a 16 by 16 array of 8T cells with 2:1 column interleave,
and it runs one read or write every 5 ns (200 MHz) from 1.62 to 1.98 V and -20 to 85 C.
Every circuit is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8.

A read is timed by a replica bitline, not by a clock phase. Eight replica cells discharge
a replica bitline through a copy of the column mux gate into a copy of the sense inverter,
which starts a 16-tap delay line. The tap chosen by the 4-bit TRIM code fires SAE, which
ends the access. Production trim sets the code at 1.8 V and 27 C, so read timing follows
the cells across process, supply and temperature.

```
 CLK CE WE A[4:0]                                        TRIM[3:0]
     |                                                        |
 +---v------------+   RWL[15:0]   +----------------+   +------v-----------------+
 | decoder        |-------------->| array 16 x 16  |   | replica column, 8 cells|
 | input latches, |   WWL[15:0]   | 8T cells       |   | gate copy, sense copy  |
 | predecode,     |-------------->|                |   | 16 gated taps, tap mux |
 | NAND3-INV drv  |               +--+---------^---+   +------+-----------------+
 +---^------------+     RBL[15:0]    |         | WBL, WBLB    |
     | RDEN, WREN                    |         |              |
 +---+------------+  STROBE  +-------v----+ +--+---------+    |
 | ctrl           |--------->| colslice x8| | wdrv x8    |    |
 | ACTIVE latch,  |          | precharge, | | D latches, |    |
 | enables,       |          | mux, sense,| | NAND2      |    |
 | STROBE         |          | out latch  | | drivers    |    |
 +---^------------+          +-----+------+ +--^---------+    |
     +-----------------------------|-----------|------ SAE ---+
                                   v           |
                                 Q[7:0]      D[7:0]
```

## Results

Every figure below comes from the schematic: the cells of cells/ on the kit's transistor
models with junction areas and estimated wire loads, no layout extracted. All come from
one `bash .ci/run` on a clean clone of this landing (2026-12-20, 86 minutes), which ended
`SIGNOFF OPEN` with only the model row open. Column figures are the worst of 8 mismatch
samples (20 at ss_cold).

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Pattern errors (bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| Ripple pattern errors, 1.75 V ± 50 mV (bits) | 0, stretch | 0 | | | | |
| Read access, CLK to Q (ns) | 3.5 at ss_cold (2.5 stretch) | 1.97 | 2.94 | 1.39 | 2.41 | 1.83 |
| First passing code at 1.8 V, 27 C | 1 to 13 | 3 | 3 | 2 | 3 | 4 |
| Read energy per access (pJ) | 6 at tt | 3.75 | 2.92 | 4.94 | 2.89 | 4.91 |
| Discharging bitline below trip (mV) | at least 200 | 575 | 699 | 404 | 611 | 465 |
| Held bitline above trip (mV) | at least 200 | 841 | 745 | 854 | 853 | 788 |
| Write flip after WWL (ns) | 1.2 at ss_cold | 0.19 | 0.29 | 0.15 | 0.22 | 0.19 |
| Half-selected cell separation (mV) | at least 500 | 1546 | 1428 | 1668 | 1401 | 1691 |
| Latch hold against precharge (ps) | 100 at ff_hot, fs_hot | 499 | 721 | 368 | 628 | 439 |
| Model access error (%) | 10 | not built | | | | |

Access and energy are read at each corner's supply and temperature with the code trimmed
at 1.8 V and 27 C on that corner's process. The access row binds the extracted core at
ss_cold, and the core is not drawn yet, so it is met here only on the schematic. The
2.5 ns stretch row is missed by 0.44 ns at ss_cold. With ripple the tt access was 2.12 ns.

The code-15 pass of the trim phase at 1.8 V and 27 C returned every bit at every process.
Its cycle (SAE low and the sense node restored) ended 3.44 ns after the CLK edge at tt and
4.05 ns at the ss process, and STROBE rose at least 183 ps before precharge began.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | a rising edge with CE high starts one self-timed cycle |
| CE | in | chip enable, sampled at the CLK edge |
| WE | in | 1 writes, 0 reads, sampled at the CLK edge |
| A[4:0] | in | word address; A[0] picks the column of each pair |
| D[7:0] | in | write data |
| Q[7:0] | out | read data, held from one read to the next and through writes |
| TRIM[3:0] | in | tap code, static during operation |
| VDD, VSS | supply | one supply, 1.62 to 1.98 V |

Inputs must be stable from before the CLK edge until after it. The benches change them at
the falling CLK edge. Q is unknown after power-up until the first read.

## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Python 3 with NumPy and
pytest, GNU make, and `signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run signoff/leotap.toml` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up and work on a fresh machine with those tools:

```
make setup demo     # writes four words and reads them at tt, about ten minutes
make setup test     # netlist rules and the pytest suite
```

`make demo` prints what it read, the access time and the read energy. `make test` is the
command that CI runs before `signoff run`.

## Benches

| Bench | Circuit | Prints |
|---|---|---|
| macro | whole macro, one run per corner | first_code, errors, access_ns, read_energy_pj, trim_errors, trim_cycle_ns, strobe_lead_ps |
| ripple | whole macro at tt, 100 mV peak-to-peak, 10 MHz ripple around 1.75 V | the same |
| column | ctrl, decoder, core, both bit-0 columns and one write driver, one run per mismatch sample | low_margin_mv, high_margin_mv, flip_ns, wwl_fall_ns, halfsel_mv, hold_ps, trip_v, first_code |
| demo | whole macro, four writes and four reads | errors, access_ns, read_energy_pj |

The macro bench works in two phases. The trim phase runs at 1.8 V and 27 C on the
corner's process. It writes a checkerboard, reads it with code 15, writes the complement
and reads that too. The delay line runs to its last tap in every read, so the sense
outputs sampled at each tap's instant (plus the fixed delay from tap to STROBE) give the
pass and fail map of all sixteen codes in one pass. `python -m leotap.trim MAP.csv` turns
the map into the trimmed code, the first code at which both patterns pass plus two. The
pattern phase then writes and reads the checkerboard, its complement and address-in-data
at the corner's supply and temperature with that code. Errors are counted at the next CLK
edge, access is CLK to the slowest Q crossing, and read energy is the macro supply's
energy over each read cycle.

The checkerboard is physical: cell (row, column) holds (row + column) mod 2, so the
words are 0x00 and 0xFF. Address-in-data puts the address in bits 4 to 0 and its low
three bits inverted in bits 7 to 5.

The column bench treats each mismatch sample as a die. It reads a stored 1 and a stored 0
with code 15 at 1.8 V and 27 C and trims on that map. At the corner it writes rows 13 and
14 beside a half-selected 0 and 1 and row 15 back to 0, then reads a discharging cell and
the held row 15, whose fifteen neighbours store 1. Margins are taken at the 50% point of
STROBE, on the bitline and on the sense node, against the sample's own sense-inverter trip
point from a dc sweep, and the worse node is printed.

## Run time

CPU time comes from the same CI run on this 8-core machine. Each bench prints the CPU
time of its own simulations as cpu_min.

| Bench | Plan's budget | Measured |
|---|---|---|
| macro, one corner | 45 CPU-minutes | 57 to 60 CPU-minutes (two expansions of about 5 minutes, 320 cycles at about 10 s) |
| ripple | 45 CPU-minutes | 59 CPU-minutes |
| column, one sample | 3 CPU-minutes | 2.7 to 3.2 CPU-minutes |
| whole CI run | about 450 CPU-minutes, 75 minutes on 8 cores | 505 CPU-minutes, 86 minutes |

A whole-macro run holds 3.7 GB, so CI runs `signoff run` on at most six cores to keep the
six whole-macro runs (five corners and the ripple run) inside the machine's 24 GB. The
column runs start as those finish. The model and startup benches are not built yet and
will add to these figures.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit per file; leotap.sp is the top level |
| leotap/ | benches, trim procedure, measurement code, raw-file reader, netlist rules |
| signoff/ | leotap.toml, the locked limits and the pending list |
| tests/ | pytest suite; tests/cases holds the inputs it writes |
| doc/ | design review table and design failures |
