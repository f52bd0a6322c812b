.. ----------------------------------------------------------------------
.. design_review.rst  plan review findings and their cover
.. ----------------------------------------------------------------------

Design review of sar8
=====================

1. Findings of the first review
-------------------------------

Before design work the plan was read against the hub team's request by reviewers who had no part
in it. Each finding below was shown by a worked case. The last column names the test or run that
covers it today, or says "not covered yet" with the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 2.38 um cap_cmim unit gets 1.26 um of TopMetal1 from the PCell and fails TM1.a.
     - serious
     - Smallest unit 2.40 um, derived from the drawn PCell, never typed in.
     - Superseded by R25. The floor of 2.40 um was measured on the bare PCell, whose pad alone
       fails TM1.a below it. In the array every pad lies under a TopMetal1 sheet that is drawn
       at least TM1.a wide, so the floor now comes from MIM.a, MIM.f and the grid (1.145 um).
       The bare pad's failure is still tested (tests/test_mimfloor.py, pad_legal false at
       1.145 um), and a TopMetal1 shape under TM1.a is refused by the array generator
       (tests/test_cdac_rules.py).
   * - R2
     - A redundant weight on 2^7 units plus c_p makes the DAC reach about 0.92 VDD, so a
       -0.5 dBFS tone referred to VDD clips (SNDR 37 to 43 dB).
     - serious
     - Eight weights summing to 127 units, LSB = VDD/(128 + c_p), full scale 256 LSB.
     - Partly. sar8_comp's sizing and the comp_noise bench use LSB = VDD/(128 + c_p) with
       c_p predicted from the drawn array, the comparator's input and the switch stand-in,
       12.406 units at ff (R26, tests/test_comparator.py, test_conditions_by_hand). The weights
       sum to 127 units (tests/test_trellis.py, test_sar8_weights). The full-scale sndr case is
       not covered yet (sndr bench).
   * - R3
     - CLKS high for 250 ns leaves too little time for nine cycles, and D is valid for only
       4 ns before CLKS clears it.
     - serious
     - CLKS high 100 ns +- 10 ns, D8 to D0 latched at DONE and held, an unfinished
       conversion gives no DONE.
     - Not covered yet. The timing bench and the RTL test of sar8_logic.
   * - R4
     - With monotonic switching the comparator common mode rises from 0.54 V to about
       1.06 V at ss, which doubles the noise against a judgement at VDD/2.
     - serious
     - comp_noise is run at every common mode a conversion reaches and the worst is kept.
     - Superseded by constant common-mode switching (R11). size computes the common mode of
       every comparison from the weights, 0.4957 to 0.5005 VDD with three spreads of the
       halves' mismatch, and sizing and the comp_noise bench run at both ends
       (doc/trellis.rst section 6, doc/comp_noise.rst section 8).
   * - R5
     - Carry codes at binary major carries miss the codes where non-binary weights flip.
     - serious
     - Carry codes from the design's weights through the trellis model.
     - The carry-code finder of the trellis model gives 128, 72 and 184 for the draft set and
       is checked on a hand-worked set (tests/test_trellis.py), and size writes the design's
       carry codes. The carry bench that uses them is not built yet.
   * - R6
     - On 2 cores the plan's budgets sum to about 75 min before install, tests and checks.
     - serious
     - make check budgeted at 100 CPU-minutes, with per-bench budgets.
     - CI time on 8 and 2 cores in each closing note. With sar8_comp and the budget step,
       .ci/run took 302 s on 8 cores and 355 s on 2 cores (taskset) on a clean clone, and
       comp_noise cost 2.9 CPU-minutes for three corners against its budget of 3.
   * - R7
     - A yield row that re-runs every binding bench per sample costs 950 CPU-minutes.
     - serious
     - Per-sample stand-ins at 5 s a sample.
     - Not covered yet. The yield bench.
   * - R8
     - With the comparator at 0.3 LSB the 64-point SNDR falls under 45 dB in 1 to 4 % of
       runs, and a trnoise check by rms reads 0.82 of the amplitude.
     - moderate
     - The comparator gets at most 0.2 LSB at ss, trnoise is sized and checked by density,
       and noisy benches take enough decisions.
     - Sizing works to 0.2 LSB at every corner. The noise_sizing row compares densities, and
       the five-run spread of comp_noise is in doc/comp_noise.rst. suggestsar budget gives the
       comparator 0.2 LSB and derives 0.2497 LSB for all non-quantisation noise from the sndr row
       plus its margin (R20).
       A 64-point FFT simulation (tests/test_budget_core.py) gave 47.9 dB mean at 0.2 LSB, not
       the 48.9 dB stated in the finding (doc/budget.rst).
   * - R9
     - An optuna batch that follows the core count gives different sizes.json on 2 and 8
       cores.
     - moderate
     - Fixed batch size K in the specification.
     - Not covered yet. The first cut of sar8_comp has no optuna search (an ordered
       enumeration, so it does not depend on the core count). The 2 and 8 worker test comes
       with the search.
   * - R10
     - The MSB and tail faults re-run long benches after a rebuild, 40 to 44 CPU-minutes.
     - moderate
     - Linearity at 2 s a sample and timing at 1 min a corner.
     - Partly. The linearity bench takes 0.75 CPU-s a sample (120 samples in 90 CPU-s, doc/cdac.rst
       section 8). In a whole `signoff run` on 6 cores the faults check took 66 s with msb_halved
       rebuilding, re-extracting and rerunning spec:dnl. Run with --only faults, it also reran the
       clean copy's whole spec check and took 254 s. The tail fault is not built yet.

