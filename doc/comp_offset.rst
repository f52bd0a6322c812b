.. ----------------------------------------------------------------------
.. comp_offset.rst  comparator offset against common mode
.. ----------------------------------------------------------------------

sar8_comp offset against common mode
=====================================

1. Method
---------

benches/comp_offset/run.py converts a slow differential ramp of +-80 mV at a fixed common mode
and takes the offset as the input at which OUTP first decides high. The ramp moves 0.5 mV per
decision, so each offset is known to that step. One ngspice run of the schematic netlist is made
per common mode and mismatch sample, with the kit's mos_ss_mismatch library, ss at 1.08 V and
125 C, and the sample's seed as ngspice's rndseed. The two ends are read from
``conversion.common_modes_rel`` in the design's sizes.json. Sections 2 to 4 were run at the ends of
the earlier monotonic switching, 0.5 VDD and 0.98 VDD, and section 5 at those of constant
common-mode switching. The bench is run outside CI and gates nothing.

2. Results
----------

The run below was made on the sizes of designs/hub8 (input pair 1 um by 0.3 um, latch devices
0.5 um by 0.13 um) with `python3 benches/comp_offset/run.py build/hub8 --samples 5 --first N` for
N = 1, 6, 11 and 16 (seeds 1 to 20). The LSB is 8.18 mV. The seeds of this run did not fix the
mismatch draws (section 4), so its two ends of one sample are different dies. The spread at each
end stands, but the change between the ends is that of two independent draws and is replaced by
section 4.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - offset sigma at 0.5 VDD
     - 1.2 LSB (10.2 mV)
   * - offset sigma at 0.98 VDD
     - 4.1 LSB (33.4 mV)
   * - sigma of the change between the ends
     - 3.9 LSB
   * - largest change in 20 samples
     - 10.1 LSB (seed 16)

Without mismatch (mos_ss) the offset is 0.2 mV at both ends, within one ramp step. An earlier draft, whose ready gate was a NAND on the latch nodes, loaded
them unequally and moved by 10 mV between the ends without any mismatch. The latch nodes now
drive two equal inverters, which remove that shift.

A 10 mV threshold shift placed on one device at a time shows where the change comes from. It
moves the input offset as listed below (same run set-up, no mismatch).

.. list-table::
   :header-rows: 1

   * - Device shifted
     - Offset at 0.5 VDD
     - Offset at 0.98 VDD
   * - input pair (inp)
     - -9.8 mV
     - -9.8 mV
   * - latch NMOS (lnp)
     - -1.8 mV
     - -15.3 mV
   * - latch PMOS (lpp)
     - -0.3 mV
     - -0.8 mV
   * - reset and buffer devices (rsdp, rsrn, bfnn)
     - 0.2 mV
     - 0.2 mV

At 0.98 VDD the input pair leaves saturation soon after the clock rises, so the latch NMOS
threshold mismatch reaches the input amplified by about 1.5 instead of divided by about 5 at
0.5 VDD. The input pair row is a check of the method: its 10 mV shift returns as 9.8 mV at
both ends.

3. Consequence
--------------

The offset change of about 4 LSB sigma is far above what the DNL limit allows if the mid-scale
transition is decided at 0.5 VDD and its neighbours near VDD. Enlarging the latch NMOS cannot
close a gap of this size while the pair leaves saturation at the high end. The change must be covered by the redundancy of the
early steps, so the redundancy check of suggestsar trellis is to hold each step against the
measured offset change, and the linearity loop is to apply each sample's offsets. Both stand in
signoff/pending.

4. Repeat with seeded draws
---------------------------

The run of section 2 set the sample's seed as ngspice's rndseed in .spiceinit. In ngspice 45 that
leaves the agauss draws of the kit's mismatch library free: seeds 1 and 2 run twice gave offsets of
-13.3 and 8.7 mV at 0.5 VDD for the same seed. The bench now sets `.option seed` in the deck, and
two runs of seed 1 gave identical offsets at both ends. The study was repeated on the same sizes
at ss with seeds 1 to 20 (`python3 benches/comp_offset/run.py build/hub8 --samples N --first M`
split into several processes). The ramp is widened to +-320 mV, at 2 mV a decision, where the
offset lies outside +-80 mV, which happened at 0.98 VDD for seeds 3, 7 and 20. The results are
listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - offset sigma at 0.5 VDD
     - 1.65 LSB
   * - offset sigma at 0.98 VDD
     - 4.73 LSB
   * - correlation of the two ends
     - 0.76
   * - sigma of the change between the ends
     - 3.64 LSB
   * - largest change in 20 samples
     - 8.5 LSB (seed 7)

The change of one die between the ends is 3.6 LSB sigma, close to the 3.9 LSB of section 2, so
the conclusion of section 3 and the constant common-mode switching that followed from it are
unchanged.

5. Constant common mode
-----------------------

With constant common-mode switching every comparison is made at VDD/2 except the last, which is
half an LSB lower, and the halves' mismatch spreads both slightly. suggestsar size gives the span
as 0.4957 to 0.5005 VDD with three sigma of that mismatch included, and the bench now takes these
as its two ends. The study was repeated over this span at ss on seeds 1 to 20, with the same deck
seeding as section 4 and an unchanged bench, by
`.venv/bin/python benches/comp_offset/run.py build/hub8 --corner ss --samples 20 --first 1`
with a scratch folder outside the repository as ``--work``.
It ran on one thread for 28 minutes. Every offset lay inside the +-80 mV ramp, so each is known
to 0.5 mV (0.06 LSB). The LSB is 8.18 mV. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - offset sigma at 0.4957 VDD
     - 1.64 LSB (13.4 mV)
   * - offset sigma at 0.5005 VDD
     - 1.64 LSB (13.5 mV)
   * - sigma of the change between the ends
     - 0.024 LSB
   * - largest change in 20 samples
     - 0.061 LSB (seeds 3, 4 and 17)

Seventeen samples gave the same offset at both ends. Seeds 3, 4 and 17 moved by one ramp step
(0.5 mV), which is the resolution of the bench.

The draws were checked against section 4 by running seeds 1 to 20 at the old ends. The bench was
pointed at a copy of build/hub8 whose common_modes_rel was set to 0.5 and 0.98, and the seeds were
split into four runs of `--corner ss --samples 5 --first M` for M = 1, 6, 11 and 16. That run
reproduced every figure of section 4 (1.65 LSB, 4.73 LSB, 0.76, 3.64 LSB and 8.5 LSB at seed 7).
Its offsets at 0.5 VDD equal those at 0.4957 VDD above for 18 seeds and differ by one ramp step
for seeds 3 and 4, so both runs drew the same devices.

An offset that is the same at every comparison of one conversion shifts the whole transfer and
leaves the DNL alone. Only a change of the offset between comparisons moves one transition
against its neighbours. Over the new span that change stayed within one ramp step (0.06 LSB) on
all 20 samples of the schematic netlist, against 3.6 LSB sigma between 0.5 and 0.98 VDD in
section 4. The extracted cell was not run over the new span.
