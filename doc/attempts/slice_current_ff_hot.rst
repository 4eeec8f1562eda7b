Slice current at FF, 125 C and 0.735 V
======================================

A slice half must carry 8.0 mA / 12 within 3 % at every corner (bias_tb slice_ma, 0.6467 to
0.6867 mA), and the output stage 8.0 mA within 3 % (driver_tb i_slices_ratio1_ma to
i_slices_ratio3_ma, 7.76 to 8.24 mA). At FF, 125 C and 0.735 V, which is outside the four
crossings and was run as `ff temp=125`, the committed bias cell gave 0.7015 mA (5.2 % high) in
bias_tb and 8.397, 8.397 and 8.440 mA in driver_tb (build/design/runs/base).

Cause
-----

Operating points of bias_tb with the cell's internal nodes printed (build/design/probe/v0) show two
errors of about equal size at that corner:

- Nfold copies iref 2.6 % high (205.1 uA), because its drain (fold, 0.51 V) sits 0.19 V above the
  drain of Niref (0.32 V), and the drain-induced threshold shift of the SLVT pair moves the ratio.
  At tt the two drains are within 10 mV.
- The copy amplifier's tail node sat at 0.387 V under an output (refgate) of 0.432 V, so Ncopyinn
  had 45 mV across it. The copy's drain stayed 20 mV below the diode's drain, which gives the copy
  2.8 % more current.

Attempt 1: RVT input pair
-------------------------

Ncopyinp and Ncopyinn were changed from LVT to RVT at 32 fins, to take the tail node lower.

bias_tb was run at the seven cases and at FF, 125 C, 0.735 V (build/design/runs/item2a1). The tail
node fell to 0.331 V, but the copy's drain still sat 10 mV low, now from the unequal voltages on the
pFET load. The slice half drew 0.6917 mA (3.75 % high), so the item stayed open. The seven cases
passed (0.6590 to 0.6794 mA).

Attempt 2: RVT load and a smaller tail resistor
-----------------------------------------------

The load pair Ncopymirror and Ncopyout was also changed from LVT to RVT at 16 fins, so its diode sits
nearer the output level at hot FF. Rcopyamptail went from 8k to 4k so the tail keeps its current
under the RVT pair at SS and -40 C.

bias_tb passed at the seven cases and gave 0.6852 mA (2.78 % high) at FF, 125 C, 0.735 V
(build/design/runs/item2a2). driver_tb at that corner gave 8.206, 8.206 and 8.245 mA, so ratio 3
stayed 0.005 mA over its limit, and at ss it gave 7.787 mA at ratio 1. The item stayed open.

Attempt 3: more degeneration in the folding mirror
--------------------------------------------------

On top of attempt 2, Rpfold went from 400 to 600 ohm and Rpcopy from 120 to 180 ohm, which keeps
their 3:10 ratio and raises the degeneration from 80 to 120 mV. That lowers the fold node by about
40 mV at every corner, so Nfold's drain sits nearer Niref's at hot FF. The copy's own Vsd is the
diode's Vsg less the 70 mV of Rfold, so it does not change.

bias_tb and driver_tb were run at the seven cases and at FF, 125 C, 0.735 V
(build/design/runs/item2a3, and again with the final comments in build/design/runs/final).

.. list-table:: Slice current before and after attempt 3
   :header-rows: 1

   * - Case
     - bias_tb slice_ma (mA)
     - driver_tb ratio 1 (mA)
     - driver_tb ratio 3 (mA)
   * - tt
     - 0.6682 to 0.6686
     - 8.018 to 8.023
     - 8.051 to 8.056
   * - ss
     - 0.6580 to 0.6554
     - 7.851 to 7.821
     - 7.929 to 7.898
   * - ff
     - 0.6731 to 0.6738
     - 8.087 to 8.095
     - 8.103 to 8.112
   * - ss_cold
     - 0.6599 to 0.6554
     - 7.915 to 7.861
     - 7.948 to 7.893
   * - ff_hot_low
     - 0.6812 to 0.6741
     - 8.156 to 8.075
     - 8.206 to 8.124
   * - ss_low_passives
     - 0.6661 to 0.6647
     - 7.955 to 7.940
     - 8.004 to 7.989
   * - ff_high_passives
     - 0.6682 to 0.6699
     - 8.013 to 8.038
     - 8.042 to 8.063
   * - FF, 125 C, 0.735 V
     - 0.7015 to 0.6839
     - 8.397 to 8.191
     - 8.440 to 8.230

The driver_tb figures before are those of the bench of doc/attempts/crossed_driver_op.rst with the
tap DAC of doc/attempts/tap_dac_reach_ss.rst (build/design/runs/item3a1), except at FF, 125 C,
0.735 V, which is the committed tree (build/design/runs/base). The slice half is now 2.6 % high
in bias_tb and the output stage 2.9 % high at ratio 3 at that corner, and every run of bias_tb and
driver_tb at the seven cases passes. The item is closed, but with little margin: ratio 3 at hot FF
is 0.010 mA under its limit and ss at ratio 1 is 0.061 mA over its own.

Only device flavours and resistor values changed, and no FinFET was added or removed. The clock
and rate mux benches also include the bias cell, and they were rerun at the seven cases on the final
tree (build/design/runs/final, 28 of 28 runs pass with bias_tb and driver_tb). Against
doc/results/crossed_corners.txt, which ran on the committed cells, the clock bench's swings move by
at most 0.6 mV a side and the rate mux's half-speed ckf swing by at most 5 mVppd (593.9 to
588.9 mVppd at ss_low_passives). Two effects were not measured:

- At SS and -40 C the amplifier's tail runs in triode and carries about 10 uA instead of 15 uA, so
  the reference can settle more slowly from a supply ramp. No start-up transient was run.
- The slice current over mismatch seeds was not rerun, because the blocks bench was not run on the
  new values.
