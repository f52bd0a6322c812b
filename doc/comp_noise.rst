Comparator noise bench
======================

The ``comp_noise`` testbench measures the input-referred noise of ``sar8_comp``, the
StrongARM comparator of the sar8 converter, and checks the noise source that the
measurement uses. It runs once per sign-off corner on the netlist that signoff supplies
(extracted, or the schematic with ``--schematic``) and prints its figures as
``name = number``.

1. Rows and figures
-------------------

The bench serves two rows of ``signoff/sar8.limits.toml``.

=====================  ============================  ===================
Row                    Figure                        Limit
=====================  ============================  ===================
``comp_noise``         ``comp_noise.sigma_lsb``      at most 0.3 LSB rms
``noise_sizing``       ``comp_noise.trnoise_ratio``  0.9 to 1.1
=====================  ============================  ===================

The bench runs at one common mode a corner, the end of the design's common-mode range
(``conversion.common_modes_rel`` in ``build/$design/sizes.json``) at which the sizing's
equations put the larger noise (``sar8_comp.predictions.CORNER.noise_common_mode``). The LSB is
VDD / (``levels`` + ``c_p_units``) at the corner's supply. The bench fails when either entry is
missing. It prints the following figures. Sections 3 to 8 were run with the earlier bench, which
ran each decision as its own transient at two common modes and printed the figures tagged by
common mode (``sigma_lsb_cm496``, for example). Sections 3 to 9 were run on the earlier
comparator, whose input pair was 1.0 by 0.3 um, and section 10 gives the comparator sized on its
layout.

==============================  ====================================================
Figure                          Meaning
==============================  ====================================================
``sigma_lsb``                   fitted noise, LSB rms
``sigma_stderr_lsb``            standard error of that fit, LSB
``sigma_stderr_pct``            the standard error in percent of ``sigma_lsb``
``decisions``                   decisions in the fit, pilot included
``common_mode_rel``             the common mode, of VDD
``predicted_lsb``               sqrt(S_in / (2 T_int)), LSB
``offset_mv``                   mean of the two fitted offsets, mV
``hysteresis_mv``               offset after a 0 less offset after a 1, mV
``density_nv``                  S_in as a root density, nV/sqrt(Hz)
``t_int_ps``                    integration time T_int
``t_decision_ps``               settling time at 0.1 LSB above threshold
``interval_ps``                 noise interval NT
``undecided``                   decisions not settled by the end of the clock's high phase
``trnoise_ratio``               the trnoise check of section 2.5
``noise_seed``                  seed of the noise samples
``cpu_s``                       CPU time of the bench and its ngspice runs
==============================  ====================================================

``c_p_units`` is now the predicted top-plate parasitic (Budget of hub8, section 2.1), 12.406
units in ``build/hub8/sizes.json``. The LSB is therefore 1.2 V / (128 + 12.406) = 8.547 mV at tt
and 1.08 V / (128 + 12.406) = 7.692 mV at ss and ff, against 9.091 and 8.182 mV at the earlier
allotment of 4 units. The measured figures of sections 3 to 9 were taken at the earlier LSB, so
a noise in volts reads about 6.4 % more in LSB now (140.406 / 132 = 1.064).

2. Method
---------

2.1 Thresholds and decision instant
    A noiseless deck finds, by bisection within +-0.1 VDD, the input threshold after a
    previous decision of 0 and of 1. The SR latch is preset by ``.ic`` on OUTP and OUTN,
    and every decision is one transient from the reset state through one rising CLK edge.
    A transient 0.1 LSB above the threshold then gives T_int, from CLK at VDD/2 to the
    first peak of \|v(dp) - v(dn)\| once dp and dn have discharged 50 mV below VDD, and the
    mean of v(tail), v(dp) and v(dn) over that window.

2.2 Static bias case
    The input pair and tail devices are copied from the netlist under test with their own
    parameters. CLK is held at VDD, the inputs at the common mode and the drains at the
    recorded voltages through 0 V sources. Two CCVS of 1 kohm sense the drain currents and
    ``.noise`` on the difference gives S_in (one-sided, V^2/Hz) at f_w = 0.1 / T_int. At
    that frequency the boxcar of the integration window is flat within 4%. In the
    extracted ss runs f_w was 1.1 and 1.6 GHz, on the white plateau that reached from
    about 100 MHz to 5 GHz, above which the gate-drain feed-forward lowers the
    input-referred density.

