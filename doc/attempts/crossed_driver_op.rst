Driver bench operating point at ff_high_passives
================================================

The driver block bench (benches/blocks/driver_tb.sp) must find an operating point in every state at
every case, and the offset DAC must reach at least 16 mV at the pad in both directions at every
ratio. At ff_high_passives (FF, -40 C, 0.735 V, passives 1.15) the ratio 3 state at offset code -31
found none. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating
point all failed, with every node at NaN and ngspice naming node iref. Every other state converged
and met its rows.

We ran that state alone, in a deck holding only its operating point (build/design/probe/orig_op_probe),
and it failed in the same way, so the history of the earlier states is not the cause. A deck that
solves the parked state first converges in that state when it is given the parked solution of the
bias cell's nodes as a nodeset (build/design/probe/orig_op_nodeset), and fails without the nodeset
(build/design/probe/orig_op_nonodeset). The state then gives -36.75 mV against +36.74 mV at code
+31, which is the symmetric result expected of the DAC. With the resized tap DAC of
doc/attempts/tap_dac_reach_ss.rst the state converged even without a nodeset, although that DAC is
off in this state. The failure therefore depends on the Newton path from the default start, and we
found no circuit fault.

Attempt 1: bias nodeset from the first operating point
------------------------------------------------------

The bench now carries a .nodeset on the 21 nodes of the bias cell (iref, vbref, vbcs and the cell's
internal nodes). Its values are parameters that hold the tt solution for the first operating point
(parked, ratio 1, code 0). After that point the bench copies the bias cell's solution into the
parameters with alterparam, so every later operating point and both transients start from the
bias cell's own solution at that case. No circuit was changed.

The bench was rerun at all seven cases on the committed circuits (build/design/runs/item1, compared
with build/design/runs/base, which is the unchanged bench on the same circuits).

.. list-table:: Offset DAC reach at ratio 3, driver_tb
   :header-rows: 1

   * - Case
     - Before, code +31 / -31 (mV)
     - After, code +31 / -31 (mV)
   * - ff_high_passives
     - 36.74 / no operating point
     - 36.74 / -36.75
   * - ff_hot_low
     - 25.92 / -26.41
     - 25.92 / -26.42
   * - tt, ss, ff, ss_cold, ss_low_passives
     - unchanged
     - unchanged

Every other figure of driver_tb moved by at most 0.01 mV or 0.0003 of ratio at the seven cases,
which is within the solver's tolerance for a different starting point. The ff_high_passives run now
passes. The ss_low_passives run still fails on the tap DAC reach, which is a separate item
(doc/attempts/tap_dac_reach_ss.rst). This attempt closes the item.
