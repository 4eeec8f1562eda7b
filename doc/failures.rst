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
   498 and 452 mVppd instead of 570. The pairs were doubled to 96 and 256 fins, which gave 573 and
   575 mVppd at ss and shortened the pad rise at ss from 17.3 to 14.8 ps. The first pre-driver's
   pair has 128 fins since, because 96 left a slower edge.

Tap DAC tails in triode
   The stack under the pads (pair, sign switch, bit switch, tail) left the tails in triode, and the
   full scale was 0.36 mA instead of 0.54 mA. The bit switches were given twice their tail's fins,
   the sign switches 64 fins and the pairs 48, with a 1:1 PMOS mirror. The sign switches went to
   128 fins and the mirror to 37:48 later (Tap DAC reach at ss).

Slice tail bias at ss
   The slices carried 8.50 mA at tt, 8.93 mA at ff and 7.72 mA at ss against 8.0 mA. The diode
   that set vbref sat at its own gate voltage while the slice tails sit at 0.32 to 0.47 V of Vds
   behind their pairs, and a 25-fin LVT tail needed 0.68 V of gate at ss, above the supply. Each
   tail was given 40 LVT fins, and iref was run through a 6:40 copy of a slice half in the bias
   cell, so the reference tail sat near the Vds of the slice tails. The driver bench gave 8.03,
   7.90 and 8.14 mA at ratio 1 (tt, ss, ff). The tails went to 48 fins and the copy to a whole
   slice half later (Slice current over mismatch seeds, Slice pairs in triode at ss).

Offset DAC reach at ss
   The offset DAC reached 16.0 mV at the pad at tt but 10.3 mV at ss. The gain of the parked
   slice pairs, which run near weak inversion, falls by about 28 % from tt to ss, and 4-fin LVT
   steering devices pulled the bit nodes to 0.09 V at ss. A unit taken from vbcs would not follow
   that gain, because its drop across the pre-driver load tracks vdd. The unit is now the Vgs
   difference of two SLVT pFETs of unequal density across a resistor, which rises from tt to ss
   like the inverse gm of the slice pairs, and the steering devices are 16-fin SLVT. The driver
   bench gives 18.1, 16.9 and 18.0 mV at ratio 1 (tt, ss, ff).

Word clock level in reset
   The cml2cmos comment said that wclk stays low while the dividers are held in reset. The cell's
   output follows its ckp input, and the lane feeds it ck168n, which the reset holds high, so wclk
   is high in reset. The clock bench had fed ck168p. It now wires the cell as the lane does, and
   the comment says high (clock_tb at tt).

Offset DAC reach over mismatch seeds
   With mismatch the parked reach at ratio 1 ran from 13.0 to 26.3 mV over the 20 seeds at tt,
   against 18.1 mV nominal. The 8-fin unit diode, the 16-fin bit tail and the 8-fin dense pFET of
   the unit generator moved it most (15, 9 and 4 % for a 10 mV shift). The diode now has 32 fins,
   every tail twice its fins, all with source resistors that drop 60 mV, and the dense pFET 32
   fins. The degeneration resistor was lowered so the nominal reach is about 20 mV at every
   corner. Seeds 1 to 20 at tt give 17.9 to 23.2 mV (driver states of the blocks bench per seed).

Tap DAC reach over mismatch seeds
   The tap reach ran from 10.1 to 15.1 mV over the seeds at tt and down to 9.3 mV on one seed at
   ss. Its 3-fin reference, 6-fin pFET pair and 2-fin unit diode each gave about 4 % of spread.
   They were made four times larger at the same density, and the unit diode and tails SLVT so the
   pFET mirror keeps more Vds at ss. Seeds 1 to 20 at tt gave 11.8 to 14.9 mV. The unit diode and
   the pFET diode grew again later (Tap DAC reach at ss).

Slice current over mismatch seeds
   The slice current at ratio 1 ran from 7.12 to 9.43 mA over the seeds at tt (7.4 % at one
   sigma), and the worst seed at ff gave 317 mVppd of pad swing, because iref set vbref through a
   6-fin reference tail. A 100 uA reference at slice density cannot match better than about 6 %
   whatever its width. iref now feeds a full slice-half copy at 0.667 mA through a 2:1 nFET mirror
   and a 3:10 pFET mirror, both with source resistors, and a small amplifier holds the copy's drain
   at the pFET diode's drain so both pFETs see the same voltages at ss. A series stack as the
   reference matched well but tracked the slice tails badly over corners. Seeds 1 to 20 at tt give
   7.60 to 8.38 mA (2.8 % at one sigma) for 0.87 mA more supply current.

Tap DAC reach at ss
   The nominal tap reach was 10.6 mV at ss and 15.1 mV at ff, and 9.1 mV at ss with resistors 15 %
   low, against the 10 mV planned. The spread over corners was in the DAC's own current. The 8-fin
   unit diode sat at 0.41 to 0.46 V of gate while the tails keep only 0.18 to 0.27 V under the
   pads, so both mirrors lost current at ss. With a 32-fin diode, four tail fins a unit, wider bit
   and sign switches and a 48-fin pFET diode, the reach is 12.3 mV at ss with resistors 15 % low
   and 15.0 mV at ff with a 0.48 mV step (doc/attempts/tap_dac_reach_ss.rst).

Reference start-up at ss
   From a supply ramp the new reference settled in about 20 ns at ss, because its amplifier, then
   at 12.5 uA, slewed a 200 fF coupling capacitor. The bring-up waits 5 us before calibration, so
   the product is not affected. The lane bench starts every bias node at the corner's own operating
   point, since from typical values the reference still moved by 3 % at 4 ns.

