.. ----------------------------------------------------------------------
.. loop_cost.rst  draft conversion loop and the price of a conversion
.. ----------------------------------------------------------------------

Draft conversion loop and the price of a conversion
===================================================

The loop benches (sndr, carry, timing and the tail fault) convert at transistor level, so P, the
CPU time of one conversion, sets their cost. benches/loop_draft measures P on a draft of the
whole loop before sar8_logic is designed. The goal is P at most 12 CPU-s. The draft is not a
signed-off block, and its bench gates nothing in CI. It runs with ``make loop-draft`` or with
``benches/loop_draft/run.py`` directly, one ngspice thread a run.

1. The draft loop
-----------------

The draft holds every block of sar8 at transistor level. Its parts are listed below with their
PSP transistor count, as the bench counts them.

===================  ==========  ===================================================================
Block                PSP         Source
===================  ==========  ===================================================================
sar8_comp            29          designs/hub8/sar8_comp.spice (extracted netlist in section 4.3)
draft logic          384         sar8_logic_draft.v mapped by Yosys onto 75 sg13g2_stdcell cells
drivers              88          30 kit-transistor inverters, a second stage on each low half
two switches         22          bootsw.spice, one bootstrapped NMOS switch a side, 8 boot units
two arrays           0           256 cap_cmim units of 2.40 um, one instance a unit
total                523
===================  ==========  ===================================================================

The arrays switch with a constant common mode on the draft weights 56, 32, 16, 10, 6, 4, 2, 1.
Each even weight is split into a half reset to VDD and a half reset to VSS on both sides, the
last weight is one unit reset to VDD, and one unit on each side never switches. Driver widths
are 0.1 um of NMOS a unit (0.3 um at least) and 2.5 times that of PMOS. They are draft values,
and sar8_capdrv will be sized from the budget's driver allotment.

The logic is asynchronous. The comparator clock is the NOR of FORCE, the ready signal after two
delay cells and DONE, so each decision resets the comparator and the next comparison starts two
delay cells after the ready signal falls. That time is the DAC's settling time. Step s decides
register D(9-s). Its window opens when step s-1 has decided and a two-latch parity has turned
on the late ready copy, so one ready pulse can never set two steps. Every state bit is a
cross-coupled NOR latch of a21oi, a221oi, nor2 and nor3 cells. The signals are listed below.

==========  ================================================================================
Signal      Function
==========  ================================================================================
CLKS        sampling clock, high for 100 ns
FORCE       CLKS or CLKS delayed by one delay cell, holds the drivers at their reset levels
RST         CLKS low and the delayed CLKS high, clears D8 to D0 and DONE
CMPCLK      comparator clock
D8 to D0    decision registers, held from the decision until the next conversion starts
DRVP, DRVN  gated decisions one and zero of steps 1 to 8, low while FORCE is high
DONE        the ninth step's decided flag, high until CLKS falls
==========  ================================================================================

The Verilog instantiates the cells, because the latches are combinational loops that abc
cannot map. synth.tcl reads the kit's Liberty, checks and flattens the design and writes a JSON
netlist, which src/suggestsar/logic/netlist.py turns into a SPICE subcircuit in the kit's port
order.

2. Testbench
------------

Each run starts in the hold phase. The latches are set by .ic to the state after a finished
conversion (every step decided, DONE high) and ngspice finds the rest of the operating point, so
the boot capacitors are charged and the first conversion is a normal one. The control section
stops at every DONE, moves CLKS so that it rises 10 ns later and stays high for 100 ns, and runs
on. The input is a full-scale sine of bin 31 of 64 at 2 MS/s, 0.5 dB below the 256 LSB full
scale. Its phase is moved after each DONE, while both switches are open, so that every sampled
value is that of the coherent 2 MS/s record. With whole periods the same deck moves CLKS by
500 ns instead and the phase does not move.

The comparator noise is one seeded value a comparison, drawn by numpy from the run's seed with
the predicted comp_noise sigma (designs/hub8/predictions.toml: 0.116 LSB at tt, 0.142 LSB at ss).
A behavioural source adds it in series with the P input, weighted by the decided flags of the
steps before and after, so it is held from before the clock edge until after the decision. The
values read back at the comparisons are within about 1 % of the drawn ones, because the flags
do not reach the rails exactly.

The post script (src/suggestsar/characterise/conversions.py) reads the differential top-plate
voltage at every rising edge of CMPCLK and D8 to D0 1 ns after DONE. The code is twice the
weighted sum of D8 to D1 plus D0. The LSB is fitted to the DAC steps seen between comparisons,
and the ideal code is the floor of the sampled difference over the LSB plus 128. A run fails
when a conversion gives no DONE before the next sampling phase ends, when it has other than
nine comparator clocks, when a register sits between 0.3 and 0.7 VDD, or when a code lies more
than one LSB from the ideal code.

3. Solver study
---------------

