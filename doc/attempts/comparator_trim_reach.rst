Sense comparator trim reach at ss
=================================

The sense comparator is trimmed by binary MOS varactors on its integrating nodes (intp and intn),
with a 6-bit sign-magnitude code. The blocks bench calibrates 20 mismatch seeds a corner on the
model with the RTL, and the row calibration_failures allows none. Once every FinFET carried its
junction areas, the integrating nodes held more fixed capacitance, so each varactor moved the
threshold less. At ss the trim then reached -20.75 mV and +21.32 mV (0.68 mV a code), while seed 3
needed -23.30 mV at the ratio 1.5 tap common mode, and lane_ctrl ended that seed in its trim fail
state.

All figures below are from the schematic, as measured by the blocks bench on the model with the
RTL, at wirescale=1. The trim transfer is measured once a corner on seed 1, and the reach is its
flip-point shift at codes -31 and +31.

.. list-table:: Before, junction areas on the original trim (build/slices/base_ss, base_tt, base_ff)
   :header-rows: 1

   * - Corner
     - Reach -31 / +31 (mV)
     - Step (mV)
     - Worst seed offset (mV)
     - Reach over worst offset
     - Calibration failures
   * - ss
     - -20.75 / 21.32
     - 0.678
     - -23.30 (seed 3, ratio 1.5)
     - 0.89
     - 1
   * - tt
     - -26.04 / 26.99
     - 0.855
     - -22.56 (seed 3, ratio 1.5)
     - 1.15
     - 0
   * - ff
     - -35.99 / 36.19
     - 1.164
     - -23.64 (seed 3, ratio 1.5)
     - 1.52
     - 0

We aimed for a reach of at least 1.25 times the worst seed offset at every common mode and corner,
with a step that keeps the offset and ratio rows met.

Attempt 1: varactors twice as wide
----------------------------------

Every trim varactor has twice its fins (2, 4, 8, 16 and 32 fins a side), so the binary weights
and the sign-magnitude decode are unchanged. The control-line decoupling capacitors keep about
0.5 fF a varactor fin (1, 2, 4, 8 and 16 fF). Every device keeps its junction areas for its own
fin count.

A check with the block testbench at ss (benches/blocks/sense_cmp_tb.sp run by benches/ngrun against
a copy of the cell, build/comparator/tb_base_ss and tb_x2_ss) gave a reach of -19.3 / +22.7 mV
before and -33.3 / +34.7 mV after, on a 2 mV ramp. Every fixed decision was unchanged, the delay
at 1 mV rose from 91 to 92 ps, and the input capacitance stayed at 3.2 fF.

The blocks bench was then run at each corner (build/comparator/x2_ss, x2_tt, x2_ff).

.. list-table:: Attempt 1, blocks bench
   :header-rows: 1

   * - Corner
     - Reach -31 / +31 (mV)
     - Step (mV)
     - Worst seed offset (mV)
     - Reach over worst offset
     - Calibration failures
     - Offset residual (mV)
     - Ratio error (%)
     - Comparator residual (mV)
   * - ss
     - -33.95 / 34.01
     - 1.096
     - -22.45 (seed 3, ratio 1.5)
     - 1.51
     - 0
     - 1.33
     - 2.37
     - 2.25
   * - tt
     - -40.87 / 42.11
     - 1.338
     - -21.75 (seed 3, ratio 1.5)
     - 1.88
     - 0
     - 1.22
     - 1.50
     - 2.43
   * - ff
     - -55.06 / 56.22
     - 1.795
     - -22.15 (seed 3, ratio 1.5)
     - 2.49
     - 0
     - 1.06
     - 1.36
     - 2.53

The worst seed offsets of seed 3 at the parked, 1.5, 2 and 3 common modes are -16.81, -22.45,
-21.02 and -19.76 mV at ss, -16.13, -21.75, -20.11 and -18.59 mV at tt, and -16.72, -22.15, -20.49
and -19.04 mV at ff. The trim is monotonic at every corner. Seed 3 now settles at trim codes 15,
20, 18 and 17 at ss.

Before, the comparator residual was 1.74, 1.31 and 1.92 mV at ss, tt and ff. It is now 2.25 to
2.53 mV and mostly positive, which is about one step plus the 1 mV rms noise of the model, because
the coarser step leaves a larger one-sided remainder. The offset and ratio rows did not move
beyond their spread between runs, and the comparator residual has no row.

The row is met at every corner with one attempt. The other circuits of the tree were those of the
working tree at the time of the runs, so the ratio error and pad figures also reflect the slice
changes in progress.
