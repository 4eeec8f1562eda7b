Tap DAC reach at ss_low_passives
================================

The tap DAC (circuits/tap_dac.sp) must reach at least 10 mV at the pad in both directions at every
case (driver_tb rows tap_reach_pos_mv and tap_reach_neg_mv), keep its 6-bit sign-magnitude code,
and keep its step at or under 0.5 mV at ff. The step is the bench's tap_step_mv, the difference
between the pad voltages at codes -31 and +31 over 62. It is printed by driver_tb and not judged by
lanedriver/crossed.py. Before this change the DAC reached 10.9 mV at ss but only 9.07 mV at
ss_low_passives (SS, 125 C, 0.665 V, passives 0.85), with a step of 0.485 mV at ff.

Cause
-----

The pad load follows the resistors, but ss_low_passives and ff have the same resistors, so the
0.62 ratio of their reaches is almost all in the DAC current itself. Operating points of the tap
states (build/design/probe/tap0_*) show where the current is lost at ss:

.. list-table:: Tap DAC currents at code +31, committed sizes
   :header-rows: 1

   * - Case
     - Nref (uA)
     - Unit diode (uA)
     - Full scale (uA)
     - Tail drain (V)
     - Unit diode Vgs (V)
   * - tt
     - 193
     - 166
     - 556
     - 0.21
     - 0.44
   * - ss
     - 183
     - 139
     - 414
     - 0.18
     - 0.46
   * - ff
     - 196
     - 180
     - 657
     - 0.27
     - 0.41

Both mirrors copy at unequal drain voltages. The 8-fin unit diode ran at about 21 uA a fin, so its
Vgs of 0.41 to 0.46 V was far above the 0.18 to 0.27 V that the stack under the pads leaves the
tails, and it also left the 23-fin pFET mirror 0.15 V less Vsd than its diode. Both losses grow at
ss, where the tails sit closest to triode.

Attempt 1: lower densities in both mirrors
-------------------------------------------

Only sizes were changed, and no FinFET was added or removed:

- unit diode 8 to 32 fins, and the tails 4, 8, 16, 32 and 64 fins (four fins a unit, as dense as
  the diode), so the unit Vgs is 0.27 to 0.30 V
- bit switches 8 to 128 fins (twice their tails) and the sign switches 64 to 128 fins, which leaves
  the tails 0.19 V at ss instead of 0.16 V
- pFET diode 24 to 48 fins, which lowers its Vsg towards the mirror's and raises Nref's drain
- pFET mirror 23 to 37 fins, which sets the reach at ff just under 15.5 mV (0.5 mV a step)

driver_tb was rerun at all seven cases with the bench of doc/attempts/crossed_driver_op.rst
(build/design/runs/item3a1, compared with build/design/runs/item1, the same bench on the committed
circuits).

.. list-table:: Tap DAC at the pad, driver_tb
   :header-rows: 1

   * - Case
     - Reach before, -31 / +31 (mV)
     - Reach after (mV)
     - Step before (mV)
     - Step after (mV)
   * - tt
     - -13.88 / 13.69
     - -15.25 / 15.17
     - 0.445
     - 0.491
   * - ss
     - -10.95 / 10.55
     - -14.71 / 14.30
     - 0.347
     - 0.468
   * - ff
     - -15.09 / 15.00
     - -15.03 / 14.95
     - 0.485
     - 0.484
   * - ss_cold
     - -12.58 / 12.41
     - -14.77 / 14.63
     - 0.403
     - 0.474
   * - ff_hot_low
     - -12.85 / 12.56
     - -14.80 / 14.73
     - 0.410
     - 0.476
   * - ss_low_passives
     - -9.30 / 9.07
     - -12.53 / 12.27
     - 0.296
     - 0.400
   * - ff_high_passives
     - -17.47 / 17.31
     - -17.38 / 17.24
     - 0.561
     - 0.559

The full-scale current at ss is now 0.86 of that at ff instead of 0.63. The lowest reach is
12.27 mV at ss_low_passives and the step at ff is 0.484 mV, so the item is closed with one attempt.
All seven runs pass. No other driver_tb figure moved by more than 0.22 mV (the ratio 1 swing at
ff_hot_low) or 0.002 of ratio, and the supply current with both DACs at full scale rose by at most
0.2 mA (i_dacs_full_ma 1.335 to 1.401 mA at tt).

With the bias cell of doc/attempts/slice_current_ff_hot.rst as well (build/design/runs/final) the
lowest reach is 12.26 mV at ss_low_passives and the step at ff is 0.484 mV. At FF, 125 C and
0.735 V, outside the crossings, the step is 0.513 mV (build/design/runs/item2a3).

Two points remain. The step at ff_high_passives is 0.56 mV, as it was before, because the pad load
there is 16 % higher than at ff; no row judges the step at a crossing. The reach over mismatch
seeds was not rerun, since the blocks bench was not run on the new sizes. Every changed device
has at least as many fins as before, so its own threshold spread is no larger.