2.3 trnoise sizing
    One ``trnoise(NA NT 0 0)`` source in series with INP has NA = sqrt(S_in / (2 NT)), so
    that its low-frequency density 2 NA^2 NT equals S_in. NT is T_int / 4, kept within
    1 ps and 40 ps. The clock edges are placed half an NT off the trnoise grid, because
    coinciding breakpoints stopped ngspice with "Timestep too small".

2.4 Clocked decisions
    The decisions run as trains, one transient a train and one decision a clock period. CLK
    is high for 2 decision instants (``t_decision``) and low for one, during which the
    comparator resets and the input steps to its next value. OUTP is read one NT before CLK
    falls. The SR latch carries every decision into the next period, so the previous state
    of a decision is the outcome before it. The input noise is the trnoise construction
    (Gaussian samples of rms NA on the NT grid, joined linearly) drawn by numpy from a fixed
    seed in a window from two samples before each rising edge to 3 T_int after it, and zero
    between windows. Outside the window the comparator is reset or latched. Without noise
    breakpoints there the transient takes about a third of the steps of a trnoise source
    that runs throughout, and the bench repeats exactly from run to run.

    A pilot train of 40 decisions on halving steps out to +-5 predicted sigma about both
    thresholds sets the centre and scale. Trains of 80 decisions then follow, each spread
    evenly over 0.8 to 2.4 fitted sigmas on both sides of the pooled fit so far, because the
    middle of a probit transition carries little information on its width. They stop once
    the standard error of sigma is at most 10 % or 640 decisions are reached. A
    maximum-likelihood probit fit over all decisions, with one offset per previous state
    and a common sigma, gives ``sigma_lsb``. The bench fails when a fit cannot be formed
    or more than 5% of the decisions are unsettled.

2.5 trnoise check
    At the common mode that sets ``sigma_lsb``, the static bias case is driven by the same
    trnoise source. The Welch density of the sensed output over 0.0125/NT to 0.1/NT
    (Hann, 50% overlap) is divided by the ``.noise`` output density over the same band,
    shaped by sinc^4(f NT) as trnoise's linear interpolation shapes it. The record holds
    2400 / bandwidth seconds. The extracted runs of sections 3 and 4 gave 0.955 to
    1.019.

Each ngspice run uses one thread. The decisions' noise comes from fixed seeds, so the bench
gives the same ``sigma_lsb`` on every run of one netlist. The trnoise check of section 2.5 uses
trnoise itself, which ngspice 45 cannot seed, so ``trnoise_ratio`` changes from run to run.

3. Results
----------

The figures below were printed by ``signoff sim signoff/sar8.toml comp_noise`` at
commit e7f3667, on the extracted netlist of ``build/hub8/sar8_comp.gds`` and, with
``--schematic``, on ``build/hub8/sar8_comp.spice``.

The table gives each common mode's fit with its standard error, and the worse common
mode in the ``sigma_lsb`` column.

=======  ===========  ================  =====================  ===============  =============
Corner   Netlist      sigma_lsb_cm50    sigma_lsb_cm98         sigma_lsb        trnoise_ratio
=======  ===========  ================  =====================  ===============  =============
tt       extracted    0.047 +- 0.011    0.076 +- 0.016         0.076 (cm98)     0.955
ss       extracted    0.083 +- 0.021    0.125 +- 0.028         0.125 (cm98)     0.995
ff       extracted    0.042 +- 0.010    0.050 +- 0.011         0.050 (cm98)     0.976
tt       schematic    0.084 +- 0.019    0.124 +- 0.024         0.124 (cm98)     1.016
ss       schematic    0.051 +- 0.017    0.090 +- 0.017         0.090 (cm98)     1.033
ff       schematic    0.073 +- 0.017    0.053 +- 0.013         0.073 (cm50)     0.965
=======  ===========  ================  =====================  ===============  =============