2. Cases from the second review
-------------------------------

The second review worked four more cases through the plan (D1 to D4 in the review). Each held on
reading. The table below gives the part that covers each, and D1 to D3 stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 27 28

   * - No.
     - Failing case
     - Rule for the part
     - State
   * - D1
     - An early DAC step that has not settled moves a code transition by 0.8 LSB, yet the
       carry bench reads the settled residue and reports a DNL near zero.
     - The carry rows take DNL and INL from the inputs at which the corrected code changes,
       and inputs 0.25 LSB either side of each carry must give the right code.
     - Not built yet (carry bench).
   * - D2
     - The mid-scale transition is decided only at VDD/2 and its neighbours near VDD, so an
       offset that moves by 5 mV between these common modes gives 0.6 LSB of DNL, and no
       binding row sees it.
     - Offset at each comparison's common mode is measured on mismatch samples of the
       extracted comparator and applied in the linearity loop and the redundancy check.
     - The plan changed to constant common-mode switching (R11 below), which keeps every
       comparison within 0.4957 to 0.5005 VDD. The offset study at the old ends measured
       3.6 LSB sigma of offset change at ss, and over the new range on the same 20 samples
       0.024 LSB sigma, worst 0.061 LSB, one step of the bench (doc/comp_offset.rst section 5).
       The linearity loop leaves the offset out, because an offset that is the same at every
       comparison changes neither DNL nor INL and the change is below 0.05 LSB (doc/cdac.rst
       section 8). The extracted cell over the new range stands on signoff/pending.
   * - D3
     - The output word is latched on the DONE edge, so the hub may capture the old word, and a
       late conversion leaves DONE high for 2 ns only.
     - D8 to D0 are latched from an internal end signal, DONE rises once all nine are
       stable and is cleared when CLKS falls. The timing bench checks both.
     - Not built yet (sar8_logic, timing bench).
   * - D4
     - 640 clock periods at 0.8 s each cost 8.5 CPU-minutes a corner for the flip-flops
       alone, past the 8 allowed.
     - A draft loop with noise is timed before the logic is designed, and sndr injects the
       comparator noise as seeded values held for about one comparison.
     - Answered for the draft. benches/loop_draft times the loop with one seeded noise value
       a comparison (doc/loop_cost.rst). Noise from trrandom was tried first and set aside,
       because its breakpoints cost steps and its held values moved with the comparator's
       clock edge (doc/loop_cost.rst section 5). The sndr bench is not built yet.

3. Cost of the conversion loop
------------------------------