Slice pairs in triode at ss
   With 96-fin SLVT pairs over 40-fin LVT tails the on pair sat at 0.14 V of Vds against 0.17 V of
   saturation at ss when all twelve slices pull one pad. Its source followed the pad, and the tail
   current moved with the pad level. The model takes the main currents at ratio 1 and the post
   currents at ratio 3, so lane_ctrl picked tap codes about one step low, and the ratio error after
   trim reached 3.50 % at ss. The pairs are now 128-fin LVT and the tails 48-fin LVT, with the slice
   reference in the bias cell to match (112-fin pair, 48-fin tail). The blocks bench gives 2.09 % at
   ss, 1.57 % at tt and 1.84 % at ff (doc/attempts/slice_headroom_ss.rst).

Serialiser
----------

Mux swing fell with unequal inputs
   With LVT clock switches a clock low of 0.4 V leaves the off switch about 36 % of the on current,
   so the idle pair pulled the mux output towards its own bit and the swing for unequal inputs was
   43 % of that for equal ones. The clock switches were made RVT and the data pair twice their
   fins, which brought the ratio to 0.77 at tt. The final-stage mux moved to SRAM switches later
   (Final-stage mux and latches pass the next bit).

Latches lost their bit during hold
   A hold pair half the size of the track pair flipped within 30 ps when the input changed during
   hold, and at ss it flipped even with equal pairs. The hold pair now equals the track pair and
   the hold-side clock switch has at least twice the fins of the track side.

8:4 and 4:2 stages sampled late in their eyes
   Sampling on the rising edge put the 8:4 and 4:2 stages about 21 ps before the next transition.
   They sample on the falling edge of their clocks, which centres them.

4:2 clock reversed by the tree's port order
   The tree listed its ck42 ports in the opposite order to the one its instances assumed, so the
   4:2 stage still sampled on the rising edge of ck42, about 32 ps before the next transition at
   tt. The port order was corrected. The stream now leaves the final stage 2 UI earlier with the
   same bit order (serialiser block bench at tt).

Hold margin at the final stage
   The 4:2 data cross about 19 ps after the rising ckf edge that the final stage samples on,
   because only the first divider (about 14 ps) and the 4:2 mux (about 5 ps) lie between them.
   The first lane's review had read about 4 ps from one side of ckf. On the differential nets the
   timing bench gave 18.8 ps of hold at tt and 14.5 ps at its worst case, inside the 8 ps the
   project holds it to. 16 fF on each 4:2 mux output were tried to centre the crossing, which gave
   at least 26.7 ps, but the slower 4:2 edges reached the final-stage latches with 123 mV instead
   of 222 mV at ss. They were taken out when the lane eye at tt was found at 59 mV instead of 65 mV
   in the same run. The lane without them gave 59.0 mV as well, so they were not the cause of that
   loss (see Eye loss since the clock-path changes). They stay out, as the margin meets its row
   without them.

Final-stage mux and latches pass the next bit
   With junction areas the lane's far-end eye at ss fell to 32.3 mV. The tail-less mux's RVT clock
   switches still conducted with the clock low near 0.37 V at ss. With the clock low 0.3 V under
   vdd, the unselected pair, whose latch already holds the next bit, gave 16 % of the output at ss
   and 26 % at ff, and the latches' RVT track switches let the next bit into the held output the
   same way. The mux clock switches are now 80 SRAM fins over a shared 100 ohm tail resistor, which
   leaves 1 to 2.4 % of leak, and the latch switches are SRAM (18 track and 48 hold fins). The
   lane's eye at ss is 47.8 mV (doc/attempts/eye_height_ss.rst).

4:2 latches lost the held bit at ss with resistors 15 % low
   `make final-timing` on commit fb0013c gave 13.5 ps of setup and 6.4 ps of hold at the final
   stage's inputs at ss with passives 0.85, and three of 20 sampled main bits were wrong. The
   dividers have no tail, so lower load resistors raised ck42's low level from 0.22 to 0.30 V. The
   RVT track switch of the 4:2 cell's hold latch then conducted during hold, and the next bit
   overwrote the held one up to 50 ps early. Setting either ck42's low level or the 4:2 latch
   swing back to its ss value gave 47 and 28 ps in trial runs. The latch's clock switches are now
   SRAM (11 track and 30 hold fins), as in the final stage, and the timing bench passes all 20
   cases (commit 3128d6d).

Tree mux outputs short of their swing at ss with resistors 15 % low
   The serialiser block bench at ss with resistors 15 % low gave 244, 277 and 275 mV a side at the
   16:8, 8:4 and 4:2 mux outputs on commit 035bbc3, and 245, 280 and 262 mV with the first
   rate-sized cells (commit 6042391), while every latch node swung at least 362 mV. A mux has no
   hold phase, so it carries only its clock switch's current, 10 % under a latch's average at tt
   and 21 % under at ss, and it had the latches' load. Each tree mux now has its own load, about
   0.5 V of drop at tt (25k, 12k and 2.8k ohm), which gives 316, 313 and 312 mV a side there
   (commit e065a37).

16:8 latches on SRAM switches lost a bit in the pair at ss
   With the 16:8 and 8:4 latches on one- and two-fin SRAM clock switches, lane 1 of the pair at ss
   (seed 2) lost 12 of 349 bits, always the same bit of the word. Its 16:8 retiming latch for bit 12
   took the wrong value at each rising ck168 edge. An SRAM switch is nearly off while the clock
   crosses mid-level at ss, so both tails of the latch let go together, the outputs rose towards
   vdd, and the tracked difference fell to about 30 mV, under the hold pair's 37 mV offset. The
   16:8 and 8:4 latches now have RVT switches, as the slow latches had before, and lane 1 sends
   with no error at ss (design run of the pair at ss on the cells of commit 7222440, with the
   16:8 mux load still at 25k, and `make pair` on commit 7222440). The muxes keep their SRAM
   switches, which hold no state.

Serialiser tree with mismatch at ss with passives 15 % low
   The serialiser block bench with every device of the tree and final stage drawn from a mismatch
   seed loses a few bits at ss, 125 C, 0.665 V with resistors and capacitors 15 % low. On the
   present cells 7 of 10 seeds lose 1 to 6 of 128 bits. The same seeds pass at ss with the
   corner's own passives, and on commit 035bbc3, before the tree's currents were cut, 3 of 4 seeds
   tried there lost 2 to 9 bits. The first wrong values appear on the 16:8 outputs. Equal track
   and hold switches of two RVT fins with 4-fin pairs cut it to 5 of 10 seeds. The lane's and the
   pair's seeds pass at that crossing (make pair). This is open in signoff/pending.