Each setting converted the same 16 samples of the record at tt and at ss, with the same noise
values, and was compared with a reference at a 0.02 ns maximum step and trtol=1. A setting
matches when every code equals the reference's and every top-plate residue lies within 0.1 LSB
of it. P below is the CPU time of the whole ngspice process over 16, set-up included, with eight
runs in parallel on 8 cores. The run was
``benches/loop_draft/run.py study designs/hub8 --workers 8 --conversions 16 --settings ...``,
and its records are in build/loop_draft/study.json. The compressed deck has changed since only
in the order of the commands at each stop. The table gives for each corner P in CPU-s, the
conversions whose code differs and the greatest residue difference in LSB.

=======================  =========  =====================================  =====================================
Setting                  Options    tt                                     ss
=======================  =========  =====================================  =====================================
reference, 0.02 ns       trtol=1    P 47.1                                 P 50.7
0.05 ns                             P 20.2, codes equal, 0.058, matches    P 22.6, codes equal, 0.029, matches
0.1 ns                              P 11.9, conversion 6, 31.9             P 13.4, codes equal, 0.071, matches
0.2 ns                              P 9.5, 13 conversions, 63.9            P 9.0, conversion 1, 8.0
1 ns                                stopped                                stopped
0.2 ns                   trtol=1    P 17.2, codes equal, 0.041, matches    P 17.2, codes equal, 0.044, matches
1 ns                     trtol=1    P 15.9, conversion 6, 0.046            stopped
0.05 ns                  gear       P 21.4, conversion 6, 0.082            P 23.0, codes equal, 0.042, matches
1 ns                     gear,      stopped                                P 19.0, codes equal, 0.019, matches
                         trtol=1
1 ns                     gear,      P 17.0, codes equal, 0.052, matches    P 15.4, conversion 0, 2.0
                         trtol=2
=======================  =========  =====================================  =====================================

Two kinds of failure were seen.

- A wrong decision. A residue difference of a whole weight (2, 8, 32 or 64 LSB) means that one
  comparison went the other way and the later steps corrected it, as design review R16 found.
  At 0.2 ns and the default trtol 8 of the 16 codes at tt lie more than one LSB from the ideal
  quantiser.
- A stopped run. All four stopped runs used a 1 ns maximum step and ended with "Timestep too
  small" at the sampling input (node inp), after which no DONE came and the post script counted
  too few conversions. The loop state at that instant was not examined.

Conversion 6 at tt is the hardest case of the record. Its last comparison sees 0.011 LSB
including the noise, so a residue error of a few hundredths of an LSB turns its last bit. Two
settings (1 ns with trtol=1, and gear at 0.05 ns) differ from the reference there alone, with
every residue within 0.1 LSB.

The setting chosen for the loop benches is a 0.05 ns maximum step with ngspice's other
defaults, the setting of the plan's second draft. It matched at both corners here and in the
run before the last change of the bench, in which CLKS was a smooth source without breakpoints
(build/loop_draft/tanh_clks).
The 0.2 ns, trtol=1 setting matched both corners at 17.2 CPU-s in this run, but in that earlier
run it turned the last bit of conversion 6 at tt, so it is not taken.

4. Price of a conversion
------------------------

4.1 Chosen setting
~~~~~~~~~~~~~~~~~~

