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
with its cause. The chosen switch is the feasible trial of least area.

The run of `make size` on the commit that adds this datasheet chose trial 35 of 48, one of 4
feasible trials, with none failed, in 162 ngspice runs. Its devices are listed below.

.. list-table::
   :header-rows: 1

   * - Role
     - W/L (um)
   * - main (searched)
     - 0.15/0.13
   * - input (searched)
     - 0.17/0.13
   * - charge (searched)
     - 0.40/0.13
   * - top (searched)
     - 0.83/0.13
   * - clock_n, bottom, guard, off
     - 0.50/0.13
   * - clock_p
     - 1.00/0.13
   * - start, lift
     - 0.30/0.13
   * - boot capacitor (searched)
     - 10 units of 1.145 um, 21.5 fF at tt

The area is 13.78 um² by the search's measure. The main switch sits at the kit's smallest width,
because the arrays at the MIM floor are small (0.275 pF a side at tt) and the budget allows the
switch 17.7 to 21.3 kohm. The budget's c_p still holds the stand-in switch of 0.5 um, whose drain
junction is larger than that of the chosen 0.15 um main switch, so the c_p that set the LSB and
the bounds above is not smaller than the chosen switch gives.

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
     - 0.1 LSB, and the held common mode inside the comparator's window (0.4953 to 0.5011 VDD)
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
model card at run time. `size` writes each bound into build/hub8/goals.toml, as a stretch row
that measures the figure and a goal that holds it, and signoff/sar8.toml includes that file beside
the locked limits. designs/hub8/goals.toml is the committed copy, held equal by [[rebuilt]].

The bench's solver settings (Gear, reltol 1e-4, 5 ns largest step, 1 ns in the step tracks) were
checked once against a 1.25 ns largest step with benches/sampling/solver_check.py at tt and ss. The
SNDR moved by 0.06 and 0.05 dB and the step error by less than 0.0002 LSB. Trapezoidal integration
rang on the arrays by 14 mV and is not used. One corner run costs about 2.5 CPU-s.

4. Figures
----------

The figures of the chosen switch on its schematic, from the same run of `make size`, are listed
below.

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
     - 6.27
     - 0.0015
     - 78.60
     - 0.0001
     - −0.032
     - 1.581
     - 1.560
     - 1.007
   * - ss
     - 11.64
     - 0.0099
     - 70.98
     - 0.0002
     - −0.029
     - 1.415
     - 1.468
     - 0.914
   * - ff
     - 6.73
     - 0.0016
     - 76.53
     - 0.0001
     - −0.036
     - 1.363
     - 1.382
     - 0.890
   * - ss cold
     - 14.46
     - 0.0104
     - 63.55
     - 0.0001
     - −0.034
     - 1.436
     - 1.531
     - 0.891
   * - ff hot
     - 14.64
     - −0.0156
     - 89.03
     - 0.0369
     - 0.026
     - 1.446
     - 1.313
     - 0.855

Every bound is met at the three corners and at both crossings. The bound nearest its limit is the
stress at tt (1.581 V against 1.6 V) and, at ss cold, the SNDR (63.55 dB against 58.76 dB). The
held common mode moves by 0.5 to 0.6 mV at the hold edge, inside the comparator's window. The droop
at ff hot, 0.037 LSB, comes from the leakage of the main switch at 125 °C.

5. Drain junction of the guard device
-------------------------------------

The drain of Xguard is the boosted gate itself, so its drain-to-bulk voltage reaches the gate's
VDD plus the input: 2.16 V at tt, 1.94 V at ss and 1.93 V at ff on the chosen switch, against the
kit's VDB_MAX of 1.6 V. The plan rates \|Vgs\|, \|Vgd\|, \|Vds\| and gate-to-bulk only, and an NMOS on
the substrate tied to that node cannot keep its junction under 1.6 V. The goal on junction_v
therefore fails, and the row stands on signoff/pending until the discharge path is redrawn (for
example with a PMOS in the boot capacitor's well) or the rating is shown not to apply.

6. Predictions
--------------

predictions.toml holds three equation figures of the chosen switch, which the agreement step holds
against the bench's figures on the schematic until the switch has a layout. The boost is VDD
shared between the boot capacitor and the gates and junctions it drives. The on-resistance is
that of the main switch at that gate drive from the device table, halved for the body effect at
the top of the input range. The SNDR follows a first-order track of the sine through that
resistance and the drivers. The equations leave out the charge injection and the junctions'
nonlinearity, which set the simulated SNDR.

7. Cost and repeatability
-------------------------

In `signoff run signoff/sar8.toml` the sampling bench took 2.63, 2.55 and 2.91 CPU-s of ngspice
at tt, ss and ff, 8.1 CPU-s for the three corners against the plan's budget of 2 CPU-minutes.
`make size` took 10.8 CPU-minutes on 8 workers and 11.7 CPU-minutes with `--workers 2` on two
cores, against the plan's 10 for the whole design, so the overrun stands on signoff/pending. The
two runs wrote byte-identical sizes.json, sar8_bootsw.spice and goals.toml. tests/test_bootsw.py
repeats that comparison on a study of 4 trials in batches of 2 with 2 and 4 workers, and
tests/test_search.py on a cheap analytic block with 1, 2 and 8 workers.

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