A draft of the whole loop priced the loop benches before the logic was designed (case D4 and
findings R15 to R19). The project's own draft is measured in doc/loop_cost.rst, which gives the
runs behind every figure below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - At its first correct solver setting a conversion of a 1035-transistor draft cost
       80 CPU-s, so 64 conversions took 85 CPU-minutes a corner.
     - serious
     - Logic under 400 transistors with the decision registers as outputs and no flip-flops,
       and each conversion simulated from sampling to DONE plus 10 ns.
     - The draft logic maps to 384 transistors of set-reset latches without flip-flops
       (tests/test_logic_netlist.py holds it under 400). benches/loop_draft simulates the
       compressed span and checks it against whole 500 ns periods. P is given for tt and ss in
       doc/loop_cost.rst. P of the extracted sar8 loop comes with the sar8 top level.
   * - R16
     - With ngspice's default trtol and a 1 ns or 0.2 ns maximum step the StrongARM settled the
       wrong way, and runs stopped with "timestep too small".
     - serious
     - Every loop bench's solver setting is checked once against a finer reference on the same
       conversions.
     - The draft's study at tt and ss against a 0.02 ns, trtol=1 reference (doc/loop_cost.rst
       section 3) reproduces both faults and picks the setting. The sndr, carry and timing
       benches repeat the check when they are built.
   * - R17
     - Logic under 450 transistors and the shorter span bring a conversion to about 40 CPU-s,
       not 10, and the loop benches to 156 minutes on 2 cores.
     - serious
     - Loop benches priced by P with a goal of 12 CPU-s, and 38 CPU-s as the limit that keeps CI
       under 120 minutes on 2 cores.
     - P of the draft at the chosen setting is measured (doc/loop_cost.rst section 4). It misses
       12 CPU-s and stands on signoff/pending with its figure and what would reach the goal.
   * - R18
     - Every run pays 4 to 13 s of set-up and an unboosted first conversion, carry needs 15 runs
       of bisection, and the table had no margin.
     - serious
     - Runs start in the hold phase from initial conditions, carry converts two probes per
       transition and bisects only a moved one.
     - The draft starts in the hold phase with the latches set by .ic, so its first conversion
       is a normal one. The set-up CPU per run is in doc/loop_cost.rst section 4. The carry
       bench is not built yet.
   * - R19
     - The faults line was below its own count, because the MSB fault re-extracts the arrays and
       reruns 120 linearity samples and the tail fault reruns timing.
     - serious
     - Faults other than the tail fault budgeted at 8 CPU-minutes, the tail fault priced with
       the loop benches.
     - Partly. With msb_halved the faults check took 66 s on 6 cores in a whole signoff run
       (R10 above). The tail fault is not built yet.

4. Review of the constant common-mode change
--------------------------------------------

The offset study behind D2 changed the switching of the arrays, and one reviewer then read the
changed plan. The findings are listed below with their cover.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Monotonic switching decides mid-scale at VDD/2 and its neighbours near VDD, and the
       offset moved by 3.9 LSB sigma between these, so DNL at 1.08 V would exceed 0.5 LSB on
       most dies.
     - serious
     - Seven even weights split into halves reset to VDD and VSS, a last weight of one unit,
       and every comparison's common mode computed by size.
     - The weights are even but the last (tests/test_trellis.py, and the check of
       suggestsar trellis --check). core/loop.py computes the common mode of every comparison
       and its spread, checked against a hand calculation, an ngspice transient of an
       ideal-switch array and a Monte Carlo (tests/test_common_mode.py). The computed common modes stay within half
       an LSB plus the halves' mismatch (doc/trellis.rst section 6). The offset study over that
       range moved the offset by 0.024 LSB sigma on 20 samples at ss (doc/comp_offset.rst
       section 5), so the linearity loop leaves it out (doc/cdac.rst section 8).
   * - R12
     - Carry transitions bisected on real conversions cost 17 CPU-minutes for three corners,
       and nine output latches add about 160 transistors.
     - serious
     - Carry counted in conversions with brackets from the trellis prediction, one run a
       round. Decision registers double as outputs.
     - Partly. The carry codes come from the trellis model (doc/trellis.rst section 5), and the
       draft logic has no output latches (doc/loop_cost.rst). The carry bench and its CPU are
       not built yet.
   * - R13
     - Halving the MSB of 62, 32, 16, 8, 4, 2, 2, 1 leaves 31 units, which cannot form two
       halves, so the fault stops in layout and spec:dnl never catches it.
     - moderate
     - The patch makes each MSB half floor(W1/4) units.
     - The fault msb_halved (tests/faults/msb_halved.patch) makes each half of the 64-unit MSB
       16 units in the weight table and shrinks the grid to match, so the copy draws and passes
       lvs. signoff run reports it caught by spec:dnl alone (doc/cdac.rst section 8).
   * - R14
     - The literal binary table 64, 32, 16, 8, 4, 2, 1 has seven weights and can be refused as
       bad input before any redundancy is computed.
     - moderate
     - The patch writes 64, 32, 16, 8, 2, 2, 2, 1, and the check must exit 1 naming step 1.
     - The fault plain_binary (tests/faults/plain_binary.patch) in signoff/sar8.toml. The
       faults check of signoff run applies it to a copy and requires suggestsar trellis
       --check to exit 1 and print "step 1 (64)", and tests/test_trellis.py runs the same
       table against the committed design.

