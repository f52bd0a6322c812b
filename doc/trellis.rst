.. ----------------------------------------------------------------------
.. trellis.rst  redundant search, weights and common mode of hub8
.. ----------------------------------------------------------------------

Weights and redundancy of hub8
==============================

1. Weights
----------

sar8 makes nine comparisons. The first compares the sampled input with mid-scale and needs no DAC
step, and each of the next eight follows one switched weight. `suggestsar size
specs/hub_8b.toml --out build/hub8` chose the weights below, written to
``build/hub8/sizes.json`` under ``weights``. They sum to 127 units, so each array holds 128 units
with the dummy. Every weight but the last is even and splits into a half reset to VDD and a half
reset to VSS. The last weight is one unit.

.. list-table::
   :header-rows: 1

   * - Step
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Weight (units)
     - 64
     - 30
     - 16
     - 8
     - 4
     - 2
     - 2
     - 1
   * - Redundancy (LSB)
     - 4
     - 2
     - 2
     - 2
     - 2
     - 0
     - 0
     - 0
   * - Settling error at the budget (LSB)
     - 4.209
     - 2.250
     - 1.200
     - 0.605
     - 0.303
     - 0.151
     - 0.142
     - 0.075

The redundancy of a step is the largest error of the DAC at the next comparison that still
converts right. It is the correction that the later steps can give, less the step that a wrong
decision takes, plus one LSB for the final comparison.

2. Choice
---------

The delay chain gives every step the same settling time t_DAC, 40.56 ns at every corner of hub8
(doc/budget.rst). A single-pole DAC leaves x = exp(-t_DAC/tau) of each move at the next
comparison, so the error at comparison k is the sum of w_j x^(k-j+1) over the steps before it,
taken in one direction. core/weights.py enumerates every non-increasing set of seven even weights
and a last weight of one that sums to 127 and covers every code (978 sets). For each it finds the
largest x for which every step stays within its redundancy plus the DAC settling share that the
budget derives, 0.1054 LSB, and it keeps the set with the largest x. The large early steps are the ones left
furthest from settled, so the redundancy falls on them.

The chosen set allows x = 4.77 % (3.04 time constants). The table below compares it with two other
sets, each computed by the same function.

.. list-table::
   :header-rows: 1

   * - Weights
     - Fraction left, largest
     - Time constants
     - DAC time constant, largest
   * - 64, 30, 16, 8, 4, 2, 2, 1 (chosen)
     - 4.77 %
     - 3.04
     - 13.33 ns
   * - 56, 32, 16, 10, 6, 4, 2, 1 (draft of design review R5)
     - 1.71 %
     - 4.07
     - 9.96 ns
   * - 64, 32, 16, 8, 2, 2, 2, 1 (binary on the first four steps)
     - 0.16 %
     - 6.41
     - 6.33 ns

`suggestsar budget` takes its DAC time constant from this limit, so the MSB half driver may reach
46.2 kohm at tt. The comparison after the sixth step, the first step without redundancy, binds, so
the chosen weights meet the budget with no margin, and the drivers of sar8_capdrv must be sized
below the limit. With the 0.25 LSB that the specification used to allot, the same set allowed
6.58 % and 14.09 ns.

3. Trellis model
----------------

`suggestsar trellis` walks the search of "A Tale of Two ADCs", section "SAR Speed Improvement"
(Fig. 12). Its weights are given as in the article, the first being the step from the bottom of
the range to mid-scale. A comparison decides one when the input is at or above the DAC level, and
the output code is the last level less one plus the last decision, saturated to the range. The
worked case of the article is run by the command below.

::

    suggestsar trellis --weights 16,7,5,3,2,1,1 --vin 12.5 --first-settle 16 --sweep

The first step of 16 LSB is seen at 0 LSB, so the first decision is wrong and the DAC goes to
23 LSB. The command prints an error of 7 LSB, a correction of 12 LSB, a tolerance of 5 LSB and code
12 against an ideal 12. The sweep converts the range in steps of 1/64 LSB and finds every input
below 10 LSB wrong. Its largest first-step error converted right is therefore 6 LSB, one above the
tolerance, because the final comparison resolves one LSB beyond the last step. tests/test_trellis.py
holds that relation on the worked case and on two more sets whose answers are derived in
tests/cases/trellis (8, 4, 3, 2, 1, 1 and the binary 16, 8, 4, 2, 1). A general single-pole model
takes a time constant and a time for every step (``--tau`` and ``--time``), and ``--plot FILE``
draws the trellis as in Fig. 12.

4. Check of a design
--------------------

`suggestsar trellis --check build/hub8/sizes.json` reads the weights and the settling budget
(t_DAC and the DAC time constant of every corner, and the settling error allotted). It exits 1
when a step's settling error exceeds its redundancy plus that error at any corner, or when a
weight other than the last is odd. With the plain-binary table 64, 32, 16, 8, 2, 2, 2, 1 at the
design's budget, step 1 is 4.21 LSB from settled against a redundancy of 0 LSB, and steps 2 and 3
fail as well. The fault plain_binary in signoff/sar8.toml applies that table to a copy of the
build and requires the check to exit 1 and name step 1.

5. Carry codes
--------------

A carry code is a code whose lower transition flips one comparison and reverses every later
decision. The trellis model finds them by converting the inputs just below and at each transition.
The carry codes of the redundant steps are written to ``sizes.json`` for the carry bench and are
listed below.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Codes
   * - 1
     - 128
   * - 2
     - 64, 192
   * - 3
     - 34, 94, 162, 222
   * - 4
     - 18, 50, 78, 110, 146, 178, 206, 238
   * - 5
     - 10, 26, 42, 58, 70, 86, 102, 118, 138, 154, 170, 186, 198, 214, 230, 246

For the draft weights 56, 32, 16, 10, 6, 4, 2, 1 the same finder gives 128, then 72 and 184, the
codes of design review R5 (tests/test_trellis.py).

6. Common mode
--------------

Each top plate keeps its charge, so a bottom plate that moves by VDD moves its top plate by its
share of that side's capacitance. An even weight lowers one side by half its units and raises the
other by as much, so the common mode stays at the input's VDD/2. The last weight lowers the higher
side alone and moves the common mode down by half an LSB, to 0.4962 VDD with c_p = 4 units.
core/loop.py computes the common mode at every comparison of any decision path on a nominal or a
drawn array. Its spread from the halves' mismatch is computed to first order for each path, and
``size`` keeps the worst path, 0.023 LSB at the last comparison for a unit sigma of 0.417 %. The
range written to ``conversion.common_modes_rel`` includes three such spreads, 0.4957 to
0.5005 VDD, and sar8_comp's sizing and the comp_noise bench run at its two ends.

tests/test_common_mode.py compares the function with a hand calculation on the weights 4, 2, 1,
with an ngspice transient of an ideal-switch copy of that array (nominal and with 5 % unit errors,
within 4.4e-8 VDD), and the spread with a Monte Carlo of 4000 dies on two paths (within 10 %).

7. Output code
--------------

sar8_correct turns the nine raw decisions into the 8-bit code, 2 (64 D8 + 30 D7 + 16 D6 + 8 D5 +
4 D4 + 2 D3 + 2 D2 + D1) + D0. `size` renders it from the design's weights into
``build/hub8/sar8_correct.v``, and designs/hub8/sar8_correct.v is held equal to it. It is
simulated with Icarus Verilog on all 512 raw words against the trellis model, which walks the
levels that each word selects (tests/test_correct.py).