Both rows hold at every corner. A later ``signoff run signoff/sar8.toml --only spec`` on
the same layout met both rows as well, with the figures below.

=======  ===========  =============  ======
Corner   sigma_lsb    trnoise_ratio  cpu_s
=======  ===========  =============  ======
tt       0.066        0.973          85.5
ss       0.115        0.997          100.0
ff       0.062        0.986          85.6
=======  ===========  =============  ======

The extracted runs of the first table also reported offsets of +8.0 mV
(tt), +7.0 mV (ss) and +7.1 mV (ff) at cm50 and -1.8, -2.4 and -0.7 mV at cm98, with
hysteresis under 0.6 mV. The schematic offsets stayed under 0.3 mV. The extracted cell
took 1.1 to 2.1 ns to settle 0.1 LSB above threshold (``t_decision``), against 0.5 to
1.1 ns for the schematic.

The cm50 offset came from the layout. The input-pair drain dp ran beside the tail rail for its
whole length and carried 0.81 fF more than dn. A second tail rail beside dn and equal drain
lines brought dp and dn to 3.88 and 3.87 fF. One run of ``signoff sim signoff/sar8.toml
comp_noise --corner ss`` on the balanced layout then gave offsets of -0.34 mV at cm50 and
-2.9 mV at cm98, sigma_lsb 0.074 and trnoise_ratio 0.975. The cm98 residual is not yet
explained. A 0.2 fF load on rn moves the cm98 offset by 8.9 mV, so about 0.05 fF of imbalance
on the latch nodes would account for it. In the clean-clone CI run on 8 cores of the balanced
layout, sigma_lsb was 0.069 (tt), 0.082 (ss) and 0.069 (ff), the trnoise ratio 0.98 to 1.04,
and the bench took 54 to 64 CPU-s a corner (2.9 CPU-minutes in all), because the longer T_int
gives a longer NT. The figures of sections 4 to 7 were taken on the layout before this change.

4. Repeatability
----------------

Five runs of ``signoff sim signoff/sar8.toml comp_noise --corner ss`` on the extracted
netlist gave the following values.

The values are in LSB rms. All five came from cm98.

=====  ===========  ================  =============  ======
Run    sigma_lsb    standard error    trnoise_ratio  cpu_s
=====  ===========  ================  =============  ======
1      0.054        0.011             0.998          86.6
2      0.121        0.028             1.007          96.5
3      0.109        0.020             1.019          86.1
4      0.096        0.022             1.015          88.3
5      0.115        0.024             1.014          84.3
=====  ===========  ================  =============  ======

The mean is 0.099 LSB, the standard deviation 0.027 LSB and the range 0.067 LSB, against
a margin of 0.2 LSB to the limit. The spread falls as the square root of the number of
decisions (``MAIN_COUNT`` in ``run.py``), while the CPU time grows in proportion.

5. CPU time
-----------

The CPU time per corner is the ``cpu_s`` figure of the runs in section 3.

=======  ==========  ==========
Corner   extracted   schematic
=======  ==========  ==========
tt       91.7 s      27.4 s
ss       103.2 s     28.4 s
ff       94.7 s      31.4 s
=======  ==========  ==========

The five runs of section 4 took 84 to 97 s each. The extracted netlist exceeds the
allowance of 60 s per corner. Its decisions take two to four times as long as the
schematic's, and each time point costs more because of the RC network.

The cost is set by the number of decisions and by the length of each transient in units
of NT, at about 4.5 time points per NT because ngspice cuts its step at every trnoise
breakpoint. KLU is used for the decision decks, which took 42% less time than the
default solver on a test deck of ten decisions.

6. Hand check
-------------

``tests/test_noisefit.py`` fits a hand-worked set: 3 ones of 20 at -1 mV and 17 of 20
at +1 mV, for which Phi(-1 mV / sigma) = 0.15 gives sigma = 0.9648 mV and zero offset.
The fit agrees to 1e-4. On the circuit, ``predicted_lsb`` and ``sigma_lsb`` compare as
below for the extracted runs of section 3.

