Slice headroom at ss
====================

The blocks bench holds the ratio error after trim to 5 % (row ratio_error, the worst of mismatch
seeds 1 to 20 and of ratios 1, 1.5, 2 and 3, each seed calibrated by lane_ctrl on its own model and
its codes applied to the transistors). We aimed at 2 % or less at tt, ss and ff with every other
blocks row held. The design review (Review of the trained lane, slice headroom at ss) found the on
pair of a slice in triode at ss. On commit 9be021b the row was 3.50 % at ss (seed 8, ratio 3).

Every figure below is from the schematic, with codes from the model and the RTL unless it is
called an estimate. Runs are in build/slices/. All runs were made on commit 9be021b with this
item's edits in the working tree. The tree also held uncommitted edits of other items to the
benches, the model and the clock input cell, and none of them touches the driver's DC states.

Operating point
---------------

The state that limits is ratio 3 with the main stream high and the post stream low, where the
current of all twelve slices flows into txn (455 mV at ss). The table gives a slice in that state at
ss with no mismatch and every code at 0, from a small deck of the driver and bias cells
(build/slices/decks/slice_op.sp). Saturation voltages are BSIM-CMG's vdssat.

.. list-table:: One slice at ss, ratio 3, main high and post low, no mismatch
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - On pair Vds / vdssat (mV)
     - 140 / 171
     - 161 / 153
     - 161 / 153
     - 150 / 148
   * - Tail Vds / vdssat (mV)
     - 317 / 251
     - 295 / 254
     - 294 / 228
     - 304 / 217
   * - Off pair leakage (uA)
     - 4.5
     - 2.0
     - 1.9
     - 1.5
   * - Main tail current, both streams high against main high and post low
     - +0.85 %
     - +0.57 %
     - +0.49 %
     - +0.43 %
   * - Main tail current at ratio 1 against post tail current at ratio 3, both streams high
     - -1.21 %
     - -0.84 %
     - -0.72 %
     - -0.63 %
   * - Ratio 3 error after trim, estimate
     - -2.20 %
     - -1.31 %
     - -1.12 %
     - -0.97 %
   * - Ratio 3 error after trim, mean of the 19 calibrated seeds
     - -2.32 %
     - -1.44 %
     - -1.25 %
     - -1.09 %

Runs: build/slices/op_base_ss, op_plvt128_r112_ss, op_a2chk_ss and op_p144t52_ss.

Cause
-----

With the pair in triode the pair's source follows its pad, and a tail a little above its knee
carries about 0.07 % more current for each millivolt on its drain. The ratio-3 levels are taken
with the pads at different heights, so the slice current is not the same in all four. That alone
gives -0.6 % at codes 0.

The larger part comes through the calibration. The model takes each main pair's current from the
ratio-1 state, where every slice pulls one pad and the tails sit lowest, and each post pair's
current from the ratio-3 state with both streams high, where the post pad is 140 mV higher. The
model therefore sees the main pairs about 1.2 % weaker than the post pairs at ss, and lane_ctrl picks
a tap code about one step below the one that the transistors need. At ss one tap step moves the
ratio-3 error by about 1 %.

The estimate in the table applies the tap current that nulls the model's main current against its
post current to the four DC levels of the transistors. It follows the measured means within 0.13 %.
Around that mean the seeds spread by up to 1.3 %, from the one-step resolution of the tap code and
from the tap DAC's own steps near code 0: on seed 8 the steps from code -3 to +3 are 0.43 to 0.86 mV
at the pad, where the model interpolates 0.47 mV a step (build/slices/tapsweep_s8).

Attempt 1: LVT pairs
--------------------

The four pairs of each slice went from 96-fin SLVT to 128-fin LVT. The higher threshold takes the
source down and gives the pair its Vds, and the extra fins hold the tail above its knee. The pair
of the slice reference in the bias cell went from 96-fin SLVT to 112-fin LVT. Its gate is at vdd
and a slice's is at the pre-driver's high level, 9 mV lower at ss. A 128-fin reference left the
slices 2.7 % low at ss, and 112 fins keep the slice current where it was before (7.86 against
7.82 mA at ss, 8.02 against 8.02 at tt).

Attempt 2: wider tails
----------------------