5. Review of the noise bench and the budget
-------------------------------------------

Findings R20 to R24 of the design review concern the budget, the comparator noise bench and the
sampling switch. All five are covered, as listed below. R22 and R23 are held on the schematic of
sar8_bootsw until its layout exists.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The split was circular, with the comparator the remainder after sampling and sampling the
       remainder after the comparator. At ss the stated 60 dB for the sampled values came only
       from the old set total of 0.22 LSB.
     - serious
     - One order: the total from the sndr row plus its margin, the margin covering two standard
       deviations of one 64-point FFT, the comparator at its cap of 0.2 LSB, kT/C from the unit
       and the array, and the remainder split equally in power between sampling and DAC
       settling. A share below 0.05 LSB rms is refused.
     - budget derives 0.2497 LSB in all, a remainder of 0.1476 LSB at ss and 0.1044 LSB a share,
       so the sampled values of a full-scale sine must reach 58.76 dB (doc/budget.rst section 1).
       tests/test_budget.py holds each derived allotment of hub8 against its closed form
       (test_hub_derived_allotments_by_hand) and refuses the share_floor case, whose sndr row of
       45.6 dB leaves less than 0.05 LSB a share.
   * - R21
     - A 6 % standard error on comp_noise needs about 800 decisions a corner, 8 to 19 CPU-minutes
       for three corners at 0.2 to 0.3 CPU-s a decision, and two corners 0 to 19 % apart cannot
       be ranked at any affordable count.
     - serious
     - Standard error at most 10 % a corner (about 300 decisions), 4 CPU-minutes, printed
       beside the figure. Corners closer than 3 sqrt(2) standard errors tie in the ranking test.
     - benches/comp_noise clocks its decisions in trains with seeded noise windows and stops at
       10 %: 8.6 to 9.3 % with 280 to 360 decisions and 3.9 CPU-minutes for three corners in
       signoff run (doc/comp_noise.rst section 9). The agreement step ties corners within their
       standard errors (tests/test_agreement.py, test_ranking_with_standard_errors).
   * - R22
     - The kit rates every sg13_lv terminal pair at 1.6 V, and the boosted gate reaches about
       2.3 V at tt with its bulk at VSS, so a bound on every pair leaves no feasible trial.
     - serious
     - \|Vgs\|, \|Vgd\| and \|Vds\| at most 1.6 V in every phase, and gate-to-bulk above it
       only while the channel is inverted, named in the bench with its reason.
     - tests/test_sampling.py: Vgs exactly at 1.6 V passes and one ulp past fails
       (test_gate_source_exactly_at_the_rating_passes_and_one_ulp_past_fails), 2.3 V gate-to-bulk
       passes in inversion and fails outside it (test_gate_bulk_counts_outside_inversion_only).
       The ratings are read from the kit's model card. The chosen switch reaches 1.581 V and
       1.560 V gate-to-bulk outside inversion at tt, inside both goals. The drain junction of
       the guard device reaches 2.16 V against the kit's VDB_MAX, which the review's rule does
       not name (doc/bootsw.rst section 5, on signoff/pending).
   * - R23
     - The sampled charge flows through the bottom-plate drivers too, so a bench of switch and
       array alone passes a switch that leaves 2.8 LSB after 90 ns.
     - serious
     - The budget splits the sampling time constant between the switch and the drivers in reset.
     - The switch_tau_share default of 0.5 gives the switch 5.77 ns (17.74 kohm at ss) and the
       drivers 5.77 ns of the 11.53 ns that a full-scale step to 0.1044 LSB allows in 90 ns
       (test_hub_derived_allotments_by_hand). The sampling bench holds every bottom-plate port
       through a resistor at the drivers' largest time constant (tests/test_sampling.py,
       test_deck_holds_the_drivers_and_both_switches), and the chosen switch leaves 0.0099 LSB
       at ss after the step in signoff run, against the goal of 0.1044 LSB (doc/bootsw.rst
       section 4).
   * - R24
     - A set [allot] value was checked only against the rows. A comparator allotment of 0.25 LSB
       left a negative sampling share, and a common-mode window of 0.5 VDD excluded the last
       comparison.
     - moderate
     - A set value is refused, exit 2 and one line naming [allot].KEY, when it cannot meet the
       rows, when a remainder it feeds falls to zero or below, or when its window misses the
       span the design needs.
     - tests/test_budget.py refuses the comparator_quarter case ([allot].comparator_noise_lsb
       leaves no remainder), a total that misses the sndr row, a margin short of the FFT spread,
       shares set beyond the remainder or below the floor, and a logic delay that leaves no
       DAC time. The only window keys, common_mode_low and common_mode_high, are refused by name
       (the window case), because size computes the common mode of every comparison.