Clock path and bias
-------------------

Replica error amplifier gain
   A single-stage error amplifier left the replica drop 5 % low at tt and 12 % low at ss. A pFET
   second stage was added, with vbcs as the dominant pole.

Bias loop stuck low
   The loop could rest at vbcs of 0.17 V with the replica at vdd, because the 2-fin pFET second
   stage was weaker than its sink. It is now 6 fins against a 2-fin sink, and the drop is within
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
   too little Vds, so the swing was 0.265 V a side. Pairs as wide as the tail gave 0.303 V. The
   clk_in and ckf buffer pairs have since grown to 2.7 and 2 times their tails (Final-stage clock
   short at ss, Clock input short on the sine bench clock).

Word clock inverted during a long reset
   AC-coupled self-biased inverters in cml2cmos drifted to their trip point while ck168 was held in
   reset. DC-coupled cross-coupled inverters replaced them.

vbref diode short of current
   A plain 4-fin diode sits at 0.54 V of Vds against 0.3 V in the mirror, and DIBL cut the
   mirrored current to 0.569 mA. A 3-fin diode over a stack of 1-fin devices gave 0.673 mA, until
   the copy of a slice half replaced the diode (Slice tail bias at ss).

Divider start set by the release instant
   rst pulled each divider's latches down directly, so where the release fell between two clock
   edges decided which edge started each divider. Each div2 now samples rst with two small latches
   on its own input clock and lets go of its master only while the clock is high, so the chain
   starts on one ckf edge and every later divider on an edge that is already fixed. The first cut of
   the sampling latch (4.8 kohm loads, 2- and 4-fin clock devices) sat at 0.30 V low at ss, near its
   inverter's trip point, and let the second divider start early. 6.4 kohm loads, 3- and 5-fin clock
   devices and a 2-fin RVT pull-down in the inverter give lows of 0.13 to 0.23 V. The first wclk
   edge now comes 1.022 ns after the release at tt, seven ckf periods later than before, and each
   divider draws 0.1 mA more.

Final-stage clock short at ss
   The rate mux's current comes from its own select devices, so at ss its output swung about 0.2 V
   a side with the lane's input clock. The ckf buffer pair, as wide as its tail, left 7 % of the
   tail current on its off side, and ckf swung 249 mV a side in the lane at ss. The pair is now
   twice the tail (168 fins). With resistors 15 % low at ss the mux swing fell further and ckf
   reached only 219 mV a side in a bench driven like the lane, so the mux loads went from 600 to
   850 ohm, which gives 264 mV there and 318 mV at ff with resistors 15 % high.

Second word-clock pulse at ss with low resistors
   At ss with resistors 15 % low the low level of ck168 rises to 0.28 V and bumps by about 0.1 V
   when ck84 switches, and the cml2cmos input inverters tripped at 0.34 V, so wclk showed a 383 ps
   period. SLVT 4-fin pFETs over 1-fin RVT nFETs move the trip point to 0.42 to 0.46 V with the same
   load on the divider.

Slice reference high when fast and hot at low supply
   At FF, 125 C and 0.665 V with resistors 15 % low the amplifier that holds the slice copy's drain
   ran its output onto its own tail node, the copy's drain sat 20 mV low and a slice half drew
   4.3 % too much. An LVT input pair lowered the tail node by about 50 mV, and the amplifier's tail
   resistor went from 16 to 8 kohm, because the LVT pair alone starved it at SS and -40 C. The
   slice half was then 2.2 % high there, but 5.2 % high at FF, 125 C and 0.735 V, which no
   crossing covers.

Slice current at FF, 125 C and 0.735 V
   Two errors of about 2.7 % each added up there. The folding mirror's drain sat 0.19 V above the
   reference's, and the copy amplifier's LVT pair kept 45 mV across itself, so the copy's drain sat
   20 mV low. An RVT pair and load, a 4 kohm tail resistor and 120 mV of degeneration in the
   folding mirror bring the slice half to 2.6 % and ratio 3 to 2.9 % high there. Every crossing
   passes, with ss at ratio 1 0.8 % inside its limit (doc/attempts/slice_current_ff_hot.rst).

Slice current at FF, 125 C and 0.735 V with the junction areas (open)
   With junction areas on every device, bias_tb gives a slice half of 0.6878 mA (3.2 % high) at
   FF, 125 C and 0.735 V with passives 15 % low, against 0.6839 mA (2.6 %) before, just above the
   3 % the driver is held to. driver_tb there gives 8.226, 8.227 and 8.248 mA at ratios 1, 2 and
   3, so ratio 3 is 3.1 % high. With nominal passives the slice half is 2.5 % high. No crossing of
   `make crossed` covers this point, and no row of the lane moves with it. It is not mended.

Final-stage clock alternating at the prescaler rate
   The rate sweep on the real cell loads found a 38.6 ps ckf pulse at ss, against 39 ps, and the
   lane's own ckf at ss had half periods of 37.6 to 41.6 ps. The rate mux's select latch pulls its
   low output only to 0.2 V, so the idle 24-fin select device leaked about 10 uA at 125 C. The idle
   pair drew that current from whichever mux output its high prescaler input pointed at, so the
   outputs moved about 10 mV apart and swapped sides with every prescaler phase. Cross-coupled
   neutralising devices removed only part of it. Two small inverters now drive the select devices
   rail to rail, and the sweep deck gives a shortest ckf pulse of 39.5 ps at ss and 39.3 ps at tt and
   ff. What remains comes from the idle pair's floating common source, which loads one output.