Attempt 1 was kept and every slice tail and the reference tail went from 40 to 48 LVT fins. The
lower density takes 26 mV off the tail's saturation voltage and 41 mV off vbref at ss. The other
devices on vbref (the reference FETs of both trim DACs and two in the bias cell's error amplifier)
carry less current by about the same fraction. The tap DAC's reach fell by 11 % at ss, and at
ss_low_passives it is 11.6 mV against the 10 mV it must keep. We stopped at 48 fins for that reason.

Attempt 3: wider pairs and tails
--------------------------------

Attempt 2 was kept with 144-fin pairs, 52-fin tails and a 126-fin reference pair. The mean moved as
estimated, but the worst seed (seed 11, tap code -3) came out at -2.28 %, against -2.09 % for
attempt 2. The pads and the pre-driver carry 12.5 % more pair fins, and the operating point deck
gives a tap DAC reach of 10.7 mV at ss_low_passives. Attempt 2 was kept.

Results
-------

.. list-table:: Blocks bench, worst of 20 seeds (ratio error also per ratio: 1.5 / 2 / 3)
   :header-rows: 1

   * - Run
     - Ratio error (%)
     - Per ratio (%)
     - Pad swing (mVppd)
     - Offset residual / raw (mV)
     - Calibration failures
     - Half speed errors / bits, eye, setup / hold
   * - Before, ss (base_ss)
     - 3.50
     - -1.68 / -2.32 / -3.50
     - 387.4
     - 1.15 / 2.80
     - 1
     - 0 / 82, 153.2 mV 0.903 UI, 128.4 / 30.4 ps
   * - Attempt 1, ss (a1_ss)
     - 2.76
     - -1.41 / -1.47 / -2.76
     - 394.5
     - 1.36 / 3.25
     - 1
     - 0 / 82, 154.1 mV 0.901 UI, 128.4 / 30.4 ps
   * - Attempt 2, ss (a2_ss)
     - 2.09
     - -1.15 / -1.43 / -2.09
     - 395.1
     - 1.33 / 3.25
     - 1
     - 0 / 82, 154.3 mV 0.897 UI, 128.4 / 30.4 ps
   * - Attempt 3, ss (a3_ss)
     - 2.28
     - -1.22 / -1.25 / -2.28
     - 395.2
     - 1.32 / 3.19
     - 1
     - 0 / 82, 154.1 mV 0.897 UI, 128.4 / 30.4 ps
   * - Before, tt (base_tt)
     - 1.45
     - -0.77 / -1.43 / -1.45
     - 378.7
     - 1.27 / 3.93
     - 0
     - 0 / 82, 151.3 mV 0.913 UI, 133.2 / 26.2 ps
   * - Attempt 1, tt (a1_tt)
     - 1.51
     - -0.68 / -0.95 / -1.51
     - 379.3
     - 1.40 / 4.21
     - 0
     - 0 / 82, 151.1 mV 0.913 UI, 133.0 / 26.3 ps
   * - Attempt 2, tt (a2_tt)
     - 1.57
     - -0.59 / -0.76 / -1.57
     - 378.3
     - 1.32 / 4.20
     - 0
     - 0 / 82, 150.9 mV 0.912 UI, 133.2 / 26.2 ps
   * - Before, ff (base_ff)
     - 1.51
     - -0.69 / -1.19 / +1.51
     - 346.0
     - 1.27 / 4.89
     - 0
     - 0 / 82, 139.4 mV 0.912 UI, 136.8 / 22.8 ps
   * - Attempt 1, ff (a1_ff)
     - 1.58
     - -0.50 / -0.84 / +1.58
     - 345.1
     - 1.26 / 5.00
     - 0
     - 0 / 82, 138.7 mV 0.913 UI, 136.7 / 23.0 ps
   * - Attempt 2, ff (a2_ff)
     - 1.84
     - +0.79 / -0.98 / +1.84
     - 344.3
     - 1.22 / 5.00
     - 0
     - 0 / 82, 138.5 mV 0.912 UI, 136.8 / 22.8 ps

The baseline at tt and ff ran on a copy of the tree with the committed slice and bias cells
(build/slices/basetree). In every run the idle-exit and rate-change cases gave 0 bit errors and no
calibration was started again. The one calibration failure at ss is seed 3 in every run, before
and after. Its comparator offset at the ratio-1.5 tap common mode is -23.3 mV, beyond the
comparator trim's -20.75 mV, so lane_ctrl ends in its trim fail state at ratio 1.5. The slices do
not set that offset, and the item is left to the comparator.

At ss the worst ratio error fell from 3.50 to 2.09 % and the mean at ratio 3 from -2.32 to -1.25 %.
At tt and ff the means at ratio 3 moved from -0.60 to -0.28 % and from -0.07 to +0.26 %, and the
worst seeds stay under 2 %. We did not reach 2 % at ss. The slices have about 50 mV above the sum
of the two saturation voltages at ss, and the tap DAC's reach at ss_low_passives bounds the tails.
Of the -1.12 % estimate at ss, about -1 % is the model's view of the main current and the rest the
compression of the levels, and the seeds spread round it with the tap code's resolution near code 0.

Driver and bias benches
-----------------------

benches/blocks/bias_tb.sp now carries a slice half of attempt 2 (128-fin LVT pair over a 48-fin LVT
tail). The driver and bias benches were run at the seven cases, on the copy of the tree with the
committed cells (build/slices/cases/base) and with attempt 2 (build/slices/cases/a2).

.. list-table:: driver_tb and bias_tb, before / attempt 2
   :header-rows: 1

   * - Case
     - Slices at ratio 1 (mA)
     - Slice half, bias_tb (mA)
     - Offset reach at ratio 1, +31 (mV)
     - Tap reach, +31 (mV)
     - Pad rise at ratio 1 (ps)
     - Pre-driver rise (ps)
   * - tt
     - 8.023 / 8.023
     - 0.6686 / 0.6686
     - 20.3 / 23.1
     - -15.3 / -13.3
     - 13.8 / 15.0
     - 16.7 / 19.5
   * - ss
     - 7.820 / 7.893
     - 0.6554 / 0.6616
     - 19.1 / 23.3
     - -14.6 / -13.3
     - 18.5 / 19.4
     - 20.1 / 23.2
   * - ff
     - 8.095 / 8.069
     - 0.6738 / 0.6720
     - 19.9 / 21.9
     - -15.0 / -13.0
     - 11.3 / 12.4
     - 13.8 / 16.3
   * - ss_cold
     - no operating point / 7.835
     - 0.6554 / 0.6529
     - no operating point / 23.3
     - no operating point / -12.8
     - no operating point / 16.3
     - no operating point / 21.1
   * - ff_hot_low
     - 8.075 / 8.113
     - 0.6741 / 0.6785
     - 16.5 / 20.3
     - -14.7 / -13.0
     - 14.5 / 15.2
     - 16.3 / 18.6
   * - ss_low_passives
     - 7.940 / 8.017
     - 0.6647 / 0.6723
     - 16.6 / 19.6
     - -12.5 / -11.6
     - 15.5 / 15.8
     - 16.1 / 17.8
   * - ff_high_passives
     - 8.034 / 8.007
     - 0.6699 / 0.6672
     - 23.4 / 26.3
     - -17.4 / -15.1
     - 13.8 / 15.3
     - 18.5 / 21.8

Every case meets the bench criteria: slice current within 3 %, offset reach at least 16 mV at every
ratio, tap reach at least 10 mV, ratio 2 from DC levels between 1.999 and 2.005, and the bias
cell's load drops at least 0.279 V. The tap step at ff_high_passives fell from 0.56 to 0.48 mV. With
the committed cells the driver bench found no operating point at ss_cold (node iref), and with
attempt 2 it converged. The cost is bandwidth: the 128-fin pairs load the last pre-driver with a
third more gate and the pads with a third more pair drain, and the pad rise at ratio 1 is 0.3 to
1.5 ps longer.

Lane at ss
----------

The lane bench was run at ss on the copy of the tree with the committed cells
(build/slices/lane_base_ss) and on the same copy with attempt 2 (build/slices/lane_a2_ss). Both
run seed 1 at ratio 2 with the codes that lane_ctrl found on that seed's model.

.. list-table:: Lane at ss, before / attempt 2 (schematic)
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 2
   * - Bit errors / bits compared
     - 0 / 301
     - 0 / 301
   * - Far-end eye height (mV)
     - 37.9
     - 38.3
   * - Far-end eye width (UI)
     - 0.627
     - 0.628
   * - Driver output a side, from the .ac at the pads
     - 52.96 ohm, 109.8 fF
     - 54.71 ohm, 129.1 fF
   * - Model eye height (mV), error against the transistors
     - 37.1, 2.0 %
     - 38.3, 0.1 %
   * - Energy (pJ/bit)
     - 0.696
     - 0.695

The eye height misses its 40 mV row in both runs, so the shortfall is not from the slices. The
19 fF of added pad capacitance did not lower the eye at ss. We did not separate the causes: the tap
code of seed 1 moved from -1 to 0, and in the driver bench at ss the ratio-2 level one UI after an
edge is nearer its DC value (ratio2_tran 1.848 against 1.828).

