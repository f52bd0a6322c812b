Comparator sizing
=================

``sar8_comp`` is a StrongARM comparator with an SR latch on its outputs and a ready output
(RDY). ``suggestsar size`` sizes it on its own layout. The StrongARM equations on ngspice
device tables pick the smallest gate area whose noise and delay meet the allotments at every
sizing corner and crossing, at both ends of the common-mode range. The candidate is then drawn
by the layout generator and extracted by Magic, the wiring capacitance of its nodes goes into
the equations, and the decision deck runs on the extracted netlist. When a drawn delay exceeds
the allotment of 2.0 ns, the equations' delay is scaled by the worst ratio of drawn transient to
equations seen so far and the search is repeated, at most eight times. The common-mode range is
the one that ``size`` computes for the weights, 0.4954 to 0.5010 VDD for hub8 (doc/trellis.rst
section 6).

c_p holds the comparator's input, so the budget and the comparator are repeated until the input
pair comes back the same. Each pass starts from the wiring and the factor of the pass before. In
the run of ``make hub8`` on the commit that adds this section, the first pass drew two
candidates and the second one, and the chosen devices are listed below.

=========  =====  ========  ========  ====
Role       Kind   W (um)    L (um)    ng
=========  =====  ========  ========  ====
tail       nmos   3.0       0.13      2
input      nmos   3.0       0.30      2
latch_n    nmos   2.0       0.13      1
latch_p    pmos   1.5       0.13      1
reset_out  pmos   0.5       0.13      1
reset_int  pmos   0.5       0.13      1
buffer_n   nmos   0.5       0.13      1
buffer_p   pmos   0.5       0.13      1
logic_n    nmos   0.5       0.13      1
logic_p    pmos   0.5       0.13      1
=========  =====  ========  ========  ====

The gate area is 4.53 um² and the delay factor 2.139. The cell measures 12.66 by 17.70 um.
Before this change the comparator was refined on its schematic alone. Its input pair of
1.0 by 0.3 um met 2.0 ns there (0.946 ns at ss) but took 2.173 ns at ss after extraction,
because the wiring more than doubled the capacitance of its nodes.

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

The delay is measured only when RDY has passed half VDD while the clock was high. Otherwise the
run raises ``Undecided``. The refinement then takes the clock's high phase of 5 ns as the
candidate's delay, which is a lower bound and enough to refuse it. The refinement and the
comp_delay bench run only the first decision (6 ns of the deck). The chosen candidate gets the
whole deck once, for its energy.

The figures go into sizes.json beside the equations' figures of the same corner. The
following keys are added per corner.

==================================  =================================================
Key                                 Meaning
==================================  =================================================
``delay_ns_sim_low_cm``, ``_high``  delay of the drawn cell at each common-mode end
``delay_ns_sim``                    the longer of the two
``energy_fj_sim_flip_low_cm`` ...   energy of the drawn cell, flipping and holding
``energy_fj_sim``                   the greatest of the four
``energy_fj``                       the equations' energy, greater common-mode end
==================================  =================================================

The entry also holds ``wiring_ff`` (section 2), ``delay_model_factor``, ``refinements``, the
number of candidates drawn in the last pass, and ``start``, the factor and wiring (in farad,
unrounded) that the last pass began with. tests/test_comparator.py repeats the last pass from
that start and compares the result with the committed entry.

2. Wiring of the drawn cell
---------------------------