Clock input short on the sine bench clock
   With the bench clock (a 12.5 GHz sine, 0.4 Vppd at the pads) the clk_in pair gets only 0.2 V of
   differential drive at its crests. A 64-fin pair on a 64-fin tail left about 16 % of the tail
   current on its off side there, and the prescaler clock swung 191 mV a side at ss with passives
   0.85, 223 mV at ff, 125 C and 0.665 V, and 236 mV at ss (ckf 248 mV at ss with passives 0.85).
   Widening the pair alone stopped near 265 mV at ff, 125 C and 0.665 V. The pair now has 128 fins
   over a 48-fin tail, and the loads are 9 % above the replica ratio. clock_tb gives at least
   272 mV at the prescaler and 288 mV at ckf at every corner and crossing, with 0.16 mA less in
   clk_in at tt.

Prescaler clock read over its start-up
   Once the clock-swing rows took the lowest whole period instead of the whole record, the lane
   run at ss in the clean-clone CI run of commit 7ceef79 read 244 mV a side at the prescaler
   against the row's 250 mV, while the whole record had read 321 mV. The swing rose period by
   period from 244 to about 300 mV over the first 3 ns after the first word, because the lane and
   pair decks started clk_in's centre tap at 0 V, and its 500 fF charge through the 1.7 kohm
   divider in about 1.1 ns a time constant at ss. Starting the centre tap alone at the divider's
   6/7 of vdd made it worse (222 mV at ss, design run on commit f6b6a80), because the 1 pF coupling
   capacitors then started 0.2 V off their running voltage, with the bench pads at 0 V, and settled
   with the centre tap in about 5 ns. The lane, pair, pattern and half-speed decks now start the
   pads at the source's mid level and the centre tap and inputs at 6/7 of vdd, and the CI run of
   commit c9ee362 reads 287 mV at ss.

Model measured on the shared reference
   Once each lane copied its own slice reference, the lane's model error at tt rose from 0.35 to
   4.37 % (design run on commit 2d03679), because the block, pattern, half-speed and duty decks
   still biased the driver from the bias cell's vbref, so the model's parameters were measured on
   other devices than the lane's tails. Those decks now carry the lane's slice_reference, whose
   devices keep the lane's mismatch draws.

Sense comparator
----------------

Offset at code 0 from the trim lines
   At the strobe the varactors pulled their control lines down by 0.13 V, and the NAND pull-ups
   differ between the two sides, which gave 4.5 mV of offset at code 0. A small decoupling
   capacitor on each control line brings it to 0.09 mV.

Trim reach larger than planned
   Once the control lines were decoupled the varactors act in full, and the reach was 39 mV at the
   input at tt against about 24 mV planned, with a 1.26 mV step. It covers the comparator's own
   offset, and every driver trim takes the mean of both swap states, so the coarse step cancels
   in the codes. The revised plan keeps it.

Trim not linear in the code
   Each varactor adds to the capacitance of the node it loads, so the trim shifts the flip by
   7.3 mV at code 4 and 14.9 mV at code 9 where a straight line through the end codes gives 5.2
   and 11.7 mV. A model transfer through three codes left up to 4.3 mV of comparator residual with
   the parked code on the transistors. The blocks bench now measures the trim once a corner at
   eleven codes, and every seed takes that transfer with its own offsets. The worst residual at tt
   fell to 2.55 mV.

Trim short of the worst seed at ss with junction areas
   The junction areas raised the fixed capacitance on the integrating nodes, so each trim varactor
   moved the threshold less. The reach at ss fell to about 21 mV, below the 22.5 mV offset of
   mismatch seed 3 at the ratio-1.5 common mode, and that calibration ended in its fail state. The
   varactors were doubled to 2 to 32 fins, with their control-line decoupling scaled to match. The
   reach at ss is 34 mV, 1.5 times the worst seed, with a step of 1.1 mV
   (doc/attempts/comparator_trim_reach.rst).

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
   0.14 V of 0.43 V. The lane bench started both nets at their typical values, and the replica loop
   trimmed them to the corner's own values before the host released the divider reset. It now
   starts every bias node at the corner's own operating point (Reference start-up at ss).

Lane solver settings
   With junction areas and the sine bench clock, reltol=1e-2 (with abstol=1e-7 and vntol=1e-4)
   moved the far end by 0.58 mV against the default settings, a 3 ps largest step by 1.05 mV and
   4 ps by 2.2 mV, over the 0.5 mV allowed. At a 2 ps step the integration error at the far end is
   of that order, so any setting that changes the time grid moves the far end by 0.2 to 2 mV. Only
   the current and voltage tolerances are loosened (abstol=1e-7, vntol=1e-4). The grid stays, 6 to
   14 % of the Newton iterations are saved, and the far end moves by at most 0.05 mV at tt, ss and
   ff.

Block measurements
------------------

Mismatch on shared subcircuit definitions
   A delvtrand appended to the device lines of the cells netlist gives every instance of a cell
   the same draws, so the eight main slices would carry identical shifts, the subset mismatch
   would vanish and the pair offsets would add coherently. The seeded netlist makes one copy of a
   cell for each instance path under tx_lane, each with its own draws, and a cell's own name keeps
   the draws of its first instance, so a block deck and the whole lane see the same devices
   (tests/test_mismatch.py).

Comparator decisions at a coarse time step
   At a 5 ps largest step the comparator stopped on a time step too small at the strobe edge,
   and the strobes that ran decided a -2 mV input as 1. At 2 ps the decisions agree with 1 ps.
   A strobe then costs about 0.5 s of CPU, so the flip searches run in one transient, stopped and
   resumed with alter between strobes. Strobes of 0.25 ns left the integrating node loaded by the
   trim varactors short of its precharge, and the searches strobe every 0.4 ns.

Latch split is not the decision
   The latch split read during regeneration is linear in the input over about 8 mV, but its zero
   sits 1.5 to 2.5 mV from the decision's flip and moves with the trim code. The search uses it
   only to place strobes, and it ends on the decisions.