6. Review of the unit floor
---------------------------

Findings R25 to R27 of the design review concern the unit's floor, the top-plate parasitic and the
array's pitch. All three are covered, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The floor of R1 came from the bare PCell, so sar8_cdac held 1.155 pF a side where the kit
       allows about 0.28 pF at tt.
     - serious
     - The floor follows from MIM.a, MIM.f and the grid, read from the kit's rule file, and
       every TopMetal1 shape over a pad is drawn at least TM1.a wide.
     - tests/test_mimfloor.py refuses 1.140 um by MIM.f, accepts 1.145 um and refuses a rule
       file without Mim_f. tests/test_cdac_rules.py refuses a TopMetal1 strip one grid step
       under TM1.a and the bare 1.145 um pad. The array at 1.145 um (0.2752 pF a side at tt)
       passes drc, lvs and pex in signoff run, and dnl and inl are met on 120 samples with
       0.273 and 0.244 LSB at worst (doc/cdac.rst sections 6 and 8).
   * - R26
     - At the floor c_p comes to 7 to 11 units, against the allotment of 4 that the LSB, the
       comparator's goal and kT/C used.
     - serious
     - size predicts c_p from the drawn top plate, the comparator's input and the switch's off
       capacitance, and [allot].top_plate_units is refused.
     - size predicts 12.406 units at ff, 5.615 fF of it from the comparator's 3.0 by 0.3 um
       input pair (doc/cdac.rst section 6.2). The agreement step holds the arrays' share,
       18.45 fF predicted, against 21.71 fF from the linearity bench on the extracted arrays
       (ratio 0.85, within 1.5). tests/test_budget.py compares c_p from a
       stand-in with its closed form and refuses a c_p that does not settle, and
       tests/test_spec.py refuses the key.
   * - R27
     - With pads drawn TM1.a wide, TM1.b between the top plate and the ring sets the pitch, and
       a strip run into the ring shorts the top plate to VSS.
     - moderate
     - The top plate's TopMetal1 stops TM1.b short of the ring's VSS TopMetal1, and the
       generator computes the pitch from the rules that bind.
     - The pitch is 2.905 um, set by TM1.b at the ring (tests/test_cdac_rules.py compares three
       of the four bounds with sums of the PCell's shapes and the rules), and the array passes
       drc and lvs in signoff run (doc/cdac.rst section 3). The cell is 5124 um² against
       7662 um² at 2.40 um.

7. Findings after layout
------------------------

The finding below came from the extracted comparator.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - Sized on its schematic, sar8_comp took 2.173 ns at ss after extraction, over its 2.0 ns.
     - serious
     - Each candidate is drawn and extracted before its delay counts.
     - comp_delay row, 1.120 ns at ss (doc/comp_sizing.rst section 7).
