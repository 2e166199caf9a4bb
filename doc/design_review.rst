Design review
=============

The plan was reviewed before design work by reading it against the specification and
working concrete cases through it by hand. A second reading later added the half-select
case at the end of the table. Every finding below changed the plan or the circuit, and each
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
     - A startup bench starts with VDD up and ACTIVE and WE forced high.
     - Startup bench and its row active_clear_ns (planned).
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