Driver transients stall at control edges
   With mismatch some seeds stop with a time step too small about 10 ps after a post enable or a
   code edge, reported at the iref node. It comes with the shifted thresholds of the slice enable
   switches and the calmask inverters, and it moves with the largest step and the edge time. The
   driver runs repeat with the next setting of a fixed list after a stall, which ends with 1 ps
   edges and a tighter charge tolerance. Comparator runs that stop at a strobe edge repeat at a
   1.5 ps and then a 1 ps largest step.

Driver windows too short for the ratios
   Against windows twice as long, a 2 ns window after an idle change left 0.14 mV on 207 mV, and
   0.8 ns windows after a data change moved the ratios by 0.04 %. The windows are now 3 ns after an
   idle or ratio change and 1.2 ns after a data change (under 0.02 mV and 0.015 %).

Comparator operating point at ff
   On some seeds at ff the comparator found no operating point at any time step, because gmin and
   source stepping met a singular matrix at the thermal nodes of the trim varactors. Those runs
   start from zero with a 1 Tohm shunt on every node and the strobe low. Where a started run also
   works, the flips move by at most 0.05 mV. Which seeds need it changes with every netlist edit,
   since the mismatch draws are dealt out in instance order.

Impedance deck singular at ff with new mismatch draws
   The rate mux's four new devices moved every later device's mismatch draw, since the seeded
   netlist draws in netlist order. Seed 1's impedance deck at ff then stopped on a singular matrix
   in KLU, with gmin and source stepping failing too, and the lane and calibration benches at ff
   with it. ngspice's own sparse solver from the bias cell's operating point converges, and gives
   43.0 ohm and 124 fF a side against 43.0 ohm and 124 fF with the earlier draws. The deck falls
   back to it.

Driver operating point lost on a faulted netlist
   In the CI run of commit d5e30d8 the planted tap DAC fault made seed 9's driver deck at tt fail
   its operating point on every fallback (the transient operating point stopped at node iref),
   so the blocks bench exited and the fault counted as not caught. The healthy netlist had gone
   through at every corner. Every driver deck now runs the bias cell's own operating point first
   and gives it to ngspice as a nodeset, and the faulted seed then goes through on its first try.
   In the next CI run (commit 6c88f17) seed 4 at ff failed the same way with the nodeset, so the
   last driver decks start from zero with the bias nodes set to that operating point, which the
   faulted seed 4 at ff goes through.

Driver bench operating point at FF with resistors 15 % high
   The ratio 3 state at offset code -31 found no operating point at FF, -40 C, 0.735 V with
   resistors 15 % high, even when run alone, while it converges from a nodeset of the bias cell's
   nodes and gives -36.75 mV against +36.74 mV at code +31. The driver bench now takes the bias
   cell's solution from its first operating point as a nodeset for every later one
   (doc/attempts/crossed_driver_op.rst).

Step deck operating point on a faulted netlist
   With the tap DAC fault planted and the new divider devices, seed 1 at ff found no operating
   point in the step deck (node iref) at any of its three steps, and the blocks bench stopped in
   the clean-clone run of commit 1e9abbd. The step deck now has a last fallback with the bias
   cell's own operating point as a nodeset, which that seed's deck reaches and passes. No whole
   sign-off run has been made on the fix yet.

Blocks bench stopped by a failed calibration
   With the tap DAC dead (the planted fault) every calibration ended in FAIL, and the mode cases,
   which start from RUN, stopped the bench before it printed. The mode cases now run only when the
   mode seed reached RUN, and the bench prints what it measured, so the missing figures fail their
   rows.

Bias settling after an enable change (open)
   After a post enable change at ss the parked offset DAC output at its end codes still moves by
   about 0.1 mV between 1.5 and 6 ns, and running levels in 3 ns windows sit 0.4 to 1.8 mV under a
   DC sweep, because the reference loop of the slice bias recovers slowly from the tail-gate kick.
   Ratios and residuals are differences within one window and move far less, so the windows stay.

Blocks bench over its time budget
   The blocks bench took 846, 908 and 1241 CPU seconds at tt, ss and ff in the CI run of commit
   6c88f17 (eight runs sharing eight cores) against 12 minutes a corner. Each seed costs two driver
   transients of about 8 s, whose time goes into the control edges, about 15 comparator strobes
   at about 0.6 s, and 7 s of calibration in Icarus. Settle windows, the state order, the trim
   measured once a corner and fewer strobes a flip brought tt from 843 to 797 s in design runs, and
   the half-speed run added about 390 CPU seconds a corner. The circuit faults then reran the bench
   at every corner. The seeds now run in four fixed groups in parallel after the mode seed, each
   group carrying its own solver settings, so the figures are those of a serial run. Both circuit
   faults aim at the calibration bench, which takes the lane's seed alone.

Clock benches with stale clock loads
   clock_tb and rate_mux_tb load ckf and ck42 with plain gate devices standing in for the final
   stage and the 4:2 cells. They still held 84 and 48 RVT fins a side after those cells moved to
   SRAM clock switches of 310 to 340 fins on ckf and 104 to 142 on ck42, so clock_tb read ckf at
   299 mV at ss against 286 mV in the lane. The ckf and ck42 loads now follow the cells, and
   clock_tb gives 284 mV at ss. ck84 and ck168 kept 48 RVT fins a side for longer, against 80 and
   96 fins from the 8:4 cells and 192 and 160 from the 16:8 cells, and clock_tb now carries those.
   The reset and rate sweeps, the blocks bench's rate deck and the word-port bench had kept the
   old 84 and 48 fins. They all take one list of cell loads now (lanedriver/clockloads.py), which
   a test holds against clock_tb and rate_mux_tb.

Controller
----------

Words valid before the run configuration
   Words valid was the RUN state itself. The run configuration and the release of the constant
   word came one hclk register later, and the constant word took two more cclk registers to reach
   the core, so all-ones words followed the first valid read (172 to 178 PRBS7 errors in 48 words
   at the four ratios). Words valid now follows the core's own report of the word it sends,
   synchronised back to hclk, and needs half at its requested value.

Rate request in IDLE or WAKE
   Only RUN compared half with its applied value, so a lane idled at full speed and woken after a
   half-speed request came back at the old rate and showed one valid read before RATE. IDLE and
   WAKE now go to RATE on a half request.

