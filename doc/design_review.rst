Design review
=============

The plan was reviewed before design work by reading it against the specification and
working concrete cases through it by hand. A second reading later added the half-select
case, a third reading added findings 23 to 25 on the trim sequencer, and a review of the
extracted design added findings 26 to 40. Every finding below changed the plan or the circuit, and each
one names the test or run that covers it. "Runs now" means the check is part of
``signoff run signoff/leotap.toml`` or of the pytest suite today. "Planned" means the part
that would run it is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Taps of an eighth of the bitline's time to trip leave 160 to 200 mV after a
       two-code guard at ss_cold, before any drift, so the 200 mV sense rows fail.
     - serious
     - The guard is budgeted in millivolts. A tap is about a fifth of the bitline's time to
       trip (about 90 ps at tt in a bring-up deck of the delay line on the schematic), the
       replica column has eight active cells, and the macro
       bench of the first CI run found the first passing code at 3 at tt (schematic).
     - Column bench rows sense_low and sense_high at every corner with 8 mismatch samples
       (runs now). The model bench's tap step and drift figures (planned).
   * - 2
     - A model bench that compares access at fixed codes 4 and 12 reads wrong data at code 4
       and overruns the cycle at code 12 at ss_cold.
     - serious
     - The model is trimmed on its own map, and the transistor macro is read at that code
       and at code 15 on a 10 ns clock, with every read's data checked.
     - Model bench and row model_access (planned).
   * - 3
     - A latch transparent on SAE ends every discharging read on the precharged value, and
       SAE also fires on writes.
     - serious
     - ctrl gates SAE with a read enable that is held while SAE is high, giving STROBE. The
       output latch is a master-slave pair that captures on the rising STROBE edge.
       Precharge is held off for four stages after ACTIVE falls. Writes never raise STROBE.
     - Macro bench errors at every corner, which include Q held through writes (runs now).
       Project rows strobe_lead (macro bench, tt) and latch_hold (column bench, ff_hot and
       fs_hot, 8 samples) (run now).
   * - 4
     - A delay line that resets by ripple lets SAE fall after the next CLK edge at codes
       12 to 15, which breaks the trim phase's code-15 reads.
     - serious
     - Each tap is a NAND2 gated by ACTIVE, so all taps fall together when ACTIVE falls.
     - Project rows trim_reads and trim_cycle from the macro bench's code-15 pass at tt
       (run now). The figures are printed at every corner of the macro bench.
   * - 5
     - At 1.62 V and -20 C the mux gate stops passing the bitline between about 0.65 and
       0.95 V, and a replica detector on a bare bitline cannot see that lag.
     - serious
     - The replica path holds a copy of the mux gate held on and a copy of the sense
       inverter. The mux PMOS is 1.26 um wide to carry the sense node near the trip point.
       Margins are taken on both the bitline and the sense node, and the worse is printed.
     - Column bench rows sense_low and sense_high at ss_cold and sf_cold (runs now).
   * - 6
     - A write bench without the replica and delay line cannot clear ACTIVE without an ideal
       source standing in for a block.
     - moderate
     - One column bench holds ctrl, the decoder, the core, both bit-0 columns and a write
       driver, trims each sample and prints the WWL fall time beside the flip time.
     - Column bench row write_flip and figure wwl_fall_ns (runs now).
   * - 7
     - With codes above the first pass missing, the trim returned a code that the map never
       showed passing, and a map with no pass had no answer.
     - moderate
     - Every code up to the trimmed code must be present and pass, every code below the
       first pass must be present, and no pass is an error.
     - pytest cases with a truncated map and an all-fail map (run now).
   * - 8
     - A supply ramp settles the ACTIVE latch the same way every time, so the self-clearing
       path at power-up is never simulated.
     - moderate
     - A startup deck starts with VDD up and ACTIVE and WE forced high, with the replica
       bitline still precharged, so the whole self-timed cycle must run to clear ACTIVE.
     - Project rows startup_clear and startup_read at ss_cold and ff_hot (run now), and the
       planted fault replica_wordline_read_only, which startup_clear must catch (runs now).
   * - 9
     - 512 whole-macro cycles at five corners came to about 550 CPU-minutes.
     - serious
     - The ripple patterns have their own bench at tt, the macro bench simulates about 320
       cycles a corner, and the run times are measured.
     - Measured CPU times in the README (recorded with this landing).
   * - 10
     - Half-selected cells beside a write are never checked with mismatch, so a cell with a
       weak pull-down and a strong access device can lose its data at fs_hot while every
       row passes.
     - serious
     - The column bench writes rows 13 and 14 with the other column's cell of the row
       preset to 0 and to 1, and prints the smallest storage-node separation of that cell.
     - Project row half_select at every corner with 8 mismatch samples (runs now).
   * - 11
     - Each keeper gate hung 0.42/2 um of gate on the sense output, so at the instant the
       bitline sat 200 mV below the trip point the sense output had barely moved and a
       strobe there latched a stored 1 as 0 while the 200 mV rows passed.
     - serious
     - The keeper is a minimum-length switch gated by the sense output in series with a
       0.42/2 um device whose gate is tied low. The replica's sense copy carries the same
       keeper switches and the output latch's input gate and master, and the margins are
       taken when the latch closes.
     - Project row guard (column bench, reads at the trimmed code minus one, every corner,
       8 samples) and guard_crossed at the two worst crossings (run now). The latch race
       is gone since the master's feedback turns on late (doc/failures.rst); the rows are
       open for the replica's drift at the hot corners (signoff/pending).
   * - 12
     - The replica wordline skipped the enable gate and carried under half a real
       wordline's load, and most of the replica path was taps and tap select, so the
       replica followed the logic, not the bitline.
     - serious
     - The replica wordline follows a read wordline's path: a quarter-size copy of the read
       enable with a quarter of its load, a row NAND3 and a row driver, and sixteen read
       gates with their own wire, which load it as a read wordline's eight cells and row of
       wire do. It rises within about 10 ps of the read wordline at tt and ss_cold (demo
       runs d5p_tt and d6p_ss), since A0 and its complement have a flop each and both
       settle with ACTD (doc/failures.rst). The code picks the stage that the
       replica edge enters, and STROBE is gated from the last tap inside the delay line,
       so the fixed part of the path is one stage and two gates.
     - Project row guard at every corner and the crossings (run now; open at ff_hot and
       fs_hot for the drift, signoff/pending). The model bench's drift figure (planned).
   * - 13
     - The trim map came from the sense output at STROBE's midpoint, up to 90 ps before the
       latch decides, so the inferred first code could be one low.
     - serious
     - The macro bench builds its map from each output latch's master inverter output at the
       instant the latch would close (STBF rising, which shuts the master's PMOS input), then
       reads the slowest words for real at the first passing code and one code below. The
       master's feedback is a clocked inverter whose two halves turn on well after the
       input has shut, so M holds its level until MB has answered it.
       Each checked word is read after the word that the trim pass read before it. The
       column bench sweeps the code upward with real reads and stops at the top of the
       first pass's guard band.
     - Project row map_check at every corner (runs now, open: the latch's answer lies
       between MB where STBF rises and M against the inverter's switching point, and a
       sampling master tried in its place was not kept; doc/failures.rst), pytest cases of
       the latch map on either closing edge and of the stopped sweep.
   * - 14
     - Margins and latch hold were taken at STROBE's midpoint, where the sense node falls
       about 1.2 mV/ps, so the low margin read 75 to 100 mV high.
     - moderate
     - Margins and hold are taken where STBF, the last clock to shut the latch's input,
       rises through VDD/2.
     - Rows sense_low, sense_high and latch_hold (run now), pytest cases of the sense edge.
   * - 15
     - A flip counted at the first storage-node crossing, and Q was never sampled after a
       write.
     - moderate
     - A write counts only if the storage nodes stay apart to the end of the cycle, and the
       macro bench checks Q after every write against the word read last.
     - Row write_flip and the macro bench's errors (run now), pytest cases of a node that
       crosses and recovers.
   * - 16
     - The write-data latch reopened as ACTIVE fell, about 0.1 ns before the written
       wordline fell below 0.4 V at ss_cold.
     - moderate
     - The address, WE and data inputs are master-slave registers whose outputs move only
       at the CLK edge, so nothing the array sees changes while a wordline is high. A
       latch that reopened after the replica wordline fell was tried first and left too
       short a window before the next edge (doc/failures.rst).
     - Column bench at every corner and the crossings; macro bench errors (run now).
   * - 17
     - Input hold was never simulated.
     - moderate
     - A setup and hold bench moves each input toward the CLK edge.
     - Setup and hold bench and the datasheet (planned).
   * - 18
     - The benches wrote their own ngspice init file and lost the kit's compatibility mode,
       which cost 278 s and 3.7 GB of expansion per whole-macro run.
     - serious
     - No bench writes an init file. Each deck includes a model file cut at run time to the
       bins that its devices select, with every parameter shown identical by a test, and CI
       runs as many jobs as cores and memory allow.
     - pytest tests/test_models.py, and the CPU figures in the README (run now).
   * - 19
     - Access at ss_cold was 2.94 ns against the 2.5 ns stretch, with CLK to RWL at 0.83 ns
       and SAE to Q at 0.60 ns.
     - moderate
     - Keeper and trip-point fix, STROBE from the last tap, a slave fed by a strong copy of
       the master that drives the Q driver directly, a 7.56/3.78 um STROBE inverter, the row
       address predecoded ahead of its registers, the enables on the ACTIVE latch itself,
       and a read wordline in every cycle, so that no read waits for the WE register.
     - Rows access and access_stretch at ss_cold on the extracted core (run now). The demo
       bench prints CLK to each stage of the slowest read.
   * - 20
     - The area report, the CI aim and the inference behind the map were not written down.
     - moderate
     - The README gives the drawn core's area and the CI time, and the map is confirmed by
       real reads.
     - README and signoff/pending (written with this landing).
   * - 21
     - A trip point near 0.62 VDD sits inside the mux gate's dead band at ss_cold, so the
       sense node stalls about 50 mV below the trip point.
     - serious
     - The sense inverter trips near 0.45 VDD (0.80 V at ss_cold, 0.69 V at sf_cold on the
       schematic), where 200 mV below the trip the mux NMOS still conducts.
     - Row sense_low on the sense node at ss_cold and sf_cold, and the crossings (run now).
   * - 22
     - The CPU budget did not close, and one whole-macro run was longer than signoff's
       default bound.
     - serious
     - Each bench has a minutes bound above its measured time, and every bench prints its CPU
       time and seconds per simulated cycle.
     - The CPU figures in the README (run now).

   * - 23
     - SAE ends writes too, so a sequencer that wrote its patterns at code 0 would give the
       weakest cell about 0.9 ns at ss-like currents, and stale cells would fail the trim or
       pass it on a chance match.
     - serious
     - The sequencer and the benches' sweeps write at code 15.
     - tests/test_trim_rtl.py fails on any write at another code (runs now); write_flip at
       the trimmed code in the column bench (runs now). The bist bench's check is planned.

   * - 24
     - TRIM changing on the edge that launches a read lands where the replica edge enters the
       delay line, so the first read at a new code can run at the old one.
     - moderate
     - TRIM changes only at an idle edge, and a whole idle cycle follows each change.
     - tests/test_trim_rtl.py fails on a change that no idle edge follows, and spice.schedule
       refuses one in every bench (runs now). The bist bench's check and the datasheet's TRIM
       timing are planned.

   * - 25
     - A map that passes at 3, fails at 4 and passes from 5 makes trim.py fail, while a
       sequencer that stopped at the first pass would drive code 5 and raise DONE.
     - moderate
     - The sequencer applies trim.py's rules, guard band included.
     - tests/test_trim_rtl.py forces such maps, inside and at the top of the guard band for
       each pattern, and compares with trim.py (runs now). The bist bench's model override is
       planned.

   * - 26
     - Slices 1 to 7 carried no wire loads. With the drawn slice's extracted loads on them
       the read energy at tt rose above the 6 pJ row.
     - serious
     - Each schematic slice is the devices-only cells/colslice.sp inside a wrapper,
       cells/slice.sp, that carries the drawn slice's extracted capacitance on its own
       nets, and the energy cuts land with it.
     - Row read_energy at tt with the loads on every slice (runs now).
   * - 27
     - The loads along the slices rested on no drawn pitch, and the bitline's jog into its
       slice was counted nowhere.
     - serious
     - STROBE, PRE_B and the column selects carry 27 fF each, 133 um over eight column
       pairs of 16.68 um at 0.2 fF/um, the write selects the same, and each read bitline
       1.7 fF of jog. The drawn slice is still a long row, not one pair's pitch, which the
       layout rewrite takes up.
     - The loads in cells/leotap.sp, ctrl.sp and decoder.sp and the column bench's own
       (runs now). The slice at pitch stands in signoff/pending.
   * - 28
     - The replica path follows the logic, so a third of the access at ss_cold was padding.
     - serious
     - The column bench prints drift_taps from the reads that it already makes. Four
       replica cells with a shorter fixed path and slower taps brought the drift within two
       taps on the schematic, but cost about 0.1 ns of access at ss_cold, past the 3.5 ns
       row, and were not kept (doc/failures.rst). The replica keeps sixteen cells.
     - drift_taps at every corner and crossing (runs now, open where past two taps).
   * - 29
     - RWL_R ran on metal 3 beside RBL_R with 4.1 fF of coupling.
     - moderate
     - A VSS line runs where RBL_R ran, and RBL_R runs right of the write wordline strap.
       Its coupling to RWL_R fell to 1.03 fF, the rest inside the bitcell.
     - The core's extraction in signoff/core.toml (runs now) and drift_taps.
   * - 30
     - Read energy had no margin against the 6 pJ row, and the worst single read was not
       shown.
     - serious
     - The macro bench prints read_energy_max_pj beside read_energy_pj. The cuts are in
       doc/failures.rst.
     - Row read_energy (runs now); the 5.4 pJ budget stands in signoff/pending where
       missed.
   * - 31
     - The first read after a write raised a runt on WREN, and RDEN rose before the old
       row's predecode fell.
     - moderate
     - The enables rise from ACTD, two inverters after ACT, so the registered WE and the
       predecode settle first, and an ACTIVE that powers up high still fires them.
     - Row wren_runt at every corner, the startup rows (run now).
   * - 32
     - TRIM is decoded straight into the entry gates, so a change during a cycle fires
       STROBE early.
     - moderate
     - The rule stands: TRIM changes only while idle, with an idle cycle after it.
     - The benches schedule TRIM that way and refuse any other change (pytest, runs now);
       the bist bench (planned).
   * - 33
     - Size comments contradicted the figures.
     - low
     - The comments follow the measured figures.
     - Reading the cells.
   * - 34
     - layout/core.tcl had grown into a generator with its own router and slide loops.
     - moderate
     - The replica's slide loop and START's crossing check are gone and the replica sits
       at a fixed position. The row builder's collision checks, the m3 crossing check and
       the decoder's slide remain until the layout rewrite.
     - DRC and LVS of the core (runs now); the rest stands in signoff/pending.
   * - 35
     - The trim map from one code-15 pass is a code late on bit 0 at tt and fs_hot.
     - moderate
     - No further attempt before the specification is built.
     - Row map_check, pending with its best figure.
   * - 36
     - A guard counted in whole codes cannot show a drift of a fraction of a tap.
     - serious
     - drift_taps is continuous, in taps of each read's own delay line.
     - Column bench at every corner, pytest cases of the lead in taps (run now).
   * - 37
     - The cuts named in the plan came to about 0.5 pJ against about 1.4 pJ needed.
     - serious
     - Cuts by block, from split-supply runs, including read wordlines split by column
       half so that a read discharges only its own word's bitlines (doc/failures.rst).
     - Row read_energy (runs now).
   * - 38
     - A sweep at the corner in every column sample would have cost 38 to 94 CPU-minutes.
     - moderate
     - No sweep at the corner. The trip point at the trim condition comes from a ramp
       in the first trim deck, run with CE held low, and the corner deck's leading idle
       cycles are gone for the same reason.
     - CI wall time in the README.
   * - 39
     - No cold crossing was run for drift.
     - moderate
     - The crossings record drift_taps for fs and sf at both supply ends and both
       temperature ends.
     - The crossings table in the README (run by hand with the column bench).
   * - 40
     - A shorter fixed path would raise the first codes past the column bench's first
       trim deck, and a WE wait timed from the CLK pulse would stop a powered-up ACTIVE
       from clearing.
     - moderate
     - The fixed path was not shortened, so the column bench's first codes stay at 1 and
       2 and its first deck (codes 0 to 5) covers them plus two. The startup deck's code is
       the ss trimmed code. The WE wait runs from ACT.
     - Column bench, startup rows (run now).
