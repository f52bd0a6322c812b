.. ----------------------------------------------------------------------
.. bridge.rst  bridge-capacitor DAC weights
.. ----------------------------------------------------------------------

Bridge-capacitor DAC
====================

1. Network
----------

`suggestsar bridge --coarse C --fine F` derives the weights of the bridge-capacitor DAC of "A Tale
of Two ADCs", section "DAC Complexity Reduction" (Figure 13). The coarse array of C binary bits
(2^(C-1) down to one unit) sits on the output node Y, which the comparator reads. The fine array of
F bits sits on node X, and the bridge C_B joins X to Y. A termination C_T from X to ground and
grounded parasitics C_PX and C_PY complete the network. All capacitance is counted in units C.

The command writes the charge equations of X and Y with sympy for a step of every bottom plate
from a common start, solves them, and prints each capacitor's step at Y for a bottom-plate swing
ΔV as an exact fraction. Solved in general, a capacitor of w units gives the steps below, where
A_X and A_Y are the total capacitance on X and on Y.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Step at Y
   * - coarse, w units
     - w·C·A_X / D
   * - fine, w units
     - w·C·C_B / D
   * - determinant
     - D = A_X·A_Y − C_B²

lcapy is not used, because the two nodal equations read plainly in sympy.

2. Unit bridge
--------------

With C_B = C and no termination, both nodes hold 2^F and 2^C units, so D = 2^N − 1 for N = C + F.
The 4+4 case of the article gives the figures below, from `suggestsar bridge --coarse 4 --fine 4`.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - units drawn
     - 31
   * - step of the fine 8C
     - 8/255·ΔV
   * - step of the coarse 8C
     - 16·8/255·ΔV
   * - LSB step
     - ΔV/255
   * - gain against ΔV/256
     - 256/255

Every ratio is binary, so the only error of the unit bridge is the gain of 2^N/(2^N − 1).

3. Terminated bridge
--------------------

A one-unit termination on X makes the fine side hold 2^F units. The command solves for the bridge
that makes the fine unit step exactly ΔV/2^N and then checks that every step is binary. The bridge
in series with the 2^F units must look like one unit, so C_B = 2^F/(2^F − 1), which is 16/15 C for
4+4 and 32/31 C for 5+5. This bridge is not an integer number of units, so it must be drawn as a
capacitor of its own size, and its own mismatch then enters the coarse-to-fine ratio.

4. Parasitics
-------------

`--parasitic CP --at X|Y` adds CP units from the named node to ground and prints, for both networks,
the loaded steps, their errors in LSB of ΔV/2^N and the relative errors. The results below are for
4+4 and come from the command.

.. list-table::
   :header-rows: 1

   * - Parasitic
     - Unit bridge
     - Terminated bridge
   * - 1/2 C at Y
     - every step scaled by 255/263
     - every step scaled by 32/33
   * - 1/2 C at X
     - coarse unit / fine unit 33/2 instead of 16
     - coarse unit / fine unit 527/32 instead of 16
   * - 1 C at X
     - coarse unit / fine unit 17
     - coarse unit / fine unit 271/16

A parasitic at Y scales every step alike, a pure gain error, which a SAR tolerates. A parasitic at
X raises A_X and with it every coarse step against the fine ones, which breaks the binary ratio, as
the article states for its Figure 13(c). In the unit bridge the coarse-to-fine ratio becomes
2^F + C_PX/C, so each unit of parasitic at X adds about one LSB of DNL at every carry from the fine
to the coarse array. The bridge's plate with the larger parasitic must therefore face Y.

5. Other splits
---------------

Any split from 1+1 to 12+12 is accepted. The 10-bit split-capacitor variant (5+5) draws 63 units
with a unit bridge (steps of ΔV/1023) or 1985/31 units with the terminated bridge of 32/31 C (steps
of ΔV/1024). A parasitic of 1 C at X moves its coarse-to-fine ratio from 32 to 33.

6. Second methods
-----------------

tests/test_bridge.py holds the exact steps against three other results.

.. list-table::
   :header-rows: 1

   * - Method
     - Cases
     - Agreement
   * - closed forms of sections 2 and 3
     - six splits from 1+1 to 12+12
     - exact
   * - numpy solve of the capacitance matrix assembled from the branch list
     - eight networks with bridges, terminations and parasitics, up to 12+12
     - within 1e-12 relative
   * - ngspice operating point of tests/cases/bridge/unit_4_4.cir (100 fF unit)
     - the 4+4 unit bridge, one bottom plate stepped at a time
     - within 1e-9 relative

The numpy solve caught a fault while the command was written: sympy's nsimplify rounded the 12+12
step 4194304/16777215 to 1/4, so the exact steps are now reduced with cancel.

X and Y have no DC path, so ngspice finds the operating point only through its transient fallback
("Transient op"), after gmin and source stepping fail. gmin leaks charge during that transient and
is set to 1e-18 S in the deck, which holds the error near 1e-11. A second op in the same session
finds the matrix already ordered, skips the fallback and returns 0 V at Y without a warning, so the
deck resets the circuit before every step and the test requires eight completed fallbacks.

7. Input
--------

The command exits with 2 and one line on bits that are not whole numbers from 1 to 12, a parasitic
that is not a non-negative number of units (a fraction such as 1/2 or a decimal), `--parasitic`
without `--at` or `--at` without `--parasitic`, and a node other than X or Y.