Generator locked on zero
   Nothing reloaded the PRBS history, so an upset that cleared it would have sent zero words while
   STATUS showed RUN. A history with no one among the selected pattern's newest bits is replaced
   by ones before the next word.

Clock-loss bound from the bring-up time-out
   The lost-clock cases took the 1000-cycle CLOCK time-out as their bound, so a watchdog window 30
   times too long passed them. They now hold the window plus its synchronisers, 24 hclk cycles. The
   watchdog's gap counter takes its width from the window, because the 5-bit counter could never
   reach a longer one.

Start written while the lanes park
   The shared part waited in PARK for every lane to be out of bring-up, so a start written to one
   lane of the pair in the cycle after a half request kept the other lane in RATE, idle and not
   valid, through the whole calibration (lane 0 valid 102 us after the writes). PARK now waits only
   for lanes in CMP_TRIM, OFFSET or TAP, and BIAS_WAIT holds while the lanes are parked, so the
   started lane calibrates after the change at the new rate and lane 0 is valid after 4.05 us.

Second rate write in SETTLE
   A lane released from RATE while half differed again went through IDLE, and IDLE woke it in the
   cycle before the shared part parked it again, so idle fell for one hclk cycle. IDLE now wakes
   only when half is at its requested value.

Watchdog counted a trip it never sent
   The watchdog's request and the echo both left reset low, so the first comparison counted as a
   completed trip and the clock was reported present after three real round trips with wclk running
   through reset. The request now leaves reset high.

Checks that could not fail
   WAKE (2 us) outlasted every settle of the bench's lane models, so a settle count of zero passed
   every case, and no case reached the step time-out. The start check read CTRL bit 0, which
   always reads 0, and the clock-period checks read the testbench's own record of the period. A
   lane model that settles in 3.5 us, a step time-out between the offset and tap step lengths, a
   CTRL write without start after RUN, and a period measured at the controller's wclk port replace
   them. Each fails on a copy with the fault planted.

Three generators as one net a bit
   PRBS7, PRBS15 and PRBS31 written as 96 one-bit nets made a bring-up in Icarus 2.2 times slower
   (8.4 s against 3.8 s). Vector slices, each taking only bits made before it, brought it to 2.5 s.

Layout slips the router absorbs
   Floorplan and placement slips were tried as the planted layout fault on the controller of
   commit 4f2a1fa: 45 % utilisation with density 0.6, density 0.85, no detail-placement padding,
   aspect ratio 10 and 3.5 % utilisation. Each routed with no violation and a worst setup slack of
   72 to 100 ps. A lowest routing layer of M3 stopped detailed routing on unroutable nets
   (DRT-0255), and a highest of M4 stopped the floorplan, whose clock layers start at M4
   (ODB-0137), so neither is a slip that a row catches. The planted fault stops the detailed
   router after its iteration 2 instead, which leaves 49 violations.

Measurements
------------

Wire-load target short of two benches
   `make wire-loads` ran only the lane and blocks benches, while the table it writes needs every row,
   and the calibration and word-port rows added later had no figure at doubled loads. Its
   generator stopped on them. The target now runs those two benches as well.

Mode cases without an outcome
   The modes command wrote its record without an overall pass flag and exited 0 when a mode case
   failed. It now writes passed and failed_cases and fails the command.

Lane eye read during the channel's start-up
   The lane's eye at ss read 46.4 mV against 61.0 mV from the model, 31 % apart. Over the first
   nanosecond of its window the far end still carried the level held before the first word, through
   the channel's 0.1 GHz skin branch, and the eye from one nanosecond later read 53.0 mV. The lane
   bench now counts bits from word 4 after the first word-clock edge and takes the eye from word 6
   (270 bits). The model's steps were also measured with ideal 10 ps edges at the pre-driver input,
   so the model missed what the final stage and the clock path's own ckf do to the edges at ss. The
   lane bench now measures the steps through the clock path and final stage, which gives 57.5 mV
   at ss (ss lane run of seed 1, offline check of both changes on its waveforms).

Ideal-switch eye read low
   An ideal 8 mA switch at ratio 2 through the pads and channel gave 60.4 mV and 0.75 UI in an
   ngspice check against 68.5 mV and 0.83 UI from the model. The eye window started 1.3 ns after
   the stream began, and the channel's 0.1 GHz skin branch (L/R of 1.6 ns) keeps the level held
   before the stream at the far end for several nanoseconds. Over the last two of five PRBS7
   periods ngspice gives 68.48 mV and 0.827 UI against the model's 68.51 mV and 0.827 UI
   (tests/test_model_eye.py).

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

Half-speed run started before the input clock
   The input clock's centre tap charges 500 fF through its 1.7 kohm divider from 0 V, about
   2.5 ns, and until then the prescaler ran free at a 60 ps period, so the first ck42 periods of the
   half-speed run were 120 to 244 ps. The half-speed deck starts the centre tap and both inputs at
   6/7 of vdd, and ck42 runs at 320 ps from the divider start.

Timing-bench data on the 4:2 sampling edge
   The edge on which the dividers start depends on the corner and, in half speed, on the
   prescaler's phase, so data timed for tt reached the 4:2 inputs 0.2 to 4.8 ps from the ck42
   edge at ss and ff. The timing bench and the half-speed block run now read ck42 and the input
   crossings from the run, place the data midway between the sampling edges and run once more,
   and fail when the inputs still change within 0.3 of their bit from a sampling edge.

Reset sweep at a 2 ps step
   With a largest step of 2 ps the wclk latency at ff differed by 3.7 ps between two release
   positions while ck168 agreed to 0.1 ps. The reset sweep runs at 0.5 ps, and the positions agree
   within 1.2 ps.