At the chosen setting P is 20.2 CPU-s at tt and 22.6 CPU-s at ss, with the comparator noise
injected (section 3's run). Both miss the goal of 12 CPU-s and lie under the 38 CPU-s that keeps
CI under 120 minutes on 2 cores. The figures below come from ngspice's own accounting (rusage)
of the same runs, per conversion.

=====================================  ==========  ==========
Figure                                 tt          ss
=====================================  ==========  ==========
P, CPU-s                               20.2        22.6
transient analysis, CPU-s              20.0        22.5
accepted time points                   2676        2948
of which with CLKS high                2000        2000
Newton iterations a point              2.57        2.63
device evaluation, share of transient  89 %        89 %
device evaluation, ms an iteration     2.60        2.58
CLKS fall to DONE, longest, ns         23.7        37.5
=====================================  ==========  ==========

Device evaluation is about 5 us a PSP instance and iteration, so the transistor count sets the
price of every point. Two thirds to three quarters of the points fall in the 100 ns of
tracking, where the 0.05 ns step and not the circuit sets the step. The set-up of a run
(parsing and the operating point) took 1.7 to 3.2 CPU-s, paid once a run. The eight runs shared 8 cores, and P with
fewer parallel runs was not measured.

4.2 Transistors by block
~~~~~~~~~~~~~~~~~~~~~~~~

The logic holds 73 % of the PSP instances. Its cells are listed below.

=============================  =====  ===========
Cell                           Count  Transistors
=============================  =====  ===========
sg13g2_nor2_1                  34     136
sg13g2_a21oi_1                 21     126
sg13g2_nor3_1                  10     60
sg13g2_dlygate4sd3_1           3      24
sg13g2_a221oi_1                1      10
and2, or2, nor2b               3      18
buf_1, buf_2, inv_1            3      10
=============================  =====  ===========

4.3 Comparator as extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same 16 conversions were run with the comparator that ``signoff extract`` writes from
sar8_comp's layout (31 devices with its parasitic R and C), by
``benches/loop_draft/run.py cost designs/hub8 --setting step50p --conversions 16 --comparator
build/extracted/sar8_comp.spice``, two runs beside six others on 8 cores. Every code lies within
one LSB of the ideal quantiser. The results are listed below.

=============================================  ==========  ==========
Figure                                         tt          ss
=============================================  ==========  ==========
P, CPU-s                                       21.6        25.5
accepted time points a conversion              2813        3191
CLKS fall to DONE, longest, ns                 30.9        49.7
codes unlike the schematic comparator's        2 of 16     1 of 16
=============================================  ==========  ==========

The extracted comparator is slower, so the conversion phase takes more points and P rises by
7 % at tt and 13 % at ss. The codes that differ do so by one LSB, as different decisions near a
transition do. Its solver setting was not checked against a reference.

5. Compressed span
------------------

The compressed span was checked against whole 500 ns periods by
``benches/loop_draft/run.py span designs/hub8 --workers 4 --conversions 4 --setting step50p``.
The first four samples of the record were converted both ways at tt and at ss with the same
noise values. The results are listed below.

=======  ==========  ===================  ===================  =========================
Corner   Codes       Greatest residue     P, compressed        P, whole periods
                     difference
=======  ==========  ===================  ===================  =========================
tt       equal       0.041 LSB            18.4 CPU-s           46.7 CPU-s
ss       equal       0.016 LSB            21.6 CPU-s           47.7 CPU-s
=======  ==========  ===================  ===================  =========================

Power was not compared, because the draft bench does not compute it yet. The sndr bench must
make that check once, as the plan asks.

6. Noise from trrandom
----------------------

The plan injects the comparator noise with trrandom. The first two rounds of the study did so,
with a gaussian trrandom source of 1 ns steps held through each decision by a switch that
CMPCLK opened (runs kept in build/loop_draft/trrandom). Two faults were measured.

- A trrandom source sets a breakpoint at every new value. At 0.05 ns and the default trtol a
  conversion took 3317 accepted and 125 rejected time points at tt with it, against 2676 and
  none with the noise set per comparison, 24 % more points.
- The held value depends on the instant of the comparator's clock edge. A setting whose codes
  and residues matched the reference (gear, 1 ns, trtol=1, residues within 0.007 LSB at tt)
  still held values up to 0.43 LSB apart at tt and 0.53 LSB at ss at a few comparisons, while
  most held values agreed within 1 uV. Each new value starts at a fixed time, so a clock edge
  that moves across such a time takes the next value. A solver setting then cannot be compared
  with its reference, and an sndr run whose timing moves also changes its noise. The single
  comparisons were not traced further.

The plan records that trrandom repeats between runs of one deck under .option seed, which was
not tested here. Its values follow the time axis, not the comparisons. The draft therefore sets one seeded value a
comparison (section 2), which costs no breakpoint and follows the comparison index. The sndr
bench should do the same.

7. Loop benches and CI
----------------------

Section 7 of the plan prices the loop benches at about 264 conversions. With the ss figure of
22.6 CPU-s for every corner (ff was not measured), the figures below follow. The runs' set-up
adds about 2 to 3 CPU-s a run.

==============================  ============  ==================================
Item                            Conversions   CPU-minutes
==============================  ============  ==================================
sndr, a corner                  64            21.6 at tt, 24.1 at ss
carry, a corner                 about 18      6.8
timing, a corner                3             1.1
loop items, 3 corners           about 264     99
non-loop items (plan)                         50
make check                                    about 150
==============================  ============  ==================================

make check would take about 150 CPU-minutes, about 75 minutes on 2 cores and about 19 minutes on
8 cores if every run can be spread over the cores, against the plan's 103 CPU-minutes and 58
minutes on 2 cores. It stays under the hard limit of 120 minutes on 2 cores. The sndr bench must
split each corner into several runs to use 8 cores, which costs one set-up a run.

8. What would reach 12 CPU-s
----------------------------

The tracking phase needs no fine step. The settings with a 1 ns step took 140 to 156 points in
tracking instead of 2000, so a 0.05 ns step for the conversion alone would leave about 676
points at tt and 948 at ss (the chosen setting's points with CLKS low) plus about 150 for
tracking. At the measured cost per point this is about 6.2 CPU-s at tt and 8.4 CPU-s at ss,
inside the goal. ngspice 45 applies the maximum step of the tran command to the whole run,
and a way to change it at a stop was not found or tried. The ways open are a run per phase
that carries every node voltage into the next by .ic, or a change to the simulator, and either
must then pass the same reference check.

Fewer transistors alone cannot reach the goal. Device evaluation is 89 % of the time, so 12
CPU-s at ss would need about 250 PSP instances, fewer than the logic holds by itself.

The row ``suggestsar:case:loop_cost`` on signoff/pending holds the measured P until a loop
bench reaches 12 CPU-s.