=======  ======  ==============  ===========
Corner   CM      predicted_lsb   sigma_lsb
=======  ======  ==============  ===========
tt       cm50    0.129           0.047
tt       cm98    0.115           0.076
ss       cm50    0.178           0.083
ss       cm98    0.152           0.125
ff       cm50    0.117           0.042
ff       cm98    0.104           0.050
=======  ======  ==============  ===========

The fitted noise lies below the prediction because the input pair keeps steering current
through the slow regeneration after T_int, which lengthens the effective integration.

7. Crossings
------------

The bench was run once, outside CI, on the extracted cell at the two crossings of the
specification's ranges. The configuration was signoff/sar8.toml with the two corners below
added, in a scratch copy under build/, and the command was
``signoff sim build/crossings.toml comp_noise --corner NAME``. Both rows hold at both
crossings, so neither is kept as a row. The trnoise ratio at ff hot is the closest to its
bound of any run so far.

=========  ====================================  ===========  =============  ===============
Crossing   Corner                                sigma_lsb    trnoise_ratio  t_decision cm50
=========  ====================================  ===========  =============  ===============
ss_cold    ss, 1.08 V, -40 C, res and cap bcs    0.044        1.002          3648 ps
ff_hot     ff, 1.08 V, 125 C, res and cap wcs    0.104        0.947          1176 ps
=========  ====================================  ===========  =============  ===============

The decision time at ss cold (3.6 ns at 0.1 LSB above threshold, extracted) is longer than
the sizing allotment of 2.0 ns, which sizing meets on the schematic at 0.5 LSB (1.36 ns). It
is well inside a 43 ns conversion cycle, and the timing bench of the converter will judge it.

8. Constant common-mode switching
---------------------------------

With the arrays switched at a constant common mode, ``size`` writes the range 0.4957 to
0.5005 VDD and the bench runs at these two ends (doc/trellis.rst section 6). The sign-off run of
that change (``signoff run signoff/sar8.toml`` on the extracted cell) gave the figures below, in
LSB rms with the standard error of each fit.

=======  ================  ================  ===========  =============  ======
Corner   sigma_lsb_cm496   sigma_lsb_cm501   sigma_lsb    trnoise_ratio  cpu_s
=======  ================  ================  ===========  =============  ======
tt       0.045 +- 0.011    0.038 +- 0.010    0.045        1.042          46.4
ss       0.049 +- 0.011    0.051 +- 0.011    0.051        0.998          53.4
ff       0.033 +- 0.011    0.020 +- 0.008    0.033        1.025          40.3
=======  ================  ================  ===========  =============  ======

The clean-clone CI run of the same commit (``bash .ci/run``) gave the figures below.

=======  ================  ================  ===========  ======
Corner   sigma_lsb_cm496   sigma_lsb_cm501   sigma_lsb    cpu_s
=======  ================  ================  ===========  ======
tt       0.041 +- 0.011    0.041 +- 0.012    0.041        45.3
ss       0.054 +- 0.011    0.097 +- 0.022    0.097        58.5
ff       0.021 +- 0.010    0.017 +- 0.005    0.021        48.9
=======  ================  ================  ===========  ======

The two ends lie 0.5 % of VDD apart. The ss figure moved from 0.051 to 0.097 LSB between the two
runs, 1.8 combined standard errors, so the runs do not show a difference between the ends. The
standard error is 22 to 59 % of the figure, well above the 10 % that a repeatable bench needs,
and it stands on signoff/pending with the prediction that it blocks.

9. Decision trains
------------------

The bench of section 2.4 replaced the single-decision transients, whose standard error of 22
to 59 % could not hold the prediction to a factor of 1.5. `signoff run signoff/sar8.toml` on the
extracted cell gave the figures below.

=======  ==================  ==========  =========  =============  ======
Corner   sigma_lsb           Std. error  decisions  trnoise_ratio  cpu_s
=======  ==================  ==========  =========  =============  ======
tt       0.0509 +- 0.0046    9.1 %       360        0.992          79.1
ss       0.0706 +- 0.0066    9.3 %       280        0.989          80.9
ff       0.0504 +- 0.0044    8.6 %       360        0.960          73.6
=======  ==================  ==========  =========  =============  ======