Eye loss since the clock-path changes
   The lane at seed 1 gave 65.0 mV at tt and 53.0 mV at ss in the sign-off run of commit 6c88f17,
   59.0 and 50.7 mV after the clock-path changes, and 53.2 and 32.3 mV once every device carried
   junction areas (lane runs of the pattern model on commit 9be021b, schematic). Nothing after the
   pads takes part. The lane's own pad waveform passed through the model's loaded channel gives its
   far-end eye within 0.6 % at tt, 0.8 % at ss and 0.3 % at ff, so the channel, the start-up from
   the level held before the first word and the running disparity are all in the model, and the
   loss lies in the pad waveform. A PRBS7 pattern through the running clock path, the 4:2 and final
   stages and the driver shows three effects that the one-edge step deck missed, since it stepped
   both 4:2 outputs together with the dividers held:

   - Each final-stage mux passed part of its unselected input, whose latch already holds the next
     bit, so a bit showed during the UI before its own: about 16 % of a bit's pulse at tt and 22 %
     at ss at the mux output, a bump of about 25 mV at the pads. The RVT clock switches still
     conduct with the ckf low near 0.37 V, and the clock-path changes lowered ckf at ss. The
     junction capacitance then slowed every node around it.
   - Odd bits are shorter at the pads than even ones, by 2.6 ps at tt and 3.8 ps at ss.
   - An edge lands with the bit after it, which the model's edge term carries (1.9 mV at tt and
     5.2 mV at ss).

   The leak was the cause, and the fix is under Final-stage mux and latches pass the next bit. The
   lane now gives 59.5 mV at tt and 47.8 mV at ss (build/eye/lane_tt1 and lane_ss1, design runs).
   What is left at ss is the duty error between the two ckf halves (ckf is high 1.2 ps longer than
   half its period), which the model puts at 4 to 10 mV. Commit 6c88f17 was not run again.

Model eye from one-edge pad steps
   With junction areas the one-edge step model gave 62.6 mV at tt against the transistors' 53.2 mV
   (17.7 %), and 58.2 mV at ss against 32.3 mV. Its deck held the dividers in reset and stepped both
   4:2 outputs at once, so it saw neither the even and odd bits apart nor the next bit leaking
   through the final-stage mux, and it took 50 ohm for the driver. The model now fits even and odd
   pad pulses by least squares to a PRBS7 pattern through the running clock path at the lane's
   codes, with the comparator on the pads, and takes the driver's admittance from an .ac at the
   pads (48.1 ohm and 104 fF a side at tt). Its error was 0.4 to 4.0 % at tt, ss and ff.

Pad pulses linear in the bits
   Even and odd pulses alone left 5.7 mV rms of misfit on the tt pattern (8.5 mV at ss), nearly
   all at the edges, and put the model's eye 1.9 mV above the eye of the same pulses with an edge
   term. A pulse on the product of each bit with its two neighbours (the edge term) takes the misfit
   to 2.0 mV at tt and 4.9 mV at ss.

Word port
---------

Word-port deck slow at a 1 ps step
   With the 16 kit flip-flops and their parasitics (about 8,900 equations), a 1 ps largest step
   took 14 Newton iterations a point, and 3 ns cost 711 CPU s at tt. Started with uic at a 5 ps
   largest step it takes about 3.5 iterations a point, and a corner runs in 65 to 110 CPU s.

Time step too small at ck168p
   At a 10 ps largest step with trapezoidal integration the runs stopped when all 16 D inputs
   switched together. The bench runs at 5 ps with 0.15 fF times wirescale on the ck168 nets, and a
   run that still stops is repeated at 10 ps and then 2 ps with gear integration.

Driver delays read from power-up
   Started with uic, the D nets cross vdd/2 while the supply comes up, and the clock run read those
   crossings as the trial edges. Only crossings after the start of the trial window are taken.

Controller flow
---------------

Placement abort
   Timing-driven global placement aborted in 3_3_place_gp on an assertion in the resizer's
   required-time update. Placement runs wirelength-driven, and timing is repaired after it.

Clock tree crash on the core clock
   The tree builder crashed (signal 11) with cclk generated on the inverter after the divider
   register, because the stock step repair_clock_inverters replaced that inverter by one copy per
   register and left the clock on a deleted pin. A PRE_CTS_TCL marks the gate dont_touch.

Routing stall
   At 45 % utilisation and a density of 0.6 the router was left with two M1 spacing violations at
   flip-flop pins, and its stubborn-tile passes ran for minutes each, growing to 3.3 GB. With
   utilisation 35 %, density 0.45 and one site of padding it routed clean. The controller of commit
   4f2a1fa routed clean at 45 % and 0.6 as well.

Detailed routing dominates the flow's time
   Detailed routing took 10 of the flow's 17 minutes on 2 cores. Each full router pass costs 7 to 10
   CPU minutes, most of it on M2 end-of-line and pin-access conflicts at the cells' M1 pins, and the
   router always makes two such passes (694 and 44 violations, then 0). A wider floorplan, other
   layer adjustments, a lower top layer and banning AO221x1 and OA222x2 left the first pass at 700
   to 860 violations. The flow now skips its metric reports and IR-drop estimate and routes on
   every core, and takes 7.7 minutes alone on 8 cores.

Spinning threads doubled the flow's CPU time
   Beside the lane simulations the flow on 8 threads took 1419 CPU s, against 714 on 4 threads that
   sleep while they wait. At 8 spinning threads global placement alone took 400 CPU s, about 11 at
   one thread. The flow now runs on 4 threads with OMP_WAIT_POLICY=PASSIVE, fixed in its
   configuration rather than taken from the machine, and gives the same layout at 1, 2, 4 and 8
   threads. numpy's OpenBLAS threads spun the same way between calls. The tests took 404 CPU s
   against 79 on one thread, so the Makefile and every bench set one BLAS thread.

Fast corner dropped from CORNERS is not caught
   The planned layout fault, hold repaired at the slow corner alone, leaves the design clean,
   because no hold repair happens at either corner (the worst fast hold slack is about 22 ps
   without it). The planted fault stops the detailed router after its iteration 2.

Pair of lanes
-------------

