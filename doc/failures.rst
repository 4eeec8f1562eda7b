Design failures
===============

Each entry is a failure met while designing the lane, with its cause and the fix. Runs named here
are block benches in benches/blocks/ at the named corner (schematic), unless an entry says the
whole-lane run.

Driver
------

Series tail switch of the pre-driver
   A 48-fin switch in series with the tail dropped 0.13 V at ss, and the stage fell short of its
   swing even with vbcs at 0.6 V. The tail gate is now switched between vbcs and vss by a
   transmission gate and a pull-down, so the tail keeps its whole headroom.

Pre-driver pairs too small
   With 48 and 128 SLVT fins the off side kept about 13 % of the current at ss, and the swing was
   498 and 452 mVppd instead of 570. The pairs were doubled to 96 and 256 fins, which gives 573 and
   575 mVppd at ss and shortens the pad rise at ss from 17.3 to 14.8 ps.

Tap DAC tails in triode
   The stack under the pads (pair, sign switch, bit switch, tail) left the tails in triode, and the
   full scale was 0.36 mA instead of 0.54 mA. The bit switches now have twice their tail's fins,
   the sign switches 64 fins and the pairs 48, with a 1:1 PMOS mirror.

Slice tail bias at ss (open)
   A 25-fin LVT tail needs about 0.70 V of gate drive at ss to sink 0.667 mA at 0.31 V of Vds,
   which is above the 0.665 V supply. The bias mirror also assumes 0.3 V of Vds where the slice
   tails sit at 0.37 V, so the slices carry 6 % too much at tt and 12 % at ff. The fix planned is
   a larger tail (an SLVT device or about 32 LVT fins) and a mirror reference held at the slice
   tail's Vds.

Offset DAC reach at ss (open)
   The offset DAC reaches 10.3 mV at the pad at ss against 16 mV, because the slice gain and the
   iref-derived DAC unit both fall there. The fix planned is a DAC unit derived from vbcs, so its
   drop across the pre-driver load holds over corners.

Serialiser
----------

Mux swing fell with unequal inputs
   With LVT clock switches a clock low of 0.4 V leaves the off switch about 36 % of the on current,
   so the idle pair pulled the mux output towards its own bit and the swing for unequal inputs was
   43 % of that for equal ones. The clock switches are RVT and the data pair has twice their fins,
   which brings the ratio to 0.77 at tt.

Latches lost their bit during hold
   A hold pair half the size of the track pair flipped within 30 ps when the input changed during
   hold, and at ss it flipped even with equal pairs. The hold pair now equals the track pair and
   the hold-side clock switch has twice the fins of the track side.

8:4 and 4:2 stages sampled late in their eyes
   Sampling on the rising edge put the 8:4 and 4:2 stages about 21 ps before the next transition.
   They sample on the falling edge of their clocks, which centres them.

4:2 clock reversed by the tree's port order
   The tree listed its ck42 ports in the opposite order to the one its instances assumed, so the
   4:2 stage still sampled on the rising edge of ck42, about 32 ps before the next transition at
   tt. The port order was corrected. The stream now leaves the final stage 2 UI earlier with the
   same bit order (serialiser block bench at tt).

Clock path and bias
-------------------

Replica error amplifier gain
   A single-stage error amplifier left the replica drop 5 % low at tt and 12 % low at ss. A pFET
   second stage was added, with vbcs as the dominant pole.

Bias loop stuck low
   The loop could rest at vbcs of 0.17 V with the replica at vdd, because the 2-fin pFET second
   stage was weaker than its sink. It is now 6 fins against a 1-fin sink, and the drop is within
   2 % at every corner.

Dividers failed at ss at first
   With 1 pF of compensation vbcs had not settled when reset was released, the clocks swung only
   0.23 V and the prescaler ran at a 68 ps period. 400 fF lets vbcs settle in about 5 ns at ss.

Divider outputs balanced after reset
   With 8-fin pairs and 800 ohm loads the hold loop had a gain below one, and both outputs sat at
   0.585 V. The divider uses 16-fin track and 32-fin hold pairs with 1.6 kohm loads.

Divide by one on a real clock
   At a clock low of 0.44 V the off RVT clock device still carried 30 % of the on current, and the
   divider followed its input. The hold clock device has 20 fins against 12 for track, which holds
   down to 0.2 V of clock swing a side.

Tailed buffers short of their swing
   Pairs half as wide as the tail ran at twice the replica's current density and left the tail
   too little Vds, so the swing was 0.265 V a side. Pairs as wide as the tail give 0.303 V.

Word clock inverted during a long reset
   AC-coupled self-biased inverters in cml2cmos drifted to their trip point while ck168 was held in
   reset. DC-coupled cross-coupled inverters replaced them.

vbref diode short of current
   A plain 4-fin diode sits at 0.54 V of Vds against 0.3 V in the mirror, and DIBL cut the
   mirrored current to 0.569 mA. A 3-fin diode over a stack of 1-fin devices gives 0.673 mA.

Sense comparator
----------------

Offset at code 0 from the trim lines
   At the strobe the varactors pulled their control lines down by 0.13 V, and the NAND pull-ups
   differ between the two sides, which gave 4.5 mV of offset at code 0. A small decoupling
   capacitor on each control line brings it to 0.09 mV.

Trim reach larger than planned (open)
   Once the control lines were decoupled the varactors act in full, and the reach is 39 mV at the
   input at tt against about 24 mV planned, with a 1.26 mV step. It still covers the comparator's
   own offset. Diluting the trim with fixed capacitance on the integrating nodes is the planned fix.

Whole lane
----------

Operating point of the kit flip-flop at 25 C
   A deck with the kit's DFFHQNx1 found no DC operating point at 25 C (gmin and source stepping
   both failed), although the same deck converged at 27 C. Every transient bench skips the
   operating point with uic. Block benches ramp vdd from zero, and the lane bench holds vdd from
   the start and sets only its bias nets with .ic.

Resistor-only cell for the pad loads
   The two on-chip 50 ohm loads first stood in a leaf cell of their own, which held no transistor
   and broke the rule that every listed cell does. They now stand in the driver level beside the
   slices they terminate.

Lane run far over its CPU budget
   The first whole-lane deck ran at about 140 CPU seconds a simulated nanosecond, so a 16 ns lane
   would have taken 40 minutes. The default sparse solver spent about 0.12 s on each time point of
   a deck with some 1400 FinFETs and the flip-flops' parasitic networks, and a 0.5 ps step also
   capped the largest step. KLU halves the time a point, and a 2 ps largest step halves the count
   of points (first nanosecond at tt: 143 s, 77 s with KLU, 42 s with KLU and 2 ps).

Bias start-up longer than the lane's lead-in
   From a cold start vbref charges its 200 fF filter from the 100 uA reference and vbcs sits
   behind 400 fF of compensation, so after 1 ns vbref had reached 0.43 V of 0.59 V and vbcs
   0.14 V of 0.43 V. The lane bench starts both nets at their typical values, and the replica loop
   trims them to the corner's own values before the host releases the divider reset.

Measurements
------------

Eye labelled one UI off
   The link check first took the first phase with the fewest bit errors, which can sit at the edge
   of the open region. The eye was then labelled one UI off and refused as misaligned. The check
   now takes the middle of the widest run of best phases on a circular phase grid
   (tests/test_link.py).

Inverted stream counted as error-free
   The bit comparison searches both polarities, and the link check reported an inverted lane with
   the errors counted at the inverted polarity, so a lane with swapped outputs would have shown no
   bit errors. An inverted stream now counts its errors against the bits as sent, and the test of
   an inverted stream requires every bit to be an error.
