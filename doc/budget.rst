.. ----------------------------------------------------------------------
.. budget.rst  noise, mismatch and period budget of hub8
.. ----------------------------------------------------------------------

Budget of hub8
==============

1. Allotments
-------------

`suggestsar budget specs/hub_8b.toml` derives every allotment from the rows of the specification
and a few design margins, in one fixed order. The specification states only its converter,
supply, corners, rows and search settings, so every figure in this section comes from the
budget itself (run of `suggestsar budget specs/hub_8b.toml` on the commit that changes the unit
to the kit's MIM floor). The converter is judged at the LSB of its own array, VDD/(128 + c_p),
with a full scale of 256 LSB, and c_p is the predicted top-plate parasitic of section 2.1 in
units.

The noise is split in this order:

1. The total non-quantisation noise is what a -0.5 dBFS sine (85.45 LSB rms) leaves at the sndr
   row plus its margin, 47 dB, after quantisation: 0.2497 LSB rms. The margin must cover two
   standard deviations of one 64-point FFT's SNDR, 1.57 dB, so one FFT of a design that meets
   its allotments falls under the row only rarely.
2. The comparator takes its cap of 0.2 LSB rms.
3. kT/C follows from the unit and the array at every corner. It is largest at ss, 0.0235 LSB rms.
4. The remainder at that corner, 0.1476 LSB rms, is split equally in power between the sampling
   error and the DAC settling error, 0.1044 LSB rms each. The sampled values of a full-scale sine
   (90.51 LSB rms) must therefore reach 58.76 dB.

A share below 0.05 LSB rms is refused, and the unit side by kT/C is the side that keeps both
shares at that floor at least. A sndr row of 45.6 dB with the same margin leaves 0.0595 LSB rms
after the comparator, less than the 0.0707 LSB rms that two shares at the floor need, so that
specification is refused (tests/cases/specs/share_floor.toml).

The DAC settling share is the error that each comparison may see beyond its step's redundancy. A
threshold moved by e adds e squared to the error power of a uniform input, because the inputs
within e of it get the next code, so an uncorrected shortfall of at most 0.1044 LSB at every
comparison adds at most 0.1044 LSB rms. The same share bounds the tracking error, which the input
must reach from a full-scale step of 256 LSB.

The allotments, their origin and their basis are listed below in the order in which the budget
takes and prints them. The kT/C row in parentheses is not a key and cannot be set.
switch_tau_share is taken before the sampling and DAC shares, because every pass that predicts
c_p sizes the switch's stand-in from it. An entry in an [allot] table of the specification
overrides one of them and is printed as set. A set value is refused, with exit 2 and one line
naming [allot].KEY, when it cannot meet the rows, when a remainder that it feeds falls to zero or
below, or when it names a common-mode window, because size computes the common mode of every
comparison. A comparator allotment of 0.25 LSB is refused for the second reason
(tests/cases/specs/comparator_quarter.toml). The key top_plate_units, the earlier allotment of 4
units of c_p, is refused in the same way, because c_p is now predicted.

.. list-table::
   :header-rows: 1

   * - [allot] key
     - Value
     - Origin
     - Basis
   * - sndr_margin_db
     - 2 dB
     - default
     - covers 1.57 dB, two standard deviations of one 64-point FFT
   * - noise_total_lsb
     - 0.2497 LSB rms
     - derived
     - sndr row plus margin at the -0.5 dB tone
   * - comparator_noise_lsb
     - 0.2 LSB rms
     - default
     - cap of the comparator's share, below the comp_noise row of 0.3 LSB
   * - (kT/C)
     - 0.0235 LSB rms
     - derived
     - unit and array, largest at ss
   * - linearity_fail_share
     - 0.1 %
     - default
     - a tenth of the 1 % that the yield row at 1.0 V allows
   * - switch_tau_share
     - 0.5
     - default
     - switch's part of the sampling time constant
   * - sampling_error_lsb
     - 0.1044 LSB rms
     - derived
     - half the power of the 0.1476 LSB rms remainder at ss
   * - dac_error_lsb
     - 0.1044 LSB rms
     - derived
     - half the power of the 0.1476 LSB rms remainder at ss
   * - comparator_decision_ns
     - 2.0 ns
     - default
     - decision of a 0.5 LSB input at every corner
   * - logic_delay_ns
     - 0.772 ns
     - derived
     - four stdcell stages from the kit's slow Liberty (section 1.1)
   * - decision_input_lsb
     - 0.5 LSB
     - default
     - smallest input the comparator resolves within its delay
   * - output_load_ff
     - 5 fF
     - default
     - register input and wiring on OUTP and OUTN

The other keys of the converter table that a specification may leave out take the defaults
below.

.. list-table::
   :header-rows: 1

   * - Key
     - Default
   * - comparisons
     - resolution_bits + 1, one redundant cycle
   * - full_scale_lsb
     - 2 to the power resolution_bits
   * - input
     - differential
   * - sample_high_tol_ns
     - 0 ns
   * - sndr_points
     - 64
   * - sndr_backoff_db
     - 0.5 dB
   * - [search] batch, trials, seed
     - 8, 48, 1

The weights are chosen by core/weights.py for the slowest DAC that every step's redundancy allows
with the DAC settling share, 64, 30, 16, 8, 4, 2, 2, 1 (doc/trellis.rst). core/weights.py gives
the same set at shares of 0.05, 0.105, 0.149, 0.183 and 0.25 LSB. Before that choice the budget used the draft set 56, 32,
16, 10, 6, 4, 2, 1 of design review case R5, and the Monte Carlo of section 4 still uses it.

1.1 Logic delay
~~~~~~~~~~~~~~~

t_logic is the stdcell delay of one cycle outside the comparator and the delay chain's wait. Two
branches are summed. The comparator's RDY clocks the decision register (sg13g2_dfrbp_1, CLK to Q),
whose output reaches a bottom-plate driver through sg13g2_buf_2. The end of the delay chain
re-arms the comparator through sg13g2_nand2_1 and sg13g2_buf_4. Each branch is driven with a
0.2 ns transition and takes the slower of its edge sequences from the NLDM tables of
sg13g2_stdcell_slow_1p08V_125C.lib, the only Liberty file at a corner of the specification. The
driver input is taken as 10 fF and the comparator's clock input as 20 fF until sar8_capdrv and the
comparator's layout give their own figures.

The same four cells were simulated once by benches/logic_delay/run.py at ss (mos_ss, 1.08 V,
125 C) from the kit's stdcell netlist, with a 1 ps step that a 0.5 ps step changed by less than
0.01 %. The Liberty figures and the transient are listed below (tests/cases/logic_delay/ss.toml,
held by tests/test_logic_path.py within 12 % a stage and 6 % in total).

.. list-table::
   :header-rows: 1

   * - Stage
     - Output edge
     - Load (fF)
     - Liberty (ns)
     - ngspice (ns)
   * - sg13g2_dfrbp_1 CLK to Q
     - rise
     - 2.45 (buf_2 input)
     - 0.387
     - 0.368
   * - sg13g2_buf_2 A to X
     - rise
     - 10
     - 0.118
     - 0.113
   * - sg13g2_nand2_1 A to Y
     - fall
     - 3.46 (buf_4 input)
     - 0.119
     - 0.122
   * - sg13g2_buf_4 A to X
     - fall
     - 20
     - 0.149
     - 0.138
   * - total
     -
     -
     - 0.772
     - 0.742

The path is the budget's assumption of what the loop's logic does each cycle. The SAR logic is not
built yet, and its own timing will replace this figure once it is placed and routed.

2. Unit capacitor
-----------------

The cap_cmim unit is the largest of three square sides. Matching needs the side at which the
union bound over all codes of P(|DNL| > 0.5 LSB) and P(|INL| > 0.75 LSB) reaches the allotted
failure share, with the kit's mismatch coefficient read from its model file. kT/C needs the side at
which the differential top-plate noise stays inside its share at every corner. The kit's MIM floor
is the smallest square side on the kit grid that meets MIM.a (width) and MIM.f (area). The bare
PCell's TopMetal1 pad fails TM1.a below 2.40 um (design review R1), but in the array every active
pad of a side lies under one TopMetal1 sheet, so TM1.a binds the drawn sheet and not the pad, and
the layout step checks the sheet. The kit's figures used are listed below, each read from the
kit's files at run time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Kit file
   * - area capacitance
     - 1.5 fF/um2 typ, times 1.1 at wcs and 0.9 at bcs
     - cornerCAP.lib
   * - perimeter capacitance
     - 40 aF/um
     - capacitors_mod.lib
   * - mismatch
     - sigma(dC/C) = 1 % um / sqrt(area)
     - capacitors_mod_mismatch.lib
   * - MIM.a, MIM.f, grid
     - 1.14 um, 1.30 um2, 0.005 um
     - sg13g2_tech_default.json
   * - TopMetal1 sidewall
     - 162.172 aF/um over (gap + 0.343 um)
     - ihp-sg13g2-extract.tech, nominal variant
   * - TopMetal1 to substrate, over Metal5
     - 5.649 and 42.708 aF/um2
     - ihp-sg13g2-extract.tech, nominal variant
   * - TopMetal2 to substrate, over TopMetal1, over Metal5
     - 3.233, 12.965 and 6.425 aF/um2
     - ihp-sg13g2-extract.tech, nominal variant

The three sides for hub8 are listed below (run of `suggestsar budget specs/hub_8b.toml`).

.. list-table::
   :header-rows: 1

   * - Set by
     - Side
   * - matching
     - 0.785 um
   * - kT/C
     - 0.170 um
   * - kit's MIM floor (MIM.f)
     - 1.145 um, dominates

The square root of 1.30 um2 is 1.1402 um, so MIM.f sets the floor at 1.145 um on the 0.005 um
grid, one grid step above MIM.a (tests/test_mimfloor.py). The 1.145 um unit is 2.150 fF at tt,
2.347 fF at ss and 1.953 fF at ff, and its relative sigma is 0.873 %.

2.1 Top-plate parasitic
~~~~~~~~~~~~~~~~~~~~~~~

c_p is the capacitance on one side's top plate outside its own 128 units, counted in units of
each corner's unit capacitor. The budget predicts it from the three parts below, in fF as the
same run printed them.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
     - Basis
   * - arrays
     - 18.454
     - 18.454
     - 18.454
     - drawn top plate of one array against VSS, nominal coefficients of the kit's Magic
       extraction rules
   * - comparator input
     - 0.363
     - 0.275
     - 0.372
     - gate of the smallest input device of the comparator's search (1.0 x 0.13 um), from the
       device table
   * - sampling switch
     - 0.170
     - 0.194
     - 0.155
     - off capacitance of a stand-in sg13_lv_nmos of L 0.13 um and W 0.5 um
   * - c_p (units)
     - 8.832
     - 8.062
     - 9.721
     - the three parts over the corner's unit

The arrays' part is the sidewall between the top-plate TopMetal1 sheet and the ring's VSS
TopMetal1 (16.569 fF), TopMetal1 over the substrate (1.560 fF), TopMetal1 over VSS Metal5
(0.179 fF) and the TopMetal2 exit (0.147 fF). The sidewall to the ring is 90 % of it. The array
holds 32 x 4 sites a side at a pitch of 2.905 um, which TM1.b sets at the ring (Mn.e between the
Metal5 plates needs 2.585 um, MIM.b 1.745 um and MIM.e at the ring 1.805 um), and the arrays as
drawn for the prediction measure 198.64 x 25.80 um. The stand-in switch is the narrowest device
of that length whose on-resistance meets the budget's switch resistance, with a floor of 0.5 um
that binds at every corner. It is an estimate until sar8_bootsw is sized.

c_p in units is the largest over the corners, 9.721 units at ff, where the unit is smallest. It
sets the LSB, the comparator's goal and kT/C, and the switch's stand-in is sized against the top
plate that it enlarges, so the budget repeats its choice of unit and weights until c_p settles.

`suggestsar budget` alone takes the smallest input device of the comparator's search, because the
comparator is not sized then. `suggestsar size` repeats the budget with the sized comparator's
input device (3.0 x 0.3 um, sized on its drawn wiring, doc/comp_sizing.rst) until that device
comes back the same. In the run of `make hub8` on the commit that sizes the comparator on its
layout, the device's gate was 5.409 fF at tt, 4.755 fF at ss and 5.615 fF at ff, so c_p in
build/hub8/sizes.json (conversion.c_p) is 11.179, 9.970 and 12.406 units, and the design takes
12.406 units. The unit stays at the MIM floor, and the kT/C side of that run is 0.175 um. The
comparator's input wiring (2.2 fF on INP and 1.7 fF on INN in the earlier cell) is not counted.

3. Noise and period by corner
-----------------------------

The main figures of the budget run are listed below. kT/C is sqrt(2kT/C) of the two top plates,
each 128 units plus c_p (137.72 units), at the corner's temperature and cap corner. The top-plate
parasitic is c_p times the corner's unit, so it lies above the predicted parts at tt and ss. The
SNDR is that of a sine 0.5 dB below full scale with quantisation, comparator, kT/C, sampling and
DAC settling errors added in power. It is 47.00 dB at ss and ff and 47.01 dB at tt, because the
shares are set at ss and kT/C is smaller elsewhere.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - LSB (mV)
     - 8.713
     - 7.842
     - 7.842
   * - top-plate parasitic, one side (fF)
     - 20.90
     - 22.82
     - 18.98
   * - top plate, one side (pF)
     - 0.2961
     - 0.3233
     - 0.2689
   * - kT/C noise (LSB rms)
     - 0.0192
     - 0.0235
     - 0.0197
   * - remainder (LSB rms)
     - 0.1482
     - 0.1476
     - 0.1482
   * - non-quantisation noise (LSB rms)
     - 0.2493
     - 0.2497
     - 0.2494
   * - MSB half driver, largest (kohm)
     - 193.2
     - 176.9
     - 212.7
   * - sampling switch, largest (kohm)
     - 19.47
     - 17.84
     - 21.44

The period is split as T = t_sample + 9 (t_comp + t_logic + t_DAC) at every corner. Sampling is
booked at its longest, 110 ns, which leaves 43.33 ns a cycle. With 2.0 ns for the comparator and
0.77 ns for the logic, 40.56 ns remain for the DAC. The chosen weights let every step keep 4.73 %
of its move beyond its redundancy plus the DAC share, 3.05 time constants, so the DAC time
constant may reach 13.29 ns.

The input must settle from a full-scale step to the sampling share, 0.1044 LSB, in the shortest
tracking time, 90 ns, so the sampling time constant may reach 11.53 ns. The sampled charge flows
through the switch and through the bottom-plate drivers in their reset state, so the two time
constants add. The default switch_tau_share gives each 5.77 ns. The switch may then have 17.84 kohm
at ss against the 0.3233 pF top plate, and the drivers in reset may reach 5.77 ns, which binds them
more tightly than the 13.29 ns of conversion.

4. Mismatch
-----------

A step of weight w moves w/2 units of each array (the last weight one unit of the higher side),
so its sigma is sqrt(w) unit sigmas. Each code transition is set by the first comparison whose
nominal level equals it. The level there is linearised in the error of every half, the last unit
and the dummy on both sides, including their share of the top-plate total, and the DNL and the
end-point INL follow from the transitions. With a 1.145 um unit the worst sigma of DNL is 0.098
LSB at codes 127 and 128, where every weight flips, and the next (0.069 LSB) are 63/64 and
191/192, the carries of the second comparison (doc/trellis.rst section 5). The worst sigma of INL
is 0.070 LSB at mid-scale, and the failure bound is 7.5e-07 against the allotted 0.001. Beside it
the budget prints the chance that all 120 samples of the linearity bench (40 a corner) meet dnl
and inl, 0.99991.

The linear model takes only the first comparison at a transition. Where the redundancy brings a
later comparison back to the same level, the transition lies between the two, which lowers its
spread. On the draft set, a behavioural Monte Carlo of 300 dies at a unit sigma of 2 % (seed 20261224, 32 points a
LSB, tests/test_mismatch.py) gave a worst DNL sigma of 0.200 LSB against 0.225 predicted, and a
worst INL sigma of 0.172 LSB against 0.159 predicted.

5. Checks of the figures
------------------------

Each kind of figure that the budget reports is compared once with a hand calculation or a second
simulation, as listed below. Every row but the MIM floor's comes from runs made while the unit
was 2.40 um and stands as a record. The parts of section 3 still add up to the 500 ns period.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second method
     - Result
   * - kT/C
     - closed form for 1 pF at 300 K
     - 64.4 uV
   * - ideal SNDR
     - closed form for an 8-bit quantiser
     - 49.9 dB
   * - SNDR with noise
     - 2000 coherent 64-point FFTs, tone in bin 31, seed 20261224
     - 47.88 dB mean and 0.73 dB spread at 0.2 LSB (47.72 dB and 0.79 dB predicted), 47.59 dB at
       0.22 LSB (47.44 dB predicted)
   * - unit capacitance
     - ngspice AC current of one 2.4 um by 3.6 um cap_cmim at wcs and 125 C
     - 1.474148e-14 F against 1.4741482e-14 F, at the earlier 2.40 um unit width
   * - unit mismatch
     - ngspice Monte Carlo of 400 cap_cmim, 2.4 um by 6 um, kit mismatch library, .option seed
     - 0.2618 % against 0.2635 %, at the earlier 2.40 um unit width
   * - sigma of DNL and INL
     - behavioural Monte Carlo of section 4
     - within 11 %
   * - kit's MIM floor
     - square sides of 1.140 um and 1.145 um checked against the grid, MIM.a and MIM.f
       (tests/test_mimfloor.py)
     - 1.140 um refused by MIM.f (1.2996 um2 below 1.30 um2), 1.145 um accepted
   * - period split
     - T rebuilt from its parts
     - 500 ns

Design review R8 gives the mean of the 64-point SNDR at a comparator noise of 0.2 LSB as about
48.9 dB. The FFT simulation above gives 47.9 dB, and the white-noise formula 47.7 dB. Both keep
more than 2 dB over the 45 dB row, so the allotment stands, but the review's figure was not
reproduced.

6. Predictions against extraction
---------------------------------

`suggestsar size` writes predictions.toml beside sizes.json, and
`python -m suggestsar.characterise.agreement build/hub8/predictions.toml build/signoff/sar8
--pending signoff/pending` holds each prediction against the extracted figure of the last sign-off
run. A prediction agrees when every corner lies within a factor of 1.5 either way and the greatest
and least corners are the same. `make check` runs it after the sign-off. The comparator noise of
five runs of `signoff run signoff/sar8.toml` on the extracted sar8_comp is listed below with its
ratio to the prediction. Run 1 was made before this budget existed, run 2 by .ci/run on a clean
clone of the commit that adds it, and runs 3 and 4 by .ci/run on a clean clone of a later commit,
on 8 cores and on 2 cores. Run 5 was made by .ci/run on a clean clone of the commit that adds the
comparator's energy to the sizing, on 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted
     - Run 1
     - Run 2
     - Run 3
     - Run 4
     - Run 5
   * - tt
     - 0.1159
     - 0.0749 (1.55)
     - 0.0742 (1.56)
     - 0.0649 (1.79)
     - 0.1223 (0.95)
     - 0.0454 (2.55)
   * - ss
     - 0.1424
     - 0.0798 (1.78)
     - 0.1205 (1.18)
     - 0.1439 (0.99)
     - 0.0865 (1.65)
     - 0.1006 (1.42)
   * - ff
     - 0.1029
     - 0.0686 (1.50)
     - 0.0777 (1.32)
     - 0.0791 (1.30)
     - 0.0653 (1.58)
     - 0.0534 (1.93)

Figures are in LSB rms. Every run misses the factor at one corner or more, so the row
suggestsar:predict:comp_noise stands on signoff/pending. The extracted figure at tt spreads from
0.045 to 0.122 LSB over these runs, a factor of 2.7, and the noisiest corner was ss in four runs
and tt in one. One run of comp_noise therefore cannot hold a prediction to a factor
of 1.5, nor rank corners that the prediction separates by 10 to 40 %. The gated row is not
affected, because 0.144 LSB still lies far below 0.3 LSB, but the agreement test means little for
this figure until the bench repeats more tightly. Unit and array capacitance, kT/C noise and the
spread of DNL have no bench yet and are listed on signoff/pending as well.

7. Seeds of the kit's mismatch draws
------------------------------------

In ngspice 45, `set rndseed` in .spiceinit does not fix the agauss draws of the kit's mismatch
parameters, and repeated runs with the same rndseed gave different capacitances. `.option seed=N`
in the deck does fix them. The cap Monte Carlo of section 5 uses the deck option.
benches/comp_offset set only rndseed, so its two common-mode runs of one sample drew different
devices. It now sets the deck option, and its repeat is in doc/comp_offset.rst section 4.
