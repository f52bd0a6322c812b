.. ----------------------------------------------------------------------
.. bootsw.rst  sar8_bootsw bootstrapped sampling switch datasheet
.. ----------------------------------------------------------------------

sar8_bootsw bootstrapped sampling switch
========================================

1. Design
---------

sar8_bootsw connects one input of the converter to its top plate while CLKS is high and
isolates it while CLKS is low. The main switch is an sg13_lv_nmos whose gate is driven from a
boot capacitor of cap_cmim units. In hold the capacitor is charged to VDD between TOP and BOT
through Xcharge and Xbottom, and the main gate is discharged through Xguard and Xoff. In track
Xtop places the charged capacitor between the input (through Xinput) and the main gate, so the
gate follows the input at about VDD above it and the on-resistance varies little over the range.
The n-wells of Xcharge and Xtop are tied to TOP so that their junctions never forward bias, Xlift
holds PULL at VDD in hold, and Xguard keeps the boosted gate off the drain of Xoff. The topology
is that of the draft switch of the loop-cost study, rendered from
src/suggestsar/netlist/templates/sar8_bootsw.spice.j2 by `suggestsar size`. Every device is a
kit device, and the boot capacitor is a set of separate cap_cmim instances of the array's unit.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Function
   * - VDD, VSS
     - supply
   * - CLKS
     - sampling clock, high to track
   * - VIN
     - input of one side
   * - VOUT
     - top plate of that side's array (CTOPP or CTOPN)

2. Sizing
---------

`suggestsar size specs/hub_8b.toml` sizes the switch by the search of src/suggestsar/sizing/search.py.
The TPE sampler is seeded from the specification's [search] seed (1), and 48 trials are asked in
batches of 8, evaluated by any number of workers, each in its own run folder, and told in trial
order. The first trial is the equation core's guess. The main switch of the guess meets the
budget's switch resistance with a gate drive of VDD and half the table's conductance for the body
effect, and its boot capacitor keeps 0.9 of VDD across the gates and junctions that it drives. The
search chooses the widths of the main switch, Xinput, Xcharge and Xtop (0.15 to 4 um and 0.15 to
2 um on a 0.01 um grid) and the boot capacitor's unit count (2 to 24), with every length at
0.13 um, and minimises the gate area plus the boot capacitor's MIM area.

Each trial is simulated by the sampling bench (section 3) at tt, ss and ff. A trial that holds every
bound there is simulated at the two crossings, ss cold and ff hot, as well, and a trial that misses
at a corner is told with its worst miss in place of its crossing figures. A trial that misses any
bound is told as infeasible with its constraint values, and one whose simulation fails as failed
with its cause. The chosen switch is the feasible trial of least area. When no trial is feasible,
the trial whose worst miss is least stands, and sizes.json marks the switch as not met (``met``
false).

The run of `make hub8` on the commit that sizes the comparator on its layout found none of its 48
trials feasible, with none failed, in 152 ngspice runs. Trial 36 stands as the trial nearest its
bounds and is marked not met. It misses one bound, the differential injection at ff (−0.1015 LSB
against −0.1 LSB), and was not simulated at the crossings. Four other trials held every bound at
the three corners and missed at a crossing, in the on-resistance or in the SNDR at ss cold, and the
rest missed the stress or the injection at a corner. The search found no feasible switch because
c_p grew with the comparator's input pair of 3.0 by 0.3 um (doc/comp_sizing.rst), from 10.489 to
12.406 units at ff, which shrinks the LSB and loads each top plate of the bench with 4.8 to 5.6 fF
of gate. A scratch run of 64 trials found a feasible switch of 17.88 um² in its last batch, but
took 202 ngspice runs, over the study's limit of 200. The devices of trial 36 are listed below.

.. list-table::
   :header-rows: 1

   * - Role
     - W/L (um)
   * - main (searched)
     - 0.41/0.13
   * - input (searched)
     - 0.56/0.13
   * - charge (searched)
     - 0.67/0.13
   * - top (searched)
     - 1.29/0.13
   * - clock_n, bottom, guard, off
     - 0.50/0.13
   * - clock_p
     - 1.00/0.13
   * - start, lift
     - 0.30/0.13
   * - boot capacitor (searched)
     - 14 units of 1.145 um, 30.1 fF at tt

The area is 19.203 um² by the search's measure, 0.849 um² of gates and 18.354 um² of MIM. The
arrays at the MIM floor are small (0.275 pF a side at tt), so the budget allows the switch 17.5 to
21.0 kohm, and the chosen switch uses a fifth to two fifths of that (section 4). The budget's
c_p still holds the stand-in switch of 0.5 um, whose drain junction is larger than that of the
chosen 0.41 um main switch, so the c_p that set the LSB and the bounds above is not smaller than
the chosen switch gives.