src/suggestsar/layout/extract.py runs Magic with the kit's set-up on the candidate's GDS and
extracts capacitance only (``extract no resistance``, ``ext2spice cthresh 0``). The layout
labels the inner nets (rp, rn, dp, dn, an, ap, sr, rb and tail) on their Metal3 lines, so that
the extracted netlist names them. The extraction keeps each device in its own subcell. A flat
netlist (``ext2spice hierarchy off``) gave one device the diffusion of its whole net, for
example as = 9.98 pu on a 0.5 um reset PMOS, and that alone moved the committed comparator's
offset at tt from -0.29 mV (the hierarchical extraction and signoff's both) to -3.69 mV.

The equations take one side's wiring per node, in farad, from the extracted totals. A
differential pair counts its mutual coupling once more, because its two nodes move apart during
the decision. The node groups and the figures of the chosen cell are listed below.

==========  ====================================  ============  ==========================
Wiring      Nets                                  hub8 (fF)     Node of the equations
==========  ====================================  ============  ==========================
drain       dp and dn, with their coupling        3.93          pair's drains
latch       rp and rn, with their coupling        9.61          latch nodes
buffer      an and ap                             5.99          buffer outputs
ready       rb                                    7.68          ready NOR output
output      RDY                                   1.78          added to the 5 fF load
==========  ====================================  ============  ==========================

The figures were compared once with the netlist that signoff extracts, on the comparator as it
was before this change. Signoff's netlist holds 54.05 fF in all, with or without the inner labels,
and a flat run of the script here gave the same total and every net within 0.01 fF of it (OUTP
8.21 fF, rp 6.79 fF, rb 8.06 fF). In the hierarchical netlist the top cell holds 48.78 fF and the
device subcells the rest, so each net's figure is 0.2 to 0.5 fF below signoff's (OUTP 7.83 fF,
rp 6.29 fF, rb 7.68 fF). The equations take the top cell's figures. The coupling of rp and rn is 3.11 fF in
the chosen cell, and that of OUTP and OUTN 3.63 fF. A run with the rp to rn coupling moved to
VSS (half on each node) took 1.13 ns at ss and 1.58 ns at ss cold against 1.24 and 1.78 ns, so
a shield between the two Metal3 lines and Metal2 tracks would gain about a tenth of the delay.
The layout is not changed for it here.

3. Solver settings
------------------

The deck runs at ngspice's default tolerances with a 2 ps step. It was run once against a
reference at a 0.5 ps step and trtol=1, on every sizing corner and both common-mode ends of
designs/hub8 as they then were (0.5 and 0.98 VDD), by ``python3 benches/decision_step/run.py
designs/hub8 --workers 8``. The greatest differences were 0.27 ps in delay, 0.006 fJ in the
energy of a flipping decision and 0.003 fJ in that of a holding one. The same command (with
3 workers) on the ends 0.4957 and 0.5005 VDD gave at most 0.26 ps, 0.006 fJ and 0.003 fJ.
On the netlist that signoff extracts for the chosen cell (parasitics "rc"), ``python3
benches/decision_step/run.py designs/hub8 --netlist NETLIST --workers 2`` gave at most 0.10 ps,
0.029 fJ and 0.028 fJ over every sizing corner and both ends, so the comp_delay bench keeps the
same settings.
The default settings are kept.

4. Equations against the transient
----------------------------------

The table below compares the equations, with the drawn wiring, against the transient of the
drawn cell for designs/hub8, as printed by ``suggestsar size specs/hub_8b.toml --out
build/hub8``. Energy is per decision, and the transient figure is the flipping decision at the
higher common-mode end, which was the greatest at every corner.

=========  =========  =========  ========  ==========  ==========  ========
Corner     Delay eq   Delay sim  Ratio     Energy eq   Energy sim  Ratio
=========  =========  =========  ========  ==========  ==========  ========
tt         0.320 ns   0.706 ns   2.21      84.0 fJ     152.4 fJ    1.81
ss         0.573 ns   1.240 ns   2.17      68.1 fJ     123.1 fJ    1.81
ff         0.331 ns   0.733 ns   2.22      67.5 fJ     121.9 fJ    1.81
ss_cold    0.946 ns   1.779 ns   1.88      66.5 fJ     112.8 fJ    1.70
ff_hot     0.280 ns   0.685 ns   2.45      68.1 fJ     138.0 fJ    2.03
=========  =========  =========  ========  ==========  ==========  ========

Both figures miss the agreement factor of 1.5 at every corner, so ``size`` prints one
line for each miss, and the rows ``suggestsar:model:comp_delay`` and
``suggestsar:model:comp_energy`` stand on signoff/pending. A holding decision drew 123.6 fJ at
tt. The equations count the drain and latch nodes of both sides, the buffer and NOR loads with
their wiring and the RDY load at VDD squared. The SR latch's outputs, whose wiring is 8.2 fF
each, are not in them. The StrongARM model is to be improved by the optuna search of the
sizing. At 2 MS/s and nine decisions per conversion, 152.4 fJ per decision is 2.7 uW, a
small share of the 60 uW power limit at tt.

5. Hand checks
--------------

tests/test_comparator.py runs the decision deck on a behavioural stand-in for the
comparator (tests/cases/comparator/standin.spice). Its supply draws 1 uA until 20 ns and
0.5 uA after, so the flipping window must read VDD x 1 uA x 10 ns (12 fJ at 1.2 V) and the
holding window half of that. RDY follows the clock through 100 kohm into the 5 fF load, so
the delay must read 0.5 ns x ln 2 = 0.347 ns. The run gave all three within 1e-4 of these
values at tt and at ss, and the test holds them to 1e-3.
Stand-ins whose OUTP stays high, stays low or does not hold make the run fail, and one whose
RDY passes half VDD only after the clock has fallen is undecided. tests/test_comparator.py
also holds the wiring groups of section 2 against a small extraction worked out in the test,
and the refinement against stand-in delays just at and just past 2.0 ns.

6. Devices in the layout
------------------------

`signoff extract signoff/sar8.toml sar8_comp` gives 31 transistors against the schematic's 29
while lvs passes. The two extra devices are the input pair's halves. The layout draws each
input device (3.0 um by 0.3 um, two gates) as two halves of 1.5 um in parallel, placed ABBA in
common centroid with inn inside. Netgen joins parallel devices and compares their total width,
so lvs reports 29 devices matched. No device is drawn twice, and the cell holds no diode.

The drains of the pair are not equally loaded at every size. In the chosen cell dp carries
3.75 fF and dn 4.01 fF of wiring in the flat extraction, because the tail rail S2 that shields
inn's drain rail was set to match dp and dn at the earlier size of 1.0 um. An input pair of
4.0 by 0.2 um, drawn and extracted the same way, showed an offset of -1.11 mV at tt against
-0.29 mV for the earlier cell, both on the first decision at 0.5 VDD. The comp_noise bench of
the signoff run on the commit that adds this section found the chosen cell's offset at -1.95 mV
(tt), -1.81 mV (ss) and -1.71 mV (ff), about 0.23 LSB, where the earlier cell gave -0.27 mV at
ss. A 0.5 LSB input is still decided right at every corner, and an offset that does not move with
the code shifts the whole transfer without bending it.

7. Delay after extraction
-------------------------

benches/comp_delay runs the first decision of the deck on the netlist that signoff extracts
with parasitics "rc", at both common-mode ends, and prints the worse delay. The comp_delay row
of goals.toml holds it at the comparator's allotment. ``size`` writes the drawn transient of
section 1 into predictions.toml, and the agreement step holds it against the bench. The figures
of ``signoff run signoff/sar8.toml`` on the commit that adds this section are listed below.
Signoff's corners are tt, ss and ff, so the crossings were run once outside CI, on signoff's
netlist of the same run, by the solver check of section 3.

=========  ===================  ==================  ======
Corner     signoff's RC (ns)    size, drawn (ns)    Ratio
=========  ===================  ==================  ======
tt         0.639                0.706               1.11
ss         1.120                1.240               1.11
ff         0.660                0.733               1.11
ss_cold    1.592                1.779               1.12
ff_hot     0.616                0.685               1.11
=========  ===================  ==================  ======

Every corner and crossing meets the allotment of 2.0 ns after extraction. The energy of a
flipping decision on signoff's netlist was 138.6 fJ at tt against 152.4 fJ on ``size``'s.

The transient on ``size``'s capacitance-only extraction runs about 10 % slower than the one on
signoff's RC extraction. The earlier comparator showed the same at ss (2.359 against 2.173 ns)
and the flat extraction of section 2 only 2 % (2.218 ns). Why the hierarchical netlist is slower
was not found. The sizing keeps that margin. The bench took 12.9 CPU-s at ss.
