Design failures
===============

Each entry is a failure met while bringing the macro up at tt, with its cause and the fix
that went in. The figures come from the debugging decks and single column-bench runs that
were run by hand on the schematic during bring-up, at tt unless stated, not from CI.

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

HSPICE mode changed the kit
---------------------------

``set ngbehavior=hs`` expanded the kit's device subcircuits in about a third of the time
and gave the same tt reads to the last digit. At ss_cold, with the high resistance and
capacitance files, the bitcell read current moved from 40.2 to 40.5 uA at 1.8 V and 27 C.
The read device's model card differed too, with vth0 of 0.60 V against 0.68 V and a
negative vsat, and ngspice reported that it applied the kit's scale option to model
parameters in that mode. The mode does not read the kit as the default does, so we dropped
it and pay the slower expansion. The first corner runs, which only located the failing rows,
used it, so none of their figures is quoted as a result.