Driver bench parameter named after the new cell
   The driver block bench stopped on an undefined parameter once the replica loop was added. Its
   nodeset parameter for the bias cell's replica node was named bias_replica, and ngspice put that
   parameter in place of the subcircuit name in the new Xreplica line. The parameter is now
   bias_replicanode.

Local ckf buffer output pair as wide as its tail
   The first local buffers had a 96-fin output pair on an 84-fin tail (48 on 42 for ck42). At ss
   with passives 15 % low the input stage swings only about 0.25 V a side, and the pair left part
   of the tail current on its off side. The final stage's clock reached 249.9 and 250.1 mV a side
   and the 4:2 clock 248.3 mV (pair_clock, schematic). The output pairs are now twice their tails,
   as in the shared ckf buffer, and the same case gives 282.1 and 290.9 mV.

Dividers short of swing with doubled wire loads
   At ss with doubled wire loads the first divider drives two doubled spines and both lanes' 4:2
   stages, and its output at the second divider fell to 224 mV a side. ck84 at both lanes fell to
   222 mV. The 1.6 kohm slave loads of div2 were sized for one lane. div42 and div84 now use
   div2_fanout, whose slave latch has 1150 ohm loads and larger devices in step (track pair 22
   fins, hold pair 44, clock devices 16 and 28, reset 16), and the same case gives 283 and 310 mV.
   The faster output edge takes about 2 ps from the final-stage hold at every corner (20.3 ps at
   ff, lane 1). The prescaler and div168 keep div2, and div2_fanout keeps div2's device list and
   order, so every mismatch draw stays on its device.

Crosstalk fitted against the victim's own pattern
   A least-squares fit of the victim's pad against the aggressor's edges read up to 0.84 mV of
   far-end crosstalk, three times more one way than the other through one symmetric capacitor.
   Both lanes send PRBS7, so products of the victim's own bits, which its driver's nonlinearity
   makes, are shifts of the same sequence and alias onto the aggressor's bits at some lags. The
   crosstalk is now the coupling current, C dV/dt of the aggressor's own pad waveform, into the
   victim pad's measured admittance and the model's channel. It gives 0.36 and 0.37 mV at tt, equal
   both ways.

Rate request case read each lane too seldom
   The case for a rate request during calibration checked that each lane went from calibration to
   RUN, and failed on the good RTL. It read the two lanes' STATUS in turn every 4 hclk cycles, so
   each lane was read every 8 cycles and the 2 to 3 cycles that a lane spends in RUN before the
   waiting rate change parks it went unseen. The case now judges each lane's calibration by its own
   32 searches and the codes they give. A calibration cut short by a rate change fails that check
   (12 of 32 searches on a patched copy).

Impedance deck at ff after the replica loop
   The first clean-clone CI run of the pair (commit 60e37e6) lost the blocks bench and both ff lane
   runs, because the driver impedance deck of seed 1 at ff found no operating point. With KLU it
   failed as before, and its fallback, the sparse solver from the bias deck's point, now set the
   replica loop's inner nodes to the bias cell's values and failed too (trouble with node
   iref_node, gmin and source stepping failed). With only the replica's vbcs set the same deck
   converges, to 43.0 ohm and 124 fF a side against 43.0 ohm and 125 fF before the split, and that
   start is now the third try.

Driver block bench lost its operating point at one crossing
   Once the pre-drivers had their own replica loop, driver_tb's nodesets covered the bias cell and
   the replica loop. At FF, -40 C, 0.735 V with passives 15 % high the operating point at ratio 3
   with offset code -31 then failed to converge from a cold start (singular matrix, then gmin and
   source stepping failed), and the measure read the previous point's value (`make crossed` on
   commit 68a070b, 55 of 56 runs). The solution exists, because code +31 converges and the two
   codes differ only in the sign bit. Each code -31 point is now reached by a DC sweep of the sign
   bit up from code +31, so each step starts from the last, and the bench reports an error if the
   sweep stops short of vdd. All seven driver_tb cases of crossed.py then pass, with
   -41.18 mV of reach at that crossing against +41.17 mV.

Driver block bench and impedance deck lost their operating points at ff
   After the slice reference was halved and the pre-drivers resized, every device of a seeded
   netlist drew new mismatch values. driver_tb then found no operating point at ff (node iref) on
   commit 035bbc3, and at ff with passives 15 % high on commit fe2839c, and the pair's impedance
   deck for seed 2 at ff failed with KLU and with the sparse solver from the bias nodeset (singular
   matrix at a comparator node). The comparator's internal nodes float between strobes. driver_tb
   now ties every node to ground through 1 Tohm and starts each operating point with gmin stepping,
   and the impedance deck's fallback adds the same 1 Tohm. Both then converge at every corner and
   crossing, and the driver's figures at tt are unchanged to seven digits.

4:2 divider at three quarters of div2
   A 4:2 divider with three quarters of div2's fins and 2.1k loads drew 0.62 mA at tt, but ck42
   kept only 295 mV a side at ss with resistors 15 % low (clock_tb). Its load, the 4:2 cells'
   126 fins a phase, does not shrink with the divider, so the output time constant grew by a third
   and the edge no longer settled within the 80 ps half period. div2_medium has seven eighths of
   div2's fins with 1.83k loads, and ck42 keeps 314 mV a side there.

Running 4:2 delay paired the wrong edges
   clock_tb's running ckf to ck42 delay searched both edges from 9.02 ns, 0.3 ps after a ck42
   crossing. With the 4:2 divider 2 ps slower the search found the crossing before the ckf rise
   and read -61 ps. Both searches now start about 30 ps from either edge.

Reset latches of the 4:2 divider at half current
   With its reset latches at half current and half size, as in the slower dividers, the 4:2
   divider failed the reset sweep. At ss a release 65 ps after a ckf edge started ck42 on the
   usual edge but 7 ps late, and at ff no position found an operating point (timestep too small at
   node rst). The 4:2 divider is clocked by ckf, as fast as the prescaler's clock, so its reset
   latches need div2's 0.1 and 0.05 mA. With them restored every position of the sweep passes at
   tt, ss and ff.
