Comparator sizing
=================

``suggestsar size`` sizes ``sar8_comp``, the StrongARM comparator with its SR latch and
ready output, in two steps. The StrongARM equations on ngspice device tables pick the
smallest gate area whose noise and delay meet the allotments at every sizing corner and
crossing, at both ends of the common-mode range. A transient of the chosen schematic then
measures the decision delay and the supply energy. When a simulated delay exceeds the
allotment of 2.0 ns, the equations' delay is scaled by the worst ratio seen and the search
is repeated, at most five times. The common-mode range is the one that ``size`` computes
for the weights, 0.4957 to 0.5005 VDD for hub8 (doc/trellis.rst section 6). The committed
design (designs/hub8) was found with a delay factor of 2.526. Its devices are those found
earlier at the ends 0.5 and 0.98 VDD. The first search at the new range picked a smaller
candidate (input pair 1 um by 0.13 um, tail 1 um) whose transient at ss cold had not
decided 4 ns after the clock (RDY at 4.2 to 4.6 ns), and the refinement then returned to the
committed devices.

1. Decision transient
---------------------

Each sizing corner and common-mode end gets one ngspice run of the deck written by
``decision_deck`` in src/suggestsar/sizing/comparator.py. The input is 0.5 LSB, each output
and RDY carry 5 fF, and the clock has a period of 10 ns with 20 ps edges. The decisions of
the run are listed below.

========  ===========  ==========  =============================================
Clock     Input        Outputs     Figure
========  ===========  ==========  =============================================
1 ns      positive     OUTP high   delay, from CLK to RDY at half VDD
11 ns     negative     flip        energy of a decision that flips, 10 to 20 ns
21 ns     negative     hold        energy of a repeated decision, 20 to 30 ns
========  ===========  ==========  =============================================

The input changes sign at 8 ns, during the reset of the first decision, so that its
charge falls outside both energy windows. Each window starts 1 ns before a rising clock
edge and holds one evaluation and one reset. The energy is VDD times the charge drawn
from the supply over the window. The run fails when OUTP is not high after the first
decision and low after the second and third. A first decision slower than 4 ns is returned
with its delay and without that check, because OUTP is read 4 ns after the clock, and the
refinement then rejects the candidate as too slow. These levels are averages over 1 ns, because
ngspice refused ``find ... at=`` in this deck for every time after 20 ns that was tried
("out of interval"), while the same measure at 20 ns worked.

The figures go into sizes.json beside the equations' figures of the same corner. The
following keys are added per corner.

==================================  =================================================
Key                                 Meaning
==================================  =================================================
``delay_ns_sim_low_cm``, ``_high``  simulated delay at each common-mode end
``delay_ns_sim``                    the longer of the two
``energy_fj_sim_flip_low_cm`` ...   simulated energy, flipping and holding, each end
``energy_fj_sim``                   the greatest of the four
``energy_fj``                       the equations' energy, greater common-mode end
==================================  =================================================

2. Solver settings
------------------

The deck runs at ngspice's default tolerances with a 2 ps step. It was run once against a
reference at a 0.5 ps step and trtol=1, on every sizing corner and both common-mode ends of
designs/hub8 as they then were (0.5 and 0.98 VDD), by ``python3 benches/decision_step/run.py
designs/hub8 --workers 8``. The greatest differences were 0.27 ps in delay, 0.006 fJ in the
energy of a flipping decision and 0.003 fJ in that of a holding one. The same command (with
3 workers) on the ends 0.4957 and 0.5005 VDD gave at most 0.26 ps, 0.006 fJ and 0.003 fJ.
The default settings are kept.

3. Equations against the transient
----------------------------------

The table below compares the equations with the transient for designs/hub8, as printed
by ``suggestsar size specs/hub_8b.toml --out build/hub8``. Energy is per decision, and
the transient figure is the flipping decision at the higher common-mode end, which was the
greatest at every corner.

=========  =========  =========  ========  ==========  ==========  ========
Corner     Delay eq   Delay sim  Ratio     Energy eq   Energy sim  Ratio
=========  =========  =========  ========  ==========  ==========  ========
tt         0.243 ns   0.534 ns   2.19      25.8 fJ     54.3 fJ     2.11
ss         0.442 ns   0.940 ns   2.13      20.7 fJ     43.5 fJ     2.10
ff         0.258 ns   0.563 ns   2.18      20.7 fJ     44.0 fJ     2.12
ss_cold    0.768 ns   1.400 ns   1.82      19.9 fJ     41.0 fJ     2.06
ff_hot     0.205 ns   0.519 ns   2.53      21.0 fJ     48.9 fJ     2.33
=========  =========  =========  ========  ==========  ==========  ========

Both figures miss the agreement factor of 1.5 at every corner, so ``size`` prints one
line for each miss, and the rows ``suggestsar:model:comp_delay`` and
``suggestsar:model:comp_energy`` stand on signoff/pending. A holding decision drew 40.3
to 40.4 fJ at tt, which also lies outside the factor. The equations count the drain and
latch nodes of both sides, the buffer and NOR loads and one 5 fF load at VDD squared. How
the missing energy divides among the SR latch, the ready path, the tail and short-circuit
current was not measured. The StrongARM model is to be improved by the optuna search of
the sizing and is not changed here. At 2 MS/s and nine decisions per conversion, 54.3 fJ
per decision is 1.0 uW, a small share of the 60 uW power limit at tt.

4. Hand checks
--------------

tests/test_comparator.py runs the decision deck on a behavioural stand-in for the
comparator (tests/cases/comparator/standin.spice). Its supply draws 1 uA until 20 ns and
0.5 uA after, so the flipping window must read VDD x 1 uA x 10 ns (12 fJ at 1.2 V) and the
holding window half of that. RDY follows the clock through 100 kohm into the 5 fF load, so
the delay must read 0.5 ns x ln 2 = 0.347 ns. The run gave all three within 1e-4 of these
values at tt and at ss, and the test holds them to 1e-3.
Stand-ins whose OUTP stays high, stays low or does not hold make the run fail.

5. Devices in the layout
------------------------

`signoff extract signoff/sar8.toml sar8_comp` gives 31 transistors against the schematic's 29
while lvs passes. The two extra devices are the input pair's halves. The layout draws each
input device (1.0 um by 0.3 um) as two halves of 0.5 um in parallel, placed ABBA in common
centroid with inn inside, so the extracted netlist holds four 0.5 um devices of length 0.3 um
on INP and INN (X4, X7, X27 and X28 of the run on the commit that adds this section). Netgen
joins parallel devices and compares their total width, so lvs reports 29 devices matched. No
device is drawn twice, and the cell holds no diode.