3. Sampling bench
-----------------

The sampling bench (src/suggestsar/characterise/sampling.py, run by signoff as
benches/sampling/run.py) simulates both switches on the sar8_cdac netlist in one ngspice run a
corner. Every bottom-plate port is held at its reset level through a resistor that gives the
budget's largest driver time constant during tracking, because the sampled charge flows through
the drivers too (design review R23). The arrays' schematic has no top-plate wiring, so the
predicted arrays' share of c_p and the comparator's input are added on each top plate. The
figures and their bounds are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 45 33

   * - Figure
     - Measurement
     - Bound
   * - ron_max_kohm, switch_tau_ns
     - largest on-resistance of the P switch over nine input levels, from two test currents, and
       that resistance times the top plate
     - the budget's switch share of the sampling time constant, 5.77 ns
   * - step_error_lsb
     - differential error at the end of the shortest track (90 ns) after a full-scale step
     - the sampling share, 0.1044 LSB
   * - sampling_sndr_db
     - SNDR of 64 values sampled from a full-scale sine at bin 31 of 64, each track starting from
       the last held value
     - 58.76 dB, the sampling share against the full-scale sine
   * - droop_lsb
     - change of the held differential value over the 390 ns of a conversion, input still moving
     - 0.1 LSB
   * - injection_diff_lsb, held_cm_low_rel, held_cm_high_rel
     - jump of the held value across the hold edge with the sides at plus and minus full scale
     - 0.1 LSB, and the held common mode inside the comparator's window (0.4954 to 0.5010 VDD)
   * - stress_v
     - largest \|Vgs\|, \|Vgd\| and \|Vds\| of any device in every phase
     - 1.6 V, the kit's VGS_MAX, VGD_MAX and VDS_MAX
   * - gate_bulk_v
     - largest gate-to-bulk voltage outside inversion
     - 1.6 V, the kit's VGB_MAX
   * - junction_v
     - largest drain-to-bulk or source-to-bulk voltage
     - 1.6 V, the kit's VDB_MAX and VSB_MAX (section 5)
   * - boost_vgs_v
     - boosted gate-source voltage of the main switch at mid input in track
     - none, a prediction

The boosted gate of the main switch lies above 1.6 V to its bulk while the switch conducts. This
is allowed only while the channel is inverted, because the channel then takes the oxide's stress
(design review R22). The bench counts a device as inverted down to 0.15 V below its own threshold
at that instant, and holds gate-to-bulk in every other state. The ratings are read from the kit's
model card at run time. `size` writes build/hub8/goals.toml, which signoff/sar8.toml includes
beside the locked limits. Each figure gets a stretch row, which gates nothing, and each bound a
goal on that row's figure. The stretch row carries the bound as well, because signoff gives a row
the figure of its corner of least margin, so that the goal holds the figure at every corner. The
two rows without a bound (sampling_ron and sampling_boost) take the figure at tt.
designs/hub8/goals.toml is the committed copy, held equal by [[rebuilt]].

The bench's solver settings (Gear, reltol 1e-4, 5 ns largest step, 1 ns in the step tracks) were
checked once against a 1.25 ns largest step with benches/sampling/solver_check.py at tt and ss. The
SNDR moved by 0.06 and 0.05 dB and the step error by less than 0.0002 LSB. Trapezoidal integration
rang on the arrays by 14 mV and is not used. The cost of a corner run is given in section 7.

4. Figures
----------

The figures of the chosen switch on its schematic, from the sizing in the run of `make hub8` on
the commit that sizes the comparator on its layout, are listed below. `signoff run
signoff/sar8.toml` on that commit gave the same figures in its sampling rows to every printed
digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ron (kohm)
     - Step error (LSB)
     - SNDR (dB)
     - Droop (LSB)
     - Injection (LSB)
     - Stress (V)
     - Gate-bulk (V)
     - Boost (V)
   * - tt
     - 4.22
     - 0.0053
     - 80.45
     - 0.00033
     - −0.0912
     - 1.578
     - 1.564
     - 1.000
   * - ss
     - 7.06
     - 0.0036
     - 74.47
     - 0.00023
     - −0.0816
     - 1.456
     - 1.455
     - 0.912
   * - ff
     - 5.07
     - 0.0067
     - 76.69
     - 0.00001
     - −0.1015
     - 1.421
     - 1.402
     - 0.883