The three corners took 234 CPU-s (3.9 CPU-minutes) with six benches sharing the machine. Run
alone on one core each, the same three took 61.0, 67.9 and 60.5 CPU-s. No decision was
unsettled, and the hysteresis was 0.06 to 0.27 mV.

Five further runs at ss, each with another noise seed (``run.py build/hub8 --noise-seed N``
with N = 20262225 + 1000 k), gave the figures below.

=====  ===========  ================  =========  ======
Run    sigma_lsb    standard error    decisions  cpu_s
=====  ===========  ================  =========  ======
1      0.0545       0.0050            360        82.5
2      0.0679       0.0062            280        66.2
3      0.0683       0.0059            360        84.0
4      0.0712       0.0065            280        62.6
5      0.0663       0.0057            360        83.6
=====  ===========  ================  =========  ======

Their mean is 0.0656 LSB and their standard deviation 0.0065 LSB, as large as the printed
standard errors, against 0.027 LSB for the five runs of section 4.

Two choices were checked once. A noise window of 10 T_int in place of 3 T_int gave 0.0646 +-
0.0062 LSB at ss against 0.0706 +- 0.0066 on the same netlist, inside their standard errors, and
took 88 CPU-s against 68. `python benches/comp_noise/solver_check.py` at ss then ran 40
noiseless decisions between 0.002 and 0.2 LSB from the threshold with the bench's settings and
with a reference at reltol 1e-4, trtol 1 and a largest step of NT / 10. All 40 decisions agreed,
and none was unsettled in either.

The equations then predicted 0.087 (tt), 0.111 (ss) and 0.078 LSB (ff), 1.55 to 1.71 times the
fitted figures, outside the factor of 1.5. The agreement step takes the standard errors from the
bench's logs and treats corners closer than 3 sqrt(2) standard errors as tied (design review R21).
The three corners tied in this run, so the ranking agreed.

10. Comparator sized on its layout
----------------------------------

The comparator sized on its own layout (doc/comp_sizing.rst) has an input pair of 3.0 by 0.3 um
with two gates. `signoff run signoff/sar8.toml` on the commit that sizes the comparator on its
layout ran the bench of section 2.4 on the extracted cell at 0.5010 VDD, the upper end of the
common-mode range, where the equations put the larger noise at every corner. It gave the figures
below, with ``sigma_lsb`` in LSB rms at the LSB of section 1.

=======  ==================  ==========  =========  =============  ===========  ======
Corner   sigma_lsb           Std. error  decisions  trnoise_ratio  offset_mv    cpu_s
=======  ==================  ==========  =========  =============  ===========  ======
tt       0.0343 +- 0.0031    8.9 %       440        0.979          -1.947       231.1
ss       0.0439 +- 0.0040    9.1 %       360        1.005          -1.811       216.6
ff       0.0332 +- 0.0030    9.1 %       360        1.004          -1.714       202.4
=======  ==================  ==========  =========  =============  ===========  ======

Both rows are met, comp_noise at worst 0.0439 LSB at ss against 0.3 LSB and noise_sizing within
0.9 to 1.1. The hysteresis was 0.24 to 0.42 mV. At tt 6 of the 440 decisions were unsettled,
under the 5 % at which the bench fails, and none at ss and ff. The decision took 676, 1190 and
702 ps at 0.1 LSB above threshold (``t_decision``). The three corners took 650 CPU-s (10.8
CPU-minutes), against the allowance of 60 s a corner named in section 5.

The equations predict 0.0504 (tt), 0.0638 (ss) and 0.0452 LSB (ff) (designs/hub8/predictions.toml),
1.36 to 1.47 times the fitted figures, so the agreement step finds comp_noise within the factor of
1.5 at every corner. The fitted figures fall in the predicted order, ss above tt above ff. The
bench's own ``predicted_lsb`` was 0.099, 0.142 and 0.089 LSB, 2.7 to 3.2 times the fit, for the
reason given in section 6.