Every bound of the search is met at tt and ss. At ff every bound but the injection is met, which
reaches −0.1015 LSB against −0.1 LSB. In signoff the goals on sampling_injection and
sampling_junction (section 5) fail, and the other goals are met. Of the bounds met, the one nearest
its limit is the stress at tt (1.578 V against 1.6 V). The stress bound is met with the drivers in
reset as the bench's resistors. Stiffer drivers raise Xmain's gate-to-drain above 1.6 V at the
start of a track that follows a full-scale sample of the other sign, so the bound is to be checked
again with sar8_capdrv. The switch's time constant is 1.27, 2.33 and
1.39 ns at tt, ss and ff against 5.77 ns. The held common mode moves by 1.2 to 1.5 mV at the hold
edge and is held at 0.4986 to 0.4989 VDD, inside the comparator's window. The crossings have no
figures, because the trial missed at ff and so was not simulated at them.

5. Drain junction of the guard device
-------------------------------------

The drain of Xguard is the boosted gate itself, so its drain-to-bulk voltage reaches the gate's
VDD plus the input: 2.137 V at tt, 1.926 V at ss and 1.909 V at ff on the chosen switch, against
the kit's VDB_MAX of 1.6 V. The plan rates \|Vgs\|, \|Vgd\|, \|Vds\| and gate-to-bulk only, and an
NMOS on the substrate tied to that node cannot keep its junction under 1.6 V. The goal on junction_v
therefore fails, and the row stands on signoff/pending until the discharge path is redrawn (for
example with a PMOS in the boot capacitor's well) or the rating is shown not to apply.

6. Predictions
--------------

predictions.toml holds three equation figures of the chosen switch, which the agreement step holds
against the bench's figures on the schematic until the switch has a layout. The boost is VDD
shared between the boot capacitor and the gates and junctions it drives. The on-resistance is
that of the main switch at that gate drive from the device table, halved for the body effect at
the top of the input range. The SNDR follows a first-order track of the sine through that
resistance and the drivers. The predictions of designs/hub8/predictions.toml and the figures of
`signoff run signoff/sar8.toml` on the commit that sizes the comparator on its layout compare as
listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted, tt, ss, ff
     - Bench, tt, ss, ff
     - Ratio
   * - on-resistance (kohm)
     - 4.058, 6.349, 4.335
     - 4.222, 7.057, 5.069
     - 0.86 to 0.96
   * - SNDR (dB)
     - 120.5, 106.7, 121.2
     - 80.45, 74.47, 76.69
     - 1.43 to 1.58
   * - boost (V)
     - 1.115, 1.008, 0.998
     - 1.000, 0.912, 0.883
     - 1.10 to 1.13

The on-resistance and the boost agree within the factor of 1.5, with the same greatest and least
corner. The SNDR lies outside the factor at ff (1.58), and the prediction is greatest at ff where
the bench has tt, so that prediction stands on signoff/pending. The equations leave out the charge
injection and the junctions' nonlinearity, which set the simulated SNDR.

7. Cost and repeatability
-------------------------

In `signoff run signoff/sar8.toml` on the commit that sizes the comparator on its layout, the
sampling bench took 6.74, 5.84 and 6.30 CPU-s of ngspice at tt, ss and ff, 18.9 CPU-s for the three
corners against the plan's budget of 2 CPU-minutes. `suggestsar size` on the same commit took 19.4
CPU-minutes on 8 workers, alone on the machine, where the commit before it took 23.3 CPU-minutes
on the same machine the same day. Both are over the plan's 10 for the whole design, so the overrun
stands on signoff/pending. On the commit that added this datasheet, 8 workers and `--workers 2` on
two cores wrote byte-identical sizes.json, sar8_bootsw.spice and goals.toml.
tests/test_bootsw.py repeats that comparison on a study of 4 trials in batches of 2 with 2 and 4
workers, and tests/test_search.py on a cheap analytic block with 1, 2 and 8 workers.

8. kT/C
-------

kT/C is not yet measured. A first .noise run of the tracking network was made once outside the
benches at tt: both switches in track with the charged boot capacitor replaced by a VDD source
between TOP and BOT, the arrays' schematic with the predicted top-plate parasitic, and the drivers
as the bench's resistors, the output taken differentially across the top plates and integrated
from 1 Hz to 1 THz. It gave 0.61 mV rms against 0.167 mV for kT/C of the same top plates. The
resistors leave every bottom plate without capacitance to ground, so their white noise reaches the
top plates through the arrays up to the limit of integration, and the integral does not converge
to kT/C. The comparison waits for the output capacitance of sar8_capdrv, and the ktc_noise
prediction stays on signoff/pending.
