lanedriverslice datasheet
=========================

The lane serialises 16-bit words into a 25 Gb/s NRZ stream and drives it with one post-cursor
tap of pre-emphasis through the pads and channel. A 12.5 GHz bench clock is buffered, divided by
two three times and turned into the CMOS word clock wclk (1.5625 GHz). The logic's word is
captured by 16 flip-flops of the kit on the rising edge of wclk and enters a tree of CML 2:1
serialiser cells (16:8, 8:4, 4:2). The final stage makes the main stream d[n] and the post stream
d[n-1] at full rate, and two pre-driver stages for each stream drive 12 output slices of
0.667 mA into two on-chip 50 ohm loads. Slices 9 to 12 carry either stream, so the ratio
(a+b)/(a-b) is set to 1, 1.5, 2 or 3 by enabling their post pairs.

The controller lane_ctrl trims the output offset at each ratio and the tap current at ratios 1.5,
2 and 3 through one StrongARM comparator at the pads, which swaps its inputs so that its own
offset cancels. The Python model takes its parameters from block simulations at the same corner
and seed, calibrates with the RTL in Icarus, and the codes it finds are applied to the
transistors.

Figures are from the schematic (transistors with estimated wire loads of 0.15 fF a net) unless
they say model. Each figure names the run that made it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 0.7 V
     - one supply for every block
   * - ckp, ckn
     - in
     - CML, AC-coupled
     - 12.5 GHz clock, 100 ohm differential termination inside
   * - iref
     - in
     - current
     - 100 uA reference into the lane
   * - rst
     - in
     - CMOS
     - divider reset from the host, active high
   * - d[15:0]
     - in
     - CMOS
     - word, bit 0 sent first, captured on the rising edge of wclk
   * - wclk
     - out
     - CMOS
     - word clock, 1.5625 GHz at full speed
   * - half, idle
     - in
     - CMOS
     - speed select and idle (idle parks both pre-driver chains)
   * - post[3:0]
     - in
     - CMOS
     - thermometer enable of the post pairs of slices 9 to 12
   * - calmask[11:0]
     - in
     - CMOS
     - main pairs disabled during ratio calibration
   * - offset[5:0], tap[5:0], cmptrim[5:0]
     - in
     - CMOS
     - sign and magnitude trim codes, sign first
   * - cmpclk, cmpswap[1:0]
     - in
     - CMOS
     - comparator strobe and swap state (00 straight, 01 crossed, 10 both inputs on txp)
   * - cmpout
     - out
     - CMOS
     - comparator decision, held through the next precharge
   * - txp, txn
     - out
     - pad
     - line, 50 ohm back-terminated to vdd

Clock input
-----------

The clock input must be a differential 12.5 GHz clock of at least 400 mVppd at the pads into the
lane's 100 ohm termination, which is what a sine generator of 0.4 V peak to peak open circuit a side
delivers behind 50 ohm. Every bench that drives ckp and ckn uses exactly that source (the lane, the
block benches, the sweeps and the crossed corners; lanedriver/benchclock.py), so the clock path is
judged at the level that the lane runs on. A sine has no corners, so ngspice sets no breakpoints on
it, and its slowest edge is the harder case for the input buffer.

.. list-table:: Clock swing a side on the bench clock, clock_tb of the clock crossings on commit 7053a88 (doc/results/crossed_corners_clock.txt, schematic)
   :header-rows: 1

   * - Condition
     - Prescaler clock (mV)
     - Final-stage clock ckf (mV)
   * - tt, ss, ff
     - 316.1, 297.2, 333.3
     - 305.0, 283.0, 317.0
   * - ss at -40 C
     - 304.4
     - 296.0
   * - ff at 125 C and 0.665 V
     - 272.5
     - 285.9
   * - ss with passives 0.85
     - 279.6
     - 266.6
   * - ff with passives 1.15
     - 320.1
     - 296.8

With doubled wire loads clock_tb gave at least 294 mV at the prescaler and 299 mV at ckf at tt, ss
and ff, in design runs on commit 45a5461, before the final stage's and the 4:2 cells' clock
switches became SRAM. Those switches load ckf and ck42 more, and clock_tb now carries them and the
8:4 and 16:8 cells' loads on ck84 and ck168.

Each clock must keep at least 250 mV a side, because a tail-less CML latch was designed for about
0.3 V of clock swing and its off clock device conducts in both phases below 0.25 V. The final stage
itself holds out further. A sweep of its clock swing at ss (`make ckf-swing`, Final-stage timing)
loses no bit down to 160 mV a side, and down to 200 mV with passives 15 % low. The lane's ckf of
278.9 mV at ss (CI run of commit 7222440) and the clock bench's 266.8 mV at ss with passives 15 %
low (`make crossed` on commit 7222440) keep 119 and 67 mV over the lowest clean swing. The clock input pair is
2.7 times its tail, so the sine's 0.2 V crests still steer it, and its loads sit 9 % above the
replica's ratio. The lane rows clock_swing_final and clock_swing_prescaler measure the same clocks in
the lane run.

Word interface
--------------

The lane captures d[15:0] in 16 kit flip-flops (DFFHQNx1_ASAP7_75t_R) on the rising edge of wclk.
At their D pins each word must be valid from 60 ps before that edge until 40 ps after it, and d may
change freely outside this window. The logic's flow holds d to it with output delays of 80 ps
(max) and -60 ps (min) against wclk at the logic's port, which leaves 20 ps of skew either way
between wclk at the flip-flops and at the logic. The kit's slow Liberty asks under 35 ps of setup
and 40 ps of hold of this flip-flop at slews up to 80 ps. The lane bench changes d 320 ps after
each rising edge of wclk, in the middle of the window.

The d_port bench drives each D pin through a kit inverter so that it crosses vdd/2 1 ps inside
each end of the window, and every bit changes at both ends of every word (where the next word's bit
equals the complement held in between, d takes one more change half a word after the edge, away
from both ends). A change outside the window fails the capture, and d_port_words counts only the
words whose 16 bits changed within 2 ps inside both ends and were sampled. The clock comes from the lane's own
cml2cmos, fed by a 640 ps CML clock through 200 ohm and loaded by the 16 flip-flops and 20 fF
toward the logic. Each QN drives the tree's first CMOS inverter.

.. list-table:: Word port at both ends of the window, d_port bench of the clean-clone CI run of commit 7222440 (schematic, no mismatch)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - Words sampled at both ends / bits captured wrong
     - 16 / 0
     - 16 / 0
     - 16 / 0
     - at least 16 / 0
   * - Latest D change after the wclk edge / earliest arrival before the next (ps)
     - 38.93 / 58.86
     - 38.74 / 59.04
     - 39.28 / 58.54
     - within 40 / 60
   * - The earlier bench, whose ends could miss by 2 ps either way, with the wire loads doubled (wire-load run on commit f06dcae, bits wrong 0)
     - 39.95 / 60.03
     - 39.74 / 59.99
     - 39.87 / 59.95
     -

The wclk edge at the flip-flops rises in 18, 30.5 and 11.6 ps (20 to 80 %) at tt, ss and ff. Hold
is the tighter end. In design runs of the same bench at ss with the hold end moved in, every word
was still captured at 25 ps but not at 20 ps, so the 40 ps allowance keeps 15 to 20 ps at nominal
devices. Setup still held at 30 ps.

wclk sits high while the host holds the dividers in reset. Each divider samples rst on its own
input clock and lets go of its master only while that clock is high, so the 4:2 divider's sampling
edge on ckf starts the whole chain, and every later divider starts on an edge that is already
fixed. The host's release is taken on a rising ckf edge when rst crosses half the supply at least
12.5 ps before it at tt (14.0 ps at ss, 11.1 ps at ff), and on the next edge otherwise. Either way
every divider starts in step, and only the latency moves by one ckf period. The first rising edge
of wclk then comes 12 ckf edges and 77 ps after the release at tt (13 edges and 16 ps at ss, 12 and
65 ps at ff), about 1.02 ns. Reset is asserted at once, without retiming.

Ratio settings
--------------

.. list-table::
   :header-rows: 1

   * - Ratio (a+b)/(a-b)
     - post[3:0]
     - a (mA)
     - b (mA)
     - Steady pad swing (mVppd)
   * - 1
     - 0000
     - 8.0
     - 0
     - 400
   * - 1.5
     - 0011
     - 6.667
     - 1.333
     - 267
   * - 2
     - 0111
     - 6.0
     - 2.0
     - 200
   * - 3
     - 1111
     - 5.333
     - 2.667
     - 133

The currents and swings are the design values. The driver block bench (benches/blocks/driver_tb.sp)
gives 401, 420 and 371 mVppd at ratio 1 at tt, ss and ff, slice currents of 8.02, 7.89 and
8.07 mA, and a ratio of 1.999, 2.000 and 2.000 from DC levels at ratio 2, untrimmed and without
mismatch. These are design runs in a clean clone of commit f9bf798, one a corner
(`benches/ngrun CORNER benches/blocks/driver_tb.sp build/run/driver_tb.CORNER`, run folders
build/run/driver_tb.tt, .ss and .ff, schematic).

Controller
----------

lane_ctrl (rtl/) drives every CMOS input of the lane except rst and reads wclk and cmpout. The
sequencer, the calibration engine, the time-outs and every static control of the lane run on the
host clock hclk (100 MHz), so the logic can park the lane when the lane makes no word clock. PRBS7
(x^7 + x^6 + 1), PRBS15 (x^15 + x^14 + 1) or PRBS31 (x^31 + x^28 + 1), bit 0 first, runs on
32-bit words on cclk, which one register divides from wclk, and the 32:16 stage on wclk sends the
low half first. The generator keeps the last 31 bits sent, so a pattern change carries on from
them, and a history with no one among the selected pattern's newest bits is replaced by ones
before the next word. hrst_n asserts asynchronously in every domain and is released through two
registers in each. A watchdog sends a toggle through two wclk registers and back, and while no
toggle returns for 16 hclk cycles it holds the core and word domains in reset. Its request leaves
reset high, so no trip counts before the first toggle is sent, and STATUS shows wclk present after
four completed round trips. Losing wclk in any state but OFF, WAIT_CLOCK, FAIL and RATE ends in
FAIL.

hrst_n needs no pulse longer than the flip-flops' own minimum reset pulse, because every domain
takes it asynchronously and the word and core domains stay in reset until the watchdog has seen
four round trips. The lane's divider reset rst is another matter, because wclk stops while rst is
high. The host must hold rst for at least 24 hclk cycles (240 ns), which covers the watchdog's
window and its synchronisers, so that the stop is always seen and the core and word domains start
again from reset. A shorter stop can pass unseen, as the logic bench's 100 ns stop does. STATUS
then stays in RUN with words valid and the words go on as the generator's sequence, but the bits
that the lane's serialiser held at the reset can be lost.

.. list-table:: Host ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - hclk, hrst_n
     - in
     - host clock (100 MHz) and asynchronous reset, active low
   * - bus_valid, bus_write, bus_addr[4:0], bus_wdata[31:0]
     - in
     - one register access each hclk cycle while bus_valid is high
   * - bus_rdata[31:0]
     - out
     - read data, registered, valid the cycle after a read access

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Name
     - Fields (reset value)
   * - 0
     - CTRL
     - [0] start, a write-one pulse that reads 0, restarts bring-up from any state and is the only
       way out of FAIL (a CTRL write with bit 0 clear never starts a calibration);
       [2:1] ratio 0 to 3 for 1, 1.5, 2, 3 (2); [3] half (0); [4] idle (0); [5] PRBS enable (1);
       [7:6] pattern 0 PRBS7, 1 PRBS15, 2 PRBS31, 3 PRBS7 (0)
   * - 1
     - STATUS, read only
     - [3:0] state; [7:4] fail code; [9:8] fail ratio; [10] wclk present; [11] words valid, set in
       RUN once the core reports the selected pattern with the constant word released and half
       at its requested value
   * - 2
     - OFFSET
     - offset codes of ratio 1, 1.5, 2 and 3 in [5:0], [13:8], [21:16], [29:24] (0)
   * - 3
     - TAP
     - tap codes of ratio 1.5, 2 and 3 in [13:8], [21:16], [29:24] (0)
   * - 4
     - CMPTRIM
     - comparator trim parked in [5:0], and in the tap configuration of ratio 1.5, 2 and 3 in
       [13:8], [21:16], [29:24] (0)
   * - 5
     - WAKE
     - [15:0] hclk cycles from idle exit to valid words (200)
   * - 6
     - SETTLE
     - [15:0] hclk cycles from the half switch to idle exit (200)
   * - 7
     - CLOCK
     - [15:0] hclk cycles allowed for wclk at bring-up (1000)
   * - 8
     - BIAS
     - [15:0] hclk cycles of bias settling before calibration (500)
   * - 9
     - STEP
     - [19:0] time-out of one calibration step in hclk cycles, restarted at every state and ratio
       change; a time-out ends in FAIL code 5 with the ratio under calibration (10000)
   * - 10
     - CALCOUNT, read only
     - [15:0] calibration passes started since reset
   * - 11
     - ID, read only
     - 0x1a4e0001

Codes are sign and magnitude, sign first (bit 5 set for a negative code). A positive offset code
raises txp against txn, a positive tap code adds to the post current, and a positive comparator
trim raises the comparator's flip point.

.. list-table:: States and fail codes
   :header-rows: 1

   * - State
     - Value
     - Lane
   * - OFF, WAIT_CLOCK, BIAS_WAIT
     - 0, 1, 2
     - parked (idle high)
   * - CMP_TRIM, OFFSET, TAP
     - 3, 4, 5
     - calibrating
   * - RUN, IDLE, WAKE
     - 6, 7, 10
     - running, parked with codes held, running before words are valid
   * - RATE
     - 8
     - parked while half switches and the clocks settle
   * - FAIL
     - 9
     - parked, fail code 1 no word clock, 2 comparator trim out of range, 3 offset out of range,
       4 tap out of range, 5 step time-out, with the ratio in STATUS[9:8]

Calibration takes each decision as the majority of 8 comparator strobes (cmpclk high one hclk
cycle and low one) after 16 cycles of settling, so a decision lasts 36 hclk cycles. A search
decides at -31 and +31 first, fails when both ends agree, and then bisects to the pair of
adjacent codes whose decisions differ, taking the upper one. Means of codes are rounded once
toward minus infinity. The steps are:

- Comparator trim with both comparator inputs on txp (swap 10) and the driver parked.
- Offset for each ratio, parked with that ratio's post enables, from the flip codes in swap 00
  and 01.
- Tap for ratios 1.5, 2 and 3 with constant all-ones words and the ratio's offset code. The
  comparator is trimmed again in that configuration, then calmask leaves one disjoint k-slice
  subset of the ratio's main group against its k post slices ({1,2} {3,4} {5,6} {7,8} {11,12} at
  ratio 1.5, {1,2,3} {4,5,6} {7,8,12} at ratio 2, {1,2,3,4} {5,6,7,8} at ratio 3), and the tap
  code is the mean of both swap states over every subset.

A whole calibration takes about 99 us (256 decisions). Idle exit waits WAKE before words are
valid, and a rate change parks the lane, switches half, waits SETTLE and leaves through WAKE, so
words are valid SETTLE + WAKE cycles after half switches (4.05 to 4.07 us at the reset values in
the logic bench). SETTLE must cover the clock path's own settling, because WAKE does not. A rate
change requested in IDLE or WAKE goes to RATE at once, and RATE returns to IDLE while idle is still
requested or another change is pending. IDLE goes on to WAKE only once idle is released and half
equals its requested value, so a second half write during SETTLE keeps the lane parked until the
second change has settled, and the lane wakes once. The lane never shows valid words at the old
rate. BIAS_WAIT ends only after BIAS has elapsed and no rate change is parking or settling, so a
lane started during a rate change calibrates at the new rate. Neither idle exit nor a rate change
starts a calibration, and CALCOUNT shows it.

Words valid in STATUS follows the core's own report of the word it sends. The core returns its
pattern, PRBS enable and constant-word setting through two hclk registers, and STATUS shows words
valid in RUN only once they match the host's request and the constant word of the tap steps is
released. After calibration this comes 3 hclk cycles after RUN, when the run configuration is
already on the lane's pins, and a pattern change in RUN clears words valid until the new pattern
is sent.



Controller layout
-----------------

lane_ctrl goes through the kit's stock OpenROAD flow by one script (flow/run.sh with
flow/config.mk and flow/constraint.sdc, `make flow`). Synthesis maps against the slow library,
and every later step repairs at the slow and fast corners with a 5 % derate (0.95 early, 1.05
late) and 20 ps of hold margin. The core is placed at 35 % utilisation. The flow's own report
step then loads the routed database with its extracted parasitics, one corner at a time, and
reports the worst slack of each.

The SDC (in ps) holds hclk at 10 ns, wclk at 640 ps and the core clock cclk as wclk divided by
two, generated on the gate after its register. hclk and the wclk pair are asynchronous. Host
ports get 2 ns of input and output delay against hclk, every output 2 fF of load, and d the window
of Word interface. The report step times d against the SDC's own window and would not see a
loosened one, so the flow bench first reads the SDC and stops unless every bit of d carries exactly
the output delays that follow from the d_port bench's window and the 20 ps of skew.

.. list-table:: Routed controller, flow bench of the clean-clone CI run of commit c9ee362 (routed layout with extracted parasitics)
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Worst setup slack (ns)
     - 0.0716
     - 0.3683
   * - Worst hold slack (ns)
     - 0.0546
     - 0.0234
   * - d port setup / hold slack, worst of both corners (ns)
     - 0.3402 / 0.0289
     -

The routed block has 4121 cells in 522.3 um2 of standard-cell area, and detailed routing ends
with no violation. The global router's capacity on M2 and M3 is cut by 0.6 and 0.45 (flow/fastroute.tcl,
against the kit's 0.25 on every layer), because the first detailed-route pass left most of its
violations on M2 beside the cells' pins while M4 and M5 stayed almost empty. The router's first
pass then leaves 696 violations in place of 867, and it clears them in the same four passes with
about a fifth less CPU (design runs on commits 3fb5243 and 227ccc6). Its registers are all the kit's asynchronous set/reset flip-flop, because every
domain resets asynchronously. The split into a shared part and a lane part halved the setup slack
from 0.148 ns (commit e28b6a1): the cclk register's output also carries the 32:16 stages' selects
and enables, and the buffers that those loads need now sit ahead of the cclk tree's first inverter.
In the CI run the flow bench took 619 CPU seconds. pair_ctrl goes through the same script with flow/pair_config.mk (`make
pair-flow` on commit 5c86d3f, doc/results/pair_ctrl_flow.txt) to 7359 cells in 937.7 um2, with 0.0849 ns of setup
and 0.0216 ns of hold slack and no violation. The CI flow bench signs off lane_ctrl.

.. image:: plots/layout.png
   :width: 50%

Trims and calibration
---------------------

Every FinFET of the IP carries a threshold shift (delvtrand) drawn from a normal distribution with
a sigma of 25 mV over the square root of its fin count. The seeded netlist makes one copy of a
cell for each instance in the lane, each with its own draws from numpy's default_rng(seed), and a
positive shift lowers the threshold in this kit's model build. The kit's launch flip-flops carry
none. The blocks bench runs seeds 1 to 20 at each corner, and the lane bench runs seed 1.

For each seed the blocks bench measures the model's parameters on the transistors, runs lane_ctrl
in Icarus on the model of that seed, applies the codes it finds to the transistor driver and
comparator, and measures the parked offset at each ratio with that ratio's code and the ratios
from the four DC levels (main and post stream high or low). The comparator's trim transfer is
measured once a corner at eleven codes on seed 1, because its shape comes from the varactors'
loading, and every seed's flip points at the parked and the three tap common modes are its own.

.. list-table:: Trim reach and step at the pad, driver block bench without mismatch (design runs on commit f9bf798, schematic) and the comparator's transfer on seed 1 (blocks bench of the clean-clone CI run of commit e28b6a1, schematic)
   :header-rows: 1

   * - Trim
     - tt
     - ss
     - ff
   * - Offset DAC reach at code +31, ratio 1 (mV)
     - 23.1
     - 23.3
     - 21.9
   * - Offset DAC reach at code +31, ratio 3 (mV)
     - 36.3
     - 36.2
     - 34.4
   * - Offset DAC step, ratio 1 (mV)
     - 0.75
     - 0.75
     - 0.71
   * - Tap DAC reach at code +31 (mV)
     - 13.3
     - 13.3
     - 13.0
   * - Tap DAC step (mV)
     - 0.43
     - 0.43
     - 0.42
   * - Comparator trim at the pad, seed 1, codes -31 and +31 (mV)
     - -42.2, +40.9
     - -33.7, +34.0
     - -57.1, +54.8
   * - Comparator trim step from code 0 to 16, seed 1 (mV)
     - 1.41
     - 1.16
     - 1.91

The DAC rows come from driver_tb in a clean clone of commit f9bf798, one run a corner
(`benches/ngrun CORNER benches/blocks/driver_tb.sp build/run/driver_tb.CORNER`, run folders
build/run/driver_tb.tt, .ss and .ff), untrimmed, with the pads parked for the offset DAC and
constant data for the tap DAC. Code -31 reaches as far as +31 to within 0.4 mV, and a step is
the mean over the 62 codes between the ends. The comparator rows are the trim transfer that the
blocks bench logs at each corner (blocks/tt, ss and ff, command.log).

.. list-table:: Calibration over seeds 1 to 20, blocks bench of the clean-clone CI run of commit e28b6a1 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Raw offset, worst seed and ratio (mV)
     - 4.17 (seed 11)
     - 3.28 (seed 11)
     - 4.97 (seed 11)
   * - Residual offset after trim, worst (mV)
     - 1.48 (seed 17)
     - 1.35 (seed 18)
     - 1.07 (seed 4)
   * - Ratio error after trim, worst (%)
     - 1.62 (seed 11)
     - 2.11 (seed 8)
     - 1.45 (seed 2)
   * - Comparator offset at the pad, parked and tap common modes (mV)
     - -14.9 to +17.0
     - -14.7 to +17.0
     - -14.8 to +17.3
   * - Subset mismatch at the pad, worst (mV)
     - 3.67
     - 2.28
     - 4.74
   * - Offset codes, tap codes, comparator trim codes
     - -4..3, -4..6, -10..10
     - -3..3, -4..4, -15..12
     - -5..4, -4..8, -8..7
   * - Lowest reach over seeds: offset DAC, tap DAC, comparator trim (mV)
     - 19.5, 10.5, 40.9
     - 20.6, 11.2, 33.7
     - 17.6, 9.5, 54.8
   * - Comparator residual with the parked code, worst (mV)
     - 1.87
     - 2.02
     - 1.88
   * - Failed calibrations
     - 0
     - 0
     - 0

The table is taken from the per-seed table that the blocks bench logs at each corner (blocks/tt, ss
and ff, command.log), with the comparator offsets from each seed's parameter file
(params_seedN.json). Every trim's reach covers the worst seed with margin. The offset codes sit
within a sixth of their range and the tap codes within about a quarter, and the comparator trim
codes reach 15 of 31 at ss. The junction areas put more fixed capacitance on the comparator's
integrating nodes, and its trim varactors were doubled to keep 1.5 times the worst seed's offset in
reach at ss (doc/attempts/comparator_trim_reach.rst). The tap DAC's lowest reach with mismatch is
9.5 mV at ff, against 8 codes used.

The comparator residual is the flip point left with the parked trim code on the transistors. It
is up to about 2 mV because the trim step near code 0 is 1.2 to 2.2 mV (codes -4 to +4 of seed
1's transfer) and the search takes the upper code of its flip pair. The offset and tap codes take
the mean of both swap states, so it cancels in them. The ratio errors are largest at ratio 3 and
at ss. The slice pairs are 128-fin LVT over 48-fin tails, so the on pair stays saturated at ss
with every slice on one pad. What is left at ss (2.11 % worst, against 2 % aimed at) comes mostly
from the model, which takes the main currents at ratio 1 and the post currents at ratio 3, where
the pads sit at other levels, so lane_ctrl picks a tap code about one step low (doc/attempts/slice_headroom_ss.rst).

Channel
-------

Each side of the bench channel is an RLGC ladder of six T sections followed by a lossless 50 ohm
line, with no coupling between the sides. channel/fit.py fits it to 14.0 dB of insertion loss at
12.5 GHz between 50 ohm terminations (pads excluded), 1.5 ohm of DC resistance and 0.8 ns of
delay, with the loss split evenly between skin-effect and dielectric branches. The whole loss sits
in 24 ps of ladder, so the ladder's characteristic impedance sqrt(Z/Y) falls from 85 ohm at
0.1 GHz to 39 ohm at 12.5 GHz and the channel reflects like a package with a mismatched trace.
The mismatch is kept, as it stands in for such a package. The return loss is 13.0 dB at worst in
the band to 25 GHz, at its top end.

The figures below are computed from the ladder's ABCD matrices by channel/plot_loss.py
(`make channel-plot`, working tree of 20 December 2026), which draws doc/plots/channel_loss.png
and checks the insertion loss against an ngspice .ac run of channel/ac_tb.sp (14.00 dB at
12.5 GHz in both). The channel holds plain element values, so its figures do not change with the corner.

.. list-table:: Channel reflection between 50 ohm terminations, pads excluded
   :header-rows: 1

   * - Frequency (GHz)
     - S11 (dB)
     - Ladder characteristic impedance (ohm)
     - Input impedance, far end in 50 ohm (ohm)
   * - 0.1
     - -21.4
     - 85 - j29
     - 58 + j5
   * - 12.5
     - -16.4
     - 39 - j3
     - 37 - j2
   * - 25 (worst return loss)
     - -13.0
     - 38 - j2
     - 32 + j4

.. image:: plots/channel_loss.png

Model and link budget
---------------------

The model (model/) reads the parameter file that its bench has just measured. It builds each side
of the channel from the element values of channel/channel.sp as ABCD matrices with the 150 fF pads
and the 50 ohm receiver. The lane bench runs a pattern deck at its own seed and codes: 160 random
bits (numpy's default_rng(25)) through the 4:2 stage with the dividers running, the final stage on
both ckf edges, the driver at the ratio and the sense comparator idle on the pads, into a bench load
of 150 fF and 50 ohm a side. The model fits even-bit and odd-bit pad pulses and an edge term (a
pulse on the product of each bit with its two neighbours) to that pad waveform by least squares,
turns them into the driver's Norton current with the driver admittance from an .ac at the pads, and
superposes the far-end pulses over the lane's PRBS7. The half-rate duty error, the pre-driver's
data-dependent edges and the comparator's load on the pads are so in the model's pulses.

The fit record is one the lane never sends, so the model is judged on data that it was not fitted
on. No shift of the lane's PRBS7, or of its inverse, matches it, and the bench refuses a fit record
that does. PRBS7 would also serve badly as a fit record, because each bit's edge weight in PRBS7
equals the bit 55 UI later, so a fit on it cannot tell the edge term from the pulses. `make
random-eye` fits the pattern at every ratio that its table quotes, from the netlist, bias and codes
of each lane run. Half speed still uses the one-edge steps of the blocks bench.

Two checks run in every lane run. The lane's own pad waveform passed through the model's loaded
channel (far-end over pad voltage) gives the lane's far-end eye within 0.3 to 0.6 %, so the channel
half of the model is exact to that level. The model's whole eye against the transistors' is held to
20 % by the specification's row and to 10 % by the project's row model_agreement_tight.

.. list-table:: Model against the transistor lane, ratio 2, seed 1, clean-clone CI run of commit 7222440
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Transistor eye height (mV), schematic
     - 62.8
     - 53.7
     - 64.5
   * - Model eye height (mV), model
     - 62.4
     - 53.6
     - 64.4
   * - Height error against the transistors (%)
     - 0.59
     - 0.28
     - 0.12
   * - Transistor eye width (UI), schematic
     - 0.802
     - 0.747
     - 0.831
   * - Model eye width (UI), model
     - 0.798
     - 0.745
     - 0.828
   * - Pad-pattern misfit on the fit record (mV rms), model
     - 2.06
     - 1.89
     - 1.85
   * - Driver output resistance and capacitance a side, .ac at the pads
     - 49.5 ohm, 126 fF
     - 54.1 ohm, 130 fF
     - 42.9 ohm, 124 fF

With doubled wire loads at ss the error is 0.32 %. The misfit is what the
linear pulses and edge term leave of the fit record's pad waveform, mostly at the edges.

The error on a sequence that the model was not fitted on came in two steps. The fit on random bits
alone raised it, and starting the pattern deck and the lane deck with their clock inputs settled
brought it down, because both decks had carried a clock-input start-up of several nanoseconds that
was not alike in the two.

.. list-table:: Model eye error against the transistors (%), ratio 2, seed 1
   :header-rows: 1

   * - Fit record and run
     - tt
     - ss
     - ff
   * - PRBS7 from 0x7F, the sequence judged (CI run of commit 93296cf, shared slice reference)
     - 0.35
     - 2.3
     - 0.44
   * - 160 random bits, clock inputs from 0 V (CI run of commit 7ceef79 pinned to two cores)
     - 2.00
     - 4.57
     - 0.62
   * - 160 random bits, clock inputs started settled (CI run of commit c9ee362)
     - 0.35
     - 0.18
     - 0.15
   * - 160 random bits, every stage at its rate's current (CI run of commit 7222440)
     - 0.59
     - 0.28
     - 0.12

On one lane deck at tt (design runs on commit 3fb5243, before the slice reference and the settled
starts) the old fit gave 0.35 % and the random-bit fit 1.93 %. At ratio 3 the one-edge steps read
the random-data eye 4.4 mV (8 %) above the ratio's own pattern fit at tt (design run on commit
8f81708), so `make random-eye` now fits each ratio's own pattern.

The link budget takes the model's eye and subtracts the stated noise and jitter at a bit error
rate of 1e-12. The error rate it gives is an estimate under these assumptions, and a lane run of
about 300 bits proves no low error rate.

.. list-table:: Link budget from the model at 25 Gb/s, ratio 2, seed 1, on the lane runs of the clean-clone CI run of commit e28b6a1 (estimate)
   :header-rows: 1

   * - Item
     - tt
     - ss
     - ff
     - Basis
   * - Eye height (mV)
     - 58.3
     - 49.1
     - 59.8
     - model
   * - Eye width (UI)
     - 0.783
     - 0.723
     - 0.815
     - model
   * - Receiver noise (mV rms)
     - 1.0
     - 1.0
     - 1.0
     - assumed
   * - Random jitter (ps rms)
     - 0.30
     - 0.30
     - 0.30
     - assumed
   * - Final-stage duty-cycle error as deterministic jitter (ps)
     - 0.75
     - 0.97
     - 0.74
     - schematic
   * - Height less noise at 1e-12 (mV)
     - 44.3
     - 35.0
     - 45.8
     - estimate
   * - Width less jitter at 1e-12 (ps)
     - 26.3
     - 23.7
     - 27.6
     - estimate
   * - Voltage Q
     - 29.2
     - 24.5
     - 29.9
     - estimate
   * - Bit error rate
     - 2e-187
     - 4e-133
     - 7e-197
     - estimate

The model's eye is the PRBS7 eye, which lines up only seven bits of the channel's history, so
these estimates hold for PRBS7 and not for random data.

In the pair each lane is the other's aggressor. model.budget.link_budget takes the pair bench's
own crosstalk and skew (pair.json of its run) as terms. On the tt lane run and the tt pair run of
the clean-clone CI run of commit 93296cf, the model eye of 58.8 mV and 0.786 UI loses 0.37 mV to the
far-end crosstalk (schematic pad waveform and driver impedance through the model's channel), which
leaves 44.4 mV of height less crosstalk and noise at 1e-12 and a bit error rate estimate of 4e-188.
The skew of 0.002 ps is printed beside it and closes nothing.

The comparator noise (1 mV rms at its input) acts only in calibration, where the model adds it to
each strobe. The wake time (idle exit to 95 % of the swing) is 0.12, 0.18 and 0.09 ns and the
rate-change settling 0.57, 0.60 and 0.54 ns at tt, ss and ff (blocks bench of the clean-clone CI run
of commit e28b6a1, seed 1), far inside the 2 us of the WAKE and SETTLE reset values.

Random-data margins
-------------------

The lane is checked with PRBS7, whose eye lines up only seven bits of the channel's history. At
ratio 2 the cursors of the model's far-end pulse more than 7 UI after its main one still add up to
about 25 mV, mostly the slow skin-effect tail, so random data can move a bit by up to 12.5 mV in a
way that PRBS7 never shows. We estimate the eye for random data and for the longer PRBS patterns
with a statistical eye of the model's far-end pulses (model/stateye.py, `make random-eye`, which
writes every ratio, pattern and corner to doc/results/random_data_eye.txt).

- Each bit adds plus or minus half its pulse. For random data every bit is independent and takes
  0 and 1 with equal chance. The edge term follows each bit's two neighbours exactly, as a Markov
  chain over the last two bits sent.
- The even and odd pulses of the Pattern section are averaged over the parity of the sampled bit,
  as a receiver that samples every bit at one phase sees both.
- Receiver noise is Gaussian at 1 mV rms. Jitter is Gaussian at 0.3 ps rms plus the final stage's
  duty-cycle error as dual-Dirac jitter, as in the link budget. At ratio 2 the even and odd pulses
  already hold that duty error, so there it is counted twice.
- PRBS7 and PRBS15 are enumerated over two periods, so every window comes once at each parity.
  PRBS31 is taken as random data. Over the 31 UI around the main cursor it runs through every
  nonzero window, and the bits further back that it ties to the sampled bit lie where the pulse
  is below 1 mV.
- Height is the largest vertical opening at the error rate, and width is the opening at the
  middle threshold of that height.
- Every ratio uses its own pattern fit: `make random-eye` runs the pattern deck at each ratio from
  the lane run's netlist, bias and the codes that its calibration gave for that ratio, so every
  ratio's pulses hold the even-odd duty error and the edge term. Ratio 1 is closed for every
  pattern. The one-edge steps that the earlier table took for ratios 1.5 and 3 read the ratio 3
  random-data eye 4.4 mV (8 %) high at tt against its own fit (design run on commit 8f81708).

.. list-table:: Random-data and PRBS eyes at 1e-12 from the model's pulses of the lane runs of the clean-clone CI run of commit c9ee362, each ratio on its own pattern fit (estimate)
   :header-rows: 1

   * - Ratio and pattern
     - tt
     - ss
     - ff
   * - 1.5, random data
     - closed
     - closed
     - 5.3 mV, 0.183 UI
   * - 1.5, PRBS7
     - 24.4 mV, 0.416 UI
     - 12.7 mV, 0.291 UI
     - 30.4 mV, 0.478 UI
   * - 1.5, PRBS15
     - 3.4 mV, 0.137 UI
     - closed
     - 11.3 mV, 0.272 UI
   * - 2, random data
     - 30.5 mV, 0.480 UI
     - 19.4 mV, 0.380 UI
     - 34.4 mV, 0.523 UI
   * - 2, PRBS7
     - 48.5 mV, 0.630 UI
     - 38.7 mV, 0.562 UI
     - 50.9 mV, 0.661 UI
   * - 2, PRBS15
     - 34.3 mV, 0.510 UI
     - 23.4 mV, 0.419 UI
     - 37.8 mV, 0.549 UI
   * - 3, random data
     - 58.7 mV, 0.624 UI
     - 50.7 mV, 0.602 UI
     - 58.3 mV, 0.633 UI
   * - 3, PRBS7
     - 65.8 mV, 0.664 UI
     - 59.8 mV, 0.645 UI
     - 64.1 mV, 0.673 UI
   * - 3, PRBS15
     - 59.5 mV, 0.633 UI
     - 51.6 mV, 0.612 UI
     - 58.6 mV, 0.643 UI

.. list-table:: Random-data and PRBS eyes at 1e-15 from the model's pulses of the lane runs of the clean-clone CI run of commit c9ee362, each ratio on its own pattern fit (estimate)
   :header-rows: 1

   * - Ratio and pattern
     - tt
     - ss
     - ff
   * - 1.5, random data
     - closed
     - closed
     - 1.7 mV, 0.092 UI
   * - 1.5, PRBS7
     - 22.4 mV, 0.391 UI
     - 10.7 mV, 0.260 UI
     - 28.4 mV, 0.455 UI
   * - 1.5, PRBS15
     - 1.2 mV, 0.070 UI
     - closed
     - 9.0 mV, 0.235 UI
   * - 2, random data
     - 27.2 mV, 0.445 UI
     - 16.1 mV, 0.338 UI
     - 31.2 mV, 0.489 UI
   * - 2, PRBS7
     - 46.5 mV, 0.608 UI
     - 36.6 mV, 0.538 UI
     - 48.9 mV, 0.639 UI
   * - 2, PRBS15
     - 32.0 mV, 0.484 UI
     - 21.1 mV, 0.390 UI
     - 35.5 mV, 0.523 UI
   * - 3, random data
     - 55.9 mV, 0.597 UI
     - 47.9 mV, 0.574 UI
     - 55.5 mV, 0.605 UI
   * - 3, PRBS7
     - 63.7 mV, 0.642 UI
     - 57.8 mV, 0.623 UI
     - 61.9 mV, 0.650 UI
   * - 3, PRBS15
     - 57.2 mV, 0.609 UI
     - 49.3 mV, 0.587 UI
     - 56.2 mV, 0.618 UI

Random data at 1e-12 leaves 27.7, 16.8 and 31.3 mV at ratio 2, against 45.8, 36.5 and 47.3 mV for
PRBS7 under the same noise and jitter, and PRBS15 sits between them. Ratio 3 opens the random-data
eye widest at every corner (59.6, 57.4 and 57.2 mV), because its larger post tap cancels the first
post cursor (about +0.5 mV at tt at the best phase, against +17 mV at ratio 2). `make lane-ratio RATIO=3` runs the
transistor lane at ratio 3 at tt, ss and ff and writes doc/results/lane_ratio_3.txt with each
corner's own pattern pulses and their random-data estimate.

.. list-table:: The transistor lane at ratios 2 and 3, seed 1, PRBS7, 301 bits compared at each corner (schematic), with the model's eye and the random-data estimate at 1e-12 of each run's own pattern pulses
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Ratio 2, far-end eye (schematic)
     - 58.6 mV, 0.786 UI
     - 50.4 mV, 0.735 UI
     - 59.6 mV, 0.815 UI
   * - Ratio 2, model PRBS7 eye
     - 58.3 mV
     - 49.1 mV
     - 59.8 mV
   * - Ratio 2, random data at 1e-12 (estimate)
     - 27.7 mV
     - 16.8 mV
     - 31.3 mV
   * - Ratio 3, far-end eye (schematic)
     - 74.9 mV, 0.810 UI
     - 69.9 mV, 0.808 UI
     - 73.4 mV, 0.836 UI
   * - Ratio 3, model PRBS7 eye
     - 75.2 mV
     - 68.7 mV
     - 72.5 mV
   * - Ratio 3, random data at 1e-12 (estimate)
     - 54.6 mV
     - 46.6 mV
     - 53.5 mV

The ratio 2 rows come from the lane runs of the clean-clone CI run of commit e28b6a1 and the ratio 3
rows from `make lane-ratio RATIO=3` on commit f06dcae (doc/results/lane_ratio_3.txt). The circuits
of the two commits are the same. Every run is error-free. At ratio 3 the far-end eye is 14 to 20 mV
higher than at ratio 2, and the model follows it within 1.7 %. The random-data estimate from the
ratio 3 runs' own pulses is 4 to 11 mV under the one that the ratio 2 runs give for ratio 3 from
their scaled steps, because the steps carry neither the duty error nor the edge term.

We use ratio 3 for the project's 14 dB channel. On the lane runs of the CI run of commit c9ee362,
each ratio on its own fit, it leaves 50.7 mV of random-data eye at 1e-12 at ss, where ratio 2 leaves
19.4 mV, so ratio 2 under-equalises this channel. The rows of the
specification stay at ratio 2, as it requires.

The transistor lane stays at PRBS7 with 270 bits compared, because the lane deck costs about
0.53 to 0.68 CPU s a simulated bit on two quiet cores, so one period of PRBS15 would take about 5 CPU hours a corner and no run
of practical length could show an error rate near 1e-12.

The bathtub below gives the model's error rate (estimate) against the sampling phase at ss and
ratio 2 for random data and PRBS7, each from its best phase and at the threshold of its 1e-12
opening, beside the transistor lane's eye width (0.728 UI, PRBS7, threshold-free, shaded). It comes
from the ss lane run of the clean-clone CI run of commit c9ee362, the model on that run's
parameter file (`make bathtub`).

.. image:: plots/bathtub.png

Junction capacitance
--------------------

Every FinFET of the IP carries source and drain junction areas and perimeters (asej, adej, psej,
pdej), because the kit's model cards carry no junction parameters and BSIM-CMG gives a device no
junction capacitance without them. The junction capacitance then comes from BSIM-CMG's default
junction parameters. The geometry is one per fin, taken from the ASAP7 PDK Design Rule Manual
(release 1p7, section 3.3 FIN Design Rules and section 3.4 GATE Design Rules): the fin pitch is
27 nm (FIN.S.1), the fin 7 nm wide (FIN.W.1), the gate pitch 54 nm (GATE.S.1) and the gate 20 nm
wide (GATE.W.1). A drain or source region is one fin pitch wide and one gate pitch less a gate width
long, and its sidewall runs round that length and the fin.

.. list-table:: Junction geometry a fin, times nfin on every device line
   :header-rows: 1

   * - Figure
     - Value
   * - Area (asej, adej)
     - 27 nm x 34 nm = 918e-18 m2
   * - Perimeter (psej, pdej)
     - 2 x (34 nm + 7 nm) = 82 nm

Each source and drain counts the whole region, also where two devices of a stack share it, which
errs on the high side. A one-fin device gains about 37 aF of drain capacitance at 0.35 V against
11 aF without areas. tests/test_netlist.py fails on any device line of circuits/ without the areas
or with another fin count's worth. The kit's launch flip-flops stay as the kit gives them, with no
junction areas.

.. list-table:: Every lane and blocks row before and after, clean-clone CI runs of commit d9475e2 (no junction areas) and commit 3128d6d (junction areas and the mends below), schematic
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - Lane: bit errors / bits compared
     - 0 / 301 to 0 / 301
     - 0 / 301 to 0 / 301
     - 0 / 301 to 0 / 301
   * - Lane: far-end eye height (mV)
     - 59.2 to 59.6
     - 50.4 to 49.5
     - 59.6 to 60.9
   * - Lane: far-end eye width (UI)
     - 0.774 to 0.789
     - 0.715 to 0.714
     - 0.803 to 0.820
   * - Lane: energy (pJ/bit)
     - 0.889 to 0.874
     -
     -
   * - Lane: model eye error (%)
     - 10.3 to 1.4
     - 19.1 to 0.2
     - 7.4 to 0.3
   * - Lane: final-stage clock swing (mV a side)
     - 322.9 to 312.1
     - 298.3 to 286.0
     - 338.8 to 329.7
   * - Lane: prescaler clock swing (mV a side)
     - 301.2 to 344.3
     - 274.7 to 320.7
     - 322.8 to 365.6
   * - Lane: final-stage setup / hold (ps)
     - 60.5 / 18.7 to 50.9 / 27.5
     - 57.9 / 20.8 to 44.9 / 32.5
     - 62.2 / 17.1 to 55.5 / 23.3
   * - Lane, doubled wire loads: bit errors
     - 0 to 0
     - 0 to 0
     - 0 to 0
   * - Lane, doubled wire loads: eye height (mV) and width (UI)
     - 58.9, 0.774 to 59.4, 0.789
     - 50.7, 0.717 to 48.5, 0.709
     - 58.7, 0.797 to 60.1, 0.815
   * - Lane, doubled wire loads: energy (pJ/bit)
     - 0.889 to 0.874
     -
     -
   * - Lane, doubled wire loads: model eye error (%)
     - 10.7 to 1.3
     - 17.9 to 0.2
     - 8.9 to 0.4
   * - Lane, doubled wire loads: final-stage clock swing (mV a side)
     - 322.8 to 311.9
     - 298.0 to 285.4
     - 338.7 to 329.4
   * - Lane, doubled wire loads: final-stage setup / hold (ps)
     - 59.8 / 19.4 to 50.1 / 28.2
     - 57.1 / 21.6 to 44.1 / 33.2
     - 61.7 / 17.7 to 55.1 / 23.8
   * - Blocks: pad swing at ratio 1 (mVppd)
     - 378.8 to 378.3
     - 387.5 to 395.5
     - 346.0 to 344.3
   * - Blocks: residual offset after trim (mV)
     - 1.26 to 1.22
     - 1.12 to 1.33
     - 1.11 to 1.06
   * - Blocks: raw offset (mV)
     - 3.93 to 4.20
     - 2.88 to 3.25
     - 4.88 to 5.00
   * - Blocks: ratio error after trim (%)
     - 1.88 to 1.50
     - 3.49 to 2.37
     - 1.77 to 1.36
   * - Blocks: calibrations in FAIL of 20
     - 0 to 0
     - 0 to 0
     - 0 to 0
   * - Blocks: half speed bit errors / bits
     - 0 / 82 to 0 / 82
     - 0 / 82 to 0 / 82
     - 0 / 82 to 0 / 82
   * - Blocks: half-speed setup / hold (ps)
     - 140.7 / 18.9 to 130.5 / 28.8
     - 138.4 / 20.8 to 124.9 / 33.8
     - 142.3 / 17.2 to 134.6 / 24.4
   * - Blocks: first-word errors after idle exit and rate change, retraining
     - 0, 0, 0 to 0, 0, 0
     - 0, 0, 0 to 0, 0, 0
     - 0, 0, 0 to 0, 0, 0
   * - Calibration bench: lane seed in FAIL, pad swing at ratio 1 (mVppd)
     - 0, 390.1 to 0, 389.7
     - 0, 402.7 to 0, 408.4
     - 0, 359.0 to 0, 357.5
   * - Word port: bits wrong / words
     - 0 / 16 to 0 / 16
     - 0 / 16 to 0 / 16
     - 0 / 16 to 0 / 16

The second run differs from the first by more than the junction areas. The clock input is driven by
the sine bench clock and has its wider pair, the slices have their headroom at ss, the final
stage's and the 4:2 latches' clock switches are SRAM, and the comparator's trim varactors are doubled. The junction
areas alone were run on commit 9be021b in design runs of one corner each, and they moved these rows
past their limits. Each one was mended, never eased.

.. list-table:: Junction areas alone, design runs on commit 9be021b (schematic)
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - Mend
   * - Lane eye height (mV)
     - 53.2
     - 32.3 (limit 40)
     - 56.4
     - SRAM clock switches in the final stage (Serialiser, doc/attempts/eye_height_ss.rst)
   * - Lane model eye error, one-edge step model (%)
     - 17.7
     -
     -
     - Pattern model (Model and link budget)
   * - Blocks calibrations in FAIL of 20
     -
     - 1 (limit 0)
     -
     - Comparator trim doubled (doc/attempts/comparator_trim_reach.rst)
   * - Blocks ratio error after trim (%)
     -
     - 3.50
     -
     - Slice headroom (doc/attempts/slice_headroom_ss.rst)

The lane runs are build/model/base_tt, new_ss and new_ff, and the blocks run at ss is
build/slices/base_ss, each `signoff sim signoff/lane.toml BENCH --corner C --at wirescale=1` on
that commit. The model's error in the ss and ff lane runs already came from the pattern model.

Lane figures
------------

The lane bench runs the whole transistor lane at ratio 2 with PRBS7 words, through the 150 fF
transmit pads and the channel into the 50 ohm bench receiver. Every device carries the mismatch of
seed 1, and the trims hold the codes that lane_ctrl found on the model of that seed. The run is 20
words long and ends one word period after the last, 392.7 bit periods in all. Bits are compared from
word 4 after the first word-clock edge (270 bits). The eye is taken from word 6 (238 bits, more than
a PRBS7 period), because over the first nanosecond the far end still carries the level held before
the first word through the channel's slowest skin branch. At tt the far end at word 4's edge carries
about stream bit 50, so 20 words are the fewest that compare 254 bits with a margin for the
corners' latency. The bench clock's pads and the clock input's centre tap start at their running
levels, so the clock swings are those of the running lane. The figures below are from the
clean-clone CI run of commit 7222440.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Codes offset, tap, comparator trim
     - 1, -2, -9
     - 1, -2, -12
     - 2, -3, -7
     -
   * - Bit errors / bits compared
     - 0 / 270
     - 0 / 270
     - 0 / 270
     - 0 / at least 254
   * - Far-end eye height (mV)
     - 62.8
     - 53.7
     - 64.5
     - at least 40
   * - Far-end eye width (UI)
     - 0.802
     - 0.747
     - 0.831
     - at least 0.45
   * - Energy (pJ/bit)
     - 0.743
     - 0.609
     - 0.922
     - at most 1.8 at tt (1.2 stretch, 0.75 project)
   * - Model eye height (mV) and its error against the transistors (%)
     - 62.4, 0.59
     - 53.6, 0.28
     - 64.4, 0.12
     - error at most 20 (10 in the project's row)
   * - The lane's own pads through the model's channel: eye (mV) and error (%)
     - 62.9, 0.24
     - 54.0, 0.52
     - 64.7, 0.43
     -
   * - Clock swing at the final stage and first divider, lowest period (mV a side)
     - 311.2
     - 278.9
     - 330.0
     - at least 250
   * - Clock swing at the prescaler, lowest period (mV a side)
     - 321.2
     - 286.9
     - 346.9
     - at least 250
   * - Final-stage setup / hold (ps)
     - 50.5 / 28.4
     - 45.1 / 33.3
     - 54.7 / 24.6
     - at least 8
   * - 16:8 to 8:4 hand-off setup / hold (ps)
     - 100.4 / 207.8
     - 90.5 / 209.7
     - 108.9 / 202.0
     - at least 8 (project)
   * - 8:4 to 4:2 hand-off setup / hold (ps)
     - 25.8 / 125.3
     - 17.2 / 129.8
     - 32.2 / 119.5
     - at least 8 (project)
   * - CPU seconds of the lane deck, and a simulated bit period
     - 268, 0.682
     - 256, 0.652
     - 295, 0.751
     -

The energy fell from 0.922 to 0.743 pJ/bit at tt with every stage at its rate's current (Block
figures at tt). The project holds it at 0.75 pJ/bit or less at tt. The energy at ss and ff is
printed but not held by a row. The codes differ from the earlier run's because adding and resizing
devices changed every mismatch draw of seed 1.

The lane deck runs with KLU, a 2 ps largest step and loosened current and voltage tolerances
(abstol 1e-7, vntol 1e-4), which move the far end by at most 0.05 mV against the default
tolerances at tt, ss and ff. The sine bench clock sets no breakpoints. Before the lane deck runs,
the bench measures seed 1's blocks, calibrates on the model in Icarus, starts every node of the bias
cell, the replica loop and the lane's slice reference at the corner's operating point, and runs the
model's pattern deck at the lane's codes. The whole lane bench took 388, 376 and 415 CPU seconds at
tt, ss and ff in this run (Sign-off CPU).

The energy counts the lane's supply and the far-end termination supply, so it includes the part of
the slice current that arrives through the receiver's 50 ohm loads. The bench clock's own power is
not counted. The eye, model eye and training plots at tt in doc/plots come from the tt lane run of
the clean-clone CI run of commit 7222440.

Half speed
----------

In half speed the rate mux hands the prescaler's 6.25 GHz to the final stage, and the lane sends
12.5 Gb/s. The blocks bench runs it once a corner on seed 1's devices with every trim code at 0,
which is the harder case for the offset: the clock path from the bench clock through the
prescaler, rate mux and first divider, the two 4:2 cells, the final stage, both pre-driver chains,
the 12 slices, the sense comparator as a load, the 150 fF pads and the channel into the 50 ohm
receiver, at ratio 2. The 4:2 inputs carry PRBS7 from bench sources through 200 ohm, placed midway
between the ck42 edges that sample them, from a short run of the same clock path.

.. list-table:: Half speed, blocks bench of the clean-clone CI run of commit e28b6a1 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - Bit errors / bits compared
     - 0 / 82
     - 0 / 82
     - 0 / 82
     - 0 / at least 64
   * - Far-end eye height (mV) and width (UI)
     - 150.1, 0.919
     - 156.4, 0.917
     - 137.3, 0.919
     -
   * - Final-stage setup / hold margin (ps)
     - 129.8 / 28.7
     - 123.7 / 33.5
     - 134.2 / 24.7
     - at least 8

The half-speed deck runs at a 4 ps largest step with loosened tolerances, which moved its margins by
under 0.15 ps against a 2 ps step, and costs 27 to 50 CPU seconds. It runs beside the seed loop.

Clock path
----------

The reset sweep (`make reset-sweep`, doc/results/divider_reset_sweep.txt, on commit 7222440, with
the lane's div2_medium as div42 and div2_slow as div84 and div168) releases rst at eight instants
10 ps apart over one ckf period at tt, ss and ff. In every position all dividers and wclk start in
step, no divided clock or wclk shows a pulse shorter than a quarter of its period, and the latency
moves by exactly one ckf period when the release falls inside the sampling window given under Word
interface. The first ck84 edge comes 49.7, 56.9 and 44.3 ps after its ckf edge at tt, ss and ff,
against 37.1, 43.3 and 32.4 ps with div2_fanout on commit 035bbc3, because div2_slow runs at a
quarter of div2's current.

The rate-change sweep (`make rate-sweep`, doc/results/rate_change_sweep.txt, on commit 7222440)
switches from full to half to full speed with both edges of half moved over one input period in
10 ps steps, at tt, ss and ff. No position shows a ckf gap longer than 81.3 ps or a ckf pulse
shorter than 39.3 ps, the half-speed period is 160.0 ps, and every position counts 11 rising wclk
edges, as position 0 does. The select changes on a prescaler edge, so where the half edge
falls picks one of two prescaler periods for the switch. At 16 of the 24 positions the half-speed
wclk comes 160 ps earlier than at position 0, and at ss position 3 and ff position 2 the full-speed
wclk after the round trip comes 79.5 and 79.8 ps earlier, each exactly one divider count (STEP in
the file). The logic counts wclk edges and needs no fixed
latency. In the pair both lanes take their clocks from the one set of dividers, so a rate change
moves both lanes by the same count (Pair of lanes).

Two small inverters drive the rate mux's select devices rail to rail. At the select latch's own
0.2 V low the idle select device leaked about 10 uA at ss, which the idle pair drew from one mux
output, so ckf alternated between 38.5 and 41.5 ps half periods with the prescaler's phase. The
sweep deck now gives half periods of 39.4 to 40.6 ps at ss. On the bench clock ckf swings
266.6 mV a side at ss with resistors 15 % low (clock decks of `make crossed` on commit 7053a88,
doc/results/crossed_corners_clock.txt), 20 mV less than before the inverters.

Final-stage timing
------------------

The 4:2 data reach the final stage about 19 ps after the rising ckf edge that samples them,
because only the first divider and the 4:2 mux lie between that edge and the data. The lane bench
measures the setup and hold margins at the final stage's differential inputs against the rising
crossings of ckf, and the blocks bench does the same in half speed. The project holds both to at
least 8 ps. The timing bench (`make final-timing`, doc/results/final_stage_timing.txt) covers the
corners, the crossings and the doubled wire loads in both speeds, with nominal devices.

.. list-table:: Final-stage margins (schematic, clean-clone CI run of commit 7222440); the lane at seed 1, the timing bench with nominal devices
   :header-rows: 1

   * - Margin (ps)
     - tt
     - ss
     - ff
     - Row
   * - Setup / hold in the lane, wire loads as estimated
     - 50.5 / 28.4
     - 45.1 / 33.3
     - 54.7 / 24.6
     - at least 8
   * - Setup / hold in the lane, wire loads doubled
     -
     - 43.3 / 34.3
     -
     -
   * - Setup / hold in the timing bench, wire loads doubled
     - 49.1 / 30.0
     - 42.7 / 35.7
     - 53.6 / 25.5
     - at least 8

The lane bench also measures the tree's two inner hand-offs, where lower currents slow the edges:
the 16:8 outputs at the 8:4 inputs against the falling ck84 that samples them, and the 8:4 outputs
at the 4:2 inputs against the falling ck42. The project holds both at 8 ps at tt, ss and ff.

.. list-table:: Tree hand-off margins in the lane (schematic, seed 1, clean-clone CI run of commit 7222440)
   :header-rows: 1

   * - Margin (ps)
     - tt
     - ss
     - ff
     - ss, wire loads doubled
   * - 16:8 to 8:4, setup / hold
     - 100.4 / 207.8
     - 90.5 / 209.7
     - 108.9 / 202.0
     - 80.9 / 218.1
   * - 8:4 to 4:2, setup / hold
     - 25.8 / 125.3
     - 17.2 / 129.8
     - 32.2 / 119.5
     - 12.1 / 134.1

The 8:4 to 4:2 setup is the tightest margin of the lane. The 8:4 outputs move a 8:4 divider delay
and a mux delay after the ck42 edge that clocks div84, and the lane's div84 is div2_slow at a
quarter of div2's current, so at ss they arrive 63 ps into the 80 ps before the falling ck42. The
pair's 8:4 divider is div2_fanout and leaves 43 ps at tt. With doubled wire loads at ss the lane
keeps 12.1 ps, which no row holds. A faster lane div84 (div2_medium, about 0.6 mA more) would
restore the pair's margin, at about 0.016 pJ/bit.

The final stage was designed for about 0.3 V of clock swing a side. `make ckf-swing`
(doc/results/ckf_swing_sweep.txt, on commit 7222440) drives the two 4:2 cells, the final stage and
its pre-drivers from an ideal sine ckf whose swing a side a control loop steps from 300 down to
150 mV, and checks 90 bits of main and post at each step.

.. list-table:: Final stage against its clock swing (schematic, nominal devices, ideal ckf and ck42)
   :header-rows: 1

   * - Case
     - Lowest swing with no error (mV a side)
     - Highest swing with an error (mV a side)
     - The lane's ckf there (mV a side)
   * - ss
     - 160
     - 150
     - 278.9 (lane, CI run of commit 7222440)
   * - ss, passives 15 % low
     - 200
     - 190
     - 266.8 (clock_tb, `make crossed` on commit 7222440)

The post stream loses its first bit before the main stream in both cases. ck42 stays ideal in the
sweep, where in the lane it comes from a divider on ckf, so the sweep gives the final stage's own
margin, not the clock path's.

The timing bench (`make final-timing`, doc/results/final_stage_timing.txt) passes all 20 cases on
commit 7222440, with at least 42.7 ps of setup and 24.9 ps of hold, against 46.9 and 22.1 ps on
commit 68a070b. The 4:2 divider at seven eighths of div2 puts ck42 about 2.6 ps later (design run
of the lane at tt), and the 4:2 cells at their lower current move the data a little more. On commit fb0013c it failed one case: at ss with passives 15 % low in full
speed the 4:2 cells lost bits, because ck42's low level rose to 0.30 V and the RVT track switch of
the 4:2 hold latch conducted during hold. The 4:2 latches' clock switches are SRAM, as in the final
stage (doc/failures.rst, 4:2 latches lost the held bit at ss with resistors 15 % low). In half
speed the setup margin grows by the extra 80 ps of the bit, and the hold margin stays within 2 ps
of its full-speed value.

Offset DAC duty cycle
---------------------

At its end codes the offset DAC shifts the slice gates' switching point, which turns into
duty-cycle error at the pad. `make offset-duty` (doc/results/offset_dac_duty.txt) runs both
pre-driver chains, the 12 slices and both DACs with a 1010 pattern at 25 Gb/s at codes -31, 0 and
+31, ratios 1 and 2, tt, ss and ff, with the wire loads as estimated and doubled, on commit
7222440. The error is half the difference of the high and low times at the midpoint of the settled
levels.

.. list-table:: Largest duty-cycle move against code 0 (schematic, no mismatch), `make offset-duty` on commit 7222440
   :header-rows: 1

   * - Corner
     - Ratio 1 (ps)
     - Ratio 2 (ps)
     - Allowance (ps)
   * - tt
     - 0.77
     - 1.08
     - 4.0
   * - ss
     - 1.05
     - 1.43
     - 4.0
   * - ff
     - 0.56
     - 0.80
     - 4.0

Doubling the wire loads moves these by under 0.01 ps. The moves grew by about a third from the
record of 20 December 2026 (0.60 and 0.77 ps at tt), and the cause was not run down. The post
chain's last pre-driver has 2.75
times the load resistance of the main chain's, so the DAC's equal currents shift the post gates
2.6 times as far as the main gates, and ratio 2 moves more than ratio 1. Trained offset codes sit
within -5 to +6, about a fifth of the end codes.

Crossed corners
---------------

`make crossed` (doc/results/crossed_corners.txt) runs every block bench in benches/blocks/ and the
pair clock-tree bench at the three locked corners and at four crossings of the specification's
ranges, each at the estimated wire loads, and judges each figure against its block's own row. The
record comes from commit 7222440, where 55 of 56 runs pass. driver_tb found no operating point at
ff (node iref). The bench now ties every node to ground through 1 Tohm and starts each operating
point with gmin stepping, and its seven cases then pass on commit 353d8d2
(doc/results/crossed_corners_driver.txt), with the same figures at tt to seven digits. The
serialiser's three tree stages keep at least 311 mV a side at every case (319, 311 and 312 mV at ss
with passives 15 % low), and the make crossed judge now holds them at 300 mV. The tables below that
name earlier runs keep their figures from those runs.

.. list-table:: Crossings
   :header-rows: 1

   * - Case
     - Models
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ss_cold
     - SS
     - -40 C
     - 0.665 V
     - 15 % high
   * - ff_hot_low
     - FF
     - 125 C
     - 0.665 V
     - 15 % low
   * - ss_low_passives
     - SS
     - 125 C
     - 0.665 V
     - 15 % low
   * - ff_high_passives
     - FF
     - -40 C
     - 0.735 V
     - 15 % high

All 49 runs pass in the run of commit fb0013c, on the one bench clock and with junction areas on
every device. The serialiser bench was run again at its seven cases on commit 3128d6d, after the
4:2 latch change, and passes all seven (doc/results/crossed_corners_serialiser.txt). The clock and
rate-mux benches were run again on commit cd6e6e1, with the SRAM clock switches as their ckf and
ck42 loads, and pass all fourteen (doc/results/crossed_corners_clock.txt). Before that, five failures at the crossings were mended in their blocks,
on commit b78ee0f:

- ff_hot_low: a slice half drew 4.3 % over its share of 8 mA, because the amplifier that holds the
  slice copy's drain ran out of output range. Its input pair and load are RVT, and the folding
  mirror carries 120 mV of degeneration. The slice half is 1.8 % over there (3 % allowed). At FF,
  125 C and 0.735 V with passives 15 % low, which no crossing covers, it is 3.2 % over in bias_tb
  and the output stage 3.1 % over at ratio 3 in driver_tb, against 2.6 % and 2.9 % before the
  junction areas (design runs on commit f9bf798, `ff temp=125`, run folders build/run/bias_tb.ff_hot
  and build/run/driver_tb.ff_hot of a clean clone, schematic). With nominal passives the slice half
  is 2.5 % over there (`rscale=1.0 cscale=1.0`, build/run/bias_tb.ff_hot_r1.0).
- ss_low_passives: wclk showed a second pulse each word, because the ck168 low level rose to the
  trip point of cml2cmos's input inverters. Their trip point moved from 0.34 V to about 0.44 V.
- ss_low_passives: the final-stage clock swung 200 mV a side in the clock bench (219 mV with the
  lane's input clock), because the rate mux's own current falls with the resistors. The ckf buffer
  pair was doubled and the mux loads raised to 850 ohm, and the bench now gives 286.6 mV
  (doc/results/crossed_corners_clock.txt).
- ss_low_passives: the tap DAC reached 9.1 mV at the pad against the 10 mV planned, because its
  unit diode's gate voltage stood far above what the tails keep under the pads. With a wider diode
  and tails it reaches at least 11.6 mV there and 13.2 mV at ss in the run of commit fb0013c,
  with a 0.42 mV step at ff (driver_tb on commit f9bf798, Trims and calibration).
- ff_high_passives: the driver bench found no operating point in its ratio 3 state at offset code
  -31 (node iref). The bench now starts every state from the bias cell's own solution.

The serialiser bench stays error-free at every crossing, the sense comparator resolves 0.5 mV, and
the clock path divides correctly with wclk at 47.7 to 49.7 % duty in the clock crossings of commit
cd6e6e1.

Doubled wire loads
------------------

Every local net of every block carries 0.15 fF times wirescale, and doubling it stands in for
this kit's layout step. In CI the lane runs with doubled loads at ss, where the specification puts
its rows. In the clean-clone CI run of commit 7222440 it gave no errors in 270 bits, an eye of
53.6 mV and 0.747 UI (against 53.7 mV and 0.747 UI with the loads as estimated), a model error of
0.32 % and a final-stage clock of 278.2 mV a side. The final-stage margins with doubled loads gate
at every corner and come from the final_timing bench: the clock path, the 4:2 stage and the final
stage into its pre-drivers with the lane's clock loads, no mismatch. It gave 49.1 / 30.0, 42.7 /
35.7 and 53.6 / 25.5 ps of setup / hold at tt, ss and ff in that run.

`make wire-loads` (doc/results/wire_loads.txt, on commit 7222440) ran the lane, blocks, calibration,
word-port and pair clock-tree benches at both loads at tt, ss and ff. Every row holds with the loads
doubled and every lane run stays error-free. The figures that move most are below.

.. list-table:: Rows with the wire loads doubled (schematic), move against the estimated loads and margin left at x2, `make wire-loads` on commit 7222440
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - Far-end eye height (mV)
     - 62.6 (-0.2), 22.6 left
     - 53.6 (-0.1), 13.6 left
     - 64.3 (-0.2), 24.3 left
   * - Energy (pJ/bit)
     - 0.7435 (+0.0001), 0.0065 left of 0.75
     -
     -
   * - Final-stage setup / hold (ps)
     - 49.7 / 29.0 (-0.8 / +0.6)
     - 43.3 / 34.3 (-1.9 / +1.0)
     - 54.1 / 25.1 (-0.6 / +0.5)
   * - 8:4 to 4:2 hand-off setup (ps)
     - 21.7 (-4.1), 13.7 left
     - 12.1 (-5.1), 4.1 left
     - 29.1 (-3.1), 21.1 left
   * - Residual offset, worst seed (mV)
     - 1.66 (+0.48), 3.34 left
     - 1.37 (-0.03), 3.63 left
     - 1.19 (-0.18), 3.81 left
   * - Pair clock tree, shared ckf (mV a side)
     - 303.6 (-18.7), 53.6 left
     - 254.2 (-21.0), 4.2 left
     - 333.7 (-12.6), 83.7 left
   * - Pair clock tree, lane final-stage setup, lane 0 (ps)
     - 44.7 (-6.9)
     - 36.5 (-8.2)
     - 51.6 (-5.6)

The shared ckf of the pair's clock tree at the first divider keeps only 4.2 mV over the 250 mV of
its row at ss with doubled loads, because the spines' doubled wire hangs on it. The row holds the
estimated loads, and the lane final-stage clocks behind the local buffers keep 267.9 mV there.

Block figures at tt
-------------------

Each CML stage's current is set by its rate and load. The output slices, the final stage and the
last pre-drivers run at 12.5 GHz and keep their currents. The tree stages behind them carry a
half, a quarter and an eighth of that rate, so their currents fall until each output still settles
within a small part of its bit and every tail-less stage keeps at least 0.3 V a side at ss with
resistors 15 % low, as the latches it feeds need.

.. list-table:: Supply currents at tt, block benches (schematic, no mismatch), before on commit 035bbc3 and after on commit 7222440
   :header-rows: 1

   * - Block
     - Rate
     - Before (mA)
     - After (mA)
     - Bench
   * - Output slices
     - 12.5 GHz
     - 8.02
     - 8.02
     - driver_tb
   * - Pre-drivers, main and post, two stages each
     - 12.5 GHz
     - 5.78
     - 5.27
     - driver_tb
   * - Final stage
     - 12.5 GHz
     - 3.61
     - 3.61
     - serialiser_tb
   * - 4:2 stage
     - 6.25 GHz
     - 2.02
     - 1.51
     - serialiser_tb
   * - 8:4 stage
     - 3.125 GHz
     - 2.02
     - 0.90
     - serialiser_tb
   * - 16:8 stage
     - 1.5625 GHz
     - 4.04
     - 0.89
     - serialiser_tb
   * - Dividers 4:2, 8:4, 16:8
     -
     - 1.00, 0.72, 0.76
     - 0.77, 0.19, 0.23
     - clock_tb
   * - Offset and tap DACs at code 0
     -
     - 0.48
     - 0.48
     - driver_tb
   * - Clock input
     -
     - 0.67
     - 0.67
     - clock_tb
   * - Rate mux with the final-stage clock buffer
     -
     - 1.83
     - 1.83
     - clock_tb
   * - Prescaler
     -
     - 0.82
     - 0.82
     - clock_tb
   * - cml2cmos
     -
     - 0.04
     - 0.04
     - clock_tb
   * - Bias cell
     -
     - 1.06
     - 1.06
     - clock_tb
   * - Slice reference of one lane
     -
     - 0.89
     - 0.46
     - bias_tb
   * - Sum
     -
     - 33.76
     - 26.75
     -
   * - Lane run, energy per bit (supply current)
     -
     - 0.922 pJ/bit (32.9 mA)
     - 0.743 pJ/bit (26.6 mA)
     - lane

The sum leaves out the replica loop, the comparator, the launch flip-flops and the lane's
trimmed codes, which the lane run includes. The lane run's energy is from the clean-clone CI runs
of commit c9ee362 (before) and 7222440 (after), and the project holds it at 0.75 pJ/bit or less at
tt (row energy_by_rate).

.. list-table:: Tree stages (schematic, serialiser_tb on commit 7222440 with ideal clocks)
   :header-rows: 1

   * - Stage
     - Latch current and load
     - Mux current and load
     - Lowest swing a side at tt (mV)
     - Lowest swing a side at ss, resistors 15 % low (mV)
   * - 16:8 (cml_latch_word, cml_mux_word)
     - 31 uA, 16k
     - 19 uA, 27k
     - 489
     - 319
   * - 8:4 (cml_latch_slow, cml_mux_slow)
     - 62 uA, 8k
     - 39 uA, 12k
     - 483
     - 311
   * - 4:2 (cml_latch, cml_mux)
     - 0.19 mA, 2.5k
     - 0.17 mA, 2.8k
     - 486
     - 312

- The 16:8 and 8:4 latches have RVT clock switches of one and two fins (hold switch twice the
  track switch), the smallest that carry these currents. SRAM switches, which carry less a fin,
  lost a bit in the pair at ss (doc/failures.rst). The muxes hold no state and keep SRAM switches
  of one and two fins. A mux carries only its clock switch's current, less than a latch's average,
  so each mux has its own load of about 0.5 V drop at tt.
- Each ser2 cell puts two hold switches on its ckp and one on its ckn, so a dummy gate of the same
  device type on ckn loads both phases equally. In each lane ck168 and ck84 carry 40 RVT and
  8 SRAM fins a phase and ck42 112 SRAM and 12 RVT fins a phase, where ck168p saw 192 fins against
  160 and ck42n 158 against 120 before. make crossed holds every stage's lowest swing at 300 mV at
  every corner and crossing.
- The lane's 4:2 divider is div2_medium (seven eighths of div2, 1.83k loads) with div2's reset
  latches, because ckf clocks it as fast as the prescaler's clock. The 8:4 and 16:8 dividers are
  div2_slow, div2 at a quarter of its fins with 6.4k loads, so the hold loop gain stays div2's,
  with reset latches at half current. In the pair the 8:4 divider drives both lanes' 8:4 stages and
  the 16:8 divider through their spines, the load that the lane's 8:4 divider carried before, so
  the pair's clock level tx_clock_shared keeps div2_fanout, div2_fanout and div2.
- The post chain's first pre-driver (predriver_post) drives the four post slices' last stage, half
  the main chain's load, so it runs at half the current (0.48 mA) with half the devices and twice
  the load resistance, at the same swing and time constant.
- Each lane's slice reference copies iref 1:1 and feeds a half-size copy of a slice half at the
  slices' current density, 0.46 mA in place of 0.89. Every node keeps its voltage and the slice
  current is unchanged at tt, ss and ff (driver_tb and bias_tb), but the reference's own mismatch
  grows. With one sigma of threshold shift on each of its devices (25 mV over the square root of
  the fins, design run at tt) the slice current spreads 4.0 % where it spread 2.8 %. The 20-seed
  pad swing row holds with it, at 378.2, 395.3 and 344.5 mVppd worst at tt, ss and ff in the CI run
  of commit 7222440.
- At ratio 1 the post chain carries no data. Parking its pre-drivers and the post half of the
  final stage there would save about 3.4 mA more, but needs an enable in the final stage and is
  not built.

Each bench ran once at tt with the command of `make blocks CORNER=tt` (`benches/ngrun tt
benches/blocks/NAME.sp DIR`), on a checkout of commit 035bbc3 (before) and of commit 7222440
(after). The dividers' own currents before are from clock_tb with a supply for each divider on the
cells and loads of commit 035bbc3 (design run); together they read 2.48 mA, as the before run's
single divider supply does. The driver's figures are operating points with the data held, the
slices at ratio 1 and the pre-drivers and DACs at ratio 2. The others are averages over a
transient: the checked pattern in serialiser_tb and four word-clock periods in clock_tb. The bias
cell's figure is clock_tb's, and the slice reference's is bias_tb's supply less the bias cell. The
comparator, strobed every 2 ns, draws 0.008 mA (sense_cmp_tb on commit f9bf798).

The comparator decides correctly at 0.5 mV of input at tt, ss and ff, with 69 ps from strobe to
output at 1 mV at tt (92 ps at ss, 53 ps at ff). These come from sense_cmp_tb in a clean
clone of commit f9bf798 (`benches/ngrun CORNER benches/blocks/sense_cmp_tb.sp
build/run/sense_cmp_tb.CORNER`, run folders build/run/sense_cmp_tb.tt, .ss and .ff, schematic),
and agree with the crossed-corner run of commit fb0013c. The comparator's trim reach at the pad is
given in Trims and calibration.

Pair of lanes
-------------

tx_pair is two lanes on one clock path. tx_clock_shared holds the input buffer, the prescaler, the rate
mux with the shared ckf buffer, the three dividers, cml2cmos and the bias cell, which gives the
clock path its vbcs and both lanes the reference vbref and the current iref. Each lane's tx_data
holds its launch flip-flops, tree, final stage, driver, DACs and comparator, a replica loop
(bias_replica) that gives its pre-drivers their own vbcs from vbref, so a lane leaving idle never
kicks the clock path's tail bias, and its own slice reference (slice_reference, vbslice). That cell
copies iref into a half-size copy of the bias cell's upper half at 0.46 mA, and it feeds the lane's
slice tails and trim DACs, so one lane's enables never move the other lane's tails. No slice tail
hangs on the shared vbref, which no lane switches. tx_lane is tx_clock with one tx_data and no
spine, with the ports and rows of the single lane. tx_clock differs from tx_clock_shared only in its
dividers, which are sized for one lane's load (Block figures at tt).

Both lanes see the same divider phase and one wclk, because the dividers are shared, so a rate
change moves both lanes by the same count. The clock block sits between the lanes, 20 um from each.
Each lane takes ckf, ck42, ck84, ck168, wclk and the clock path's vbcs over its own spine and
re-buffers ckf and ck42 in a local two-stage CML buffer on that vbcs. ck84, ck168 and wclk reach the
lane's 8:4 and 16:8 stages and launch flip-flops directly. div42 and div84 drive both lanes and use
div2_fanout, div2 with a stronger slave latch (1150 ohm loads, slave devices about 1.4 times
div2's). The adjacent pads of the two lanes (txn of lane 0 beside txp of lane 1) couple through
an estimated 5 fF. Both lanes run on the one ideal 0.7 V supply of the benches.

.. list-table:: Pair clock tree parts
   :header-rows: 1

   * - Part
     - Value
     - Basis
   * - Spine, each wire
     - 20 um of M6, 237.2 ohm and 3.523 fF, four pi sections
     - the stock flow's ASAP7 layer table (platforms/asap7/setRC.tcl in FLOW_HOME: 1.18619E-02 kohm/um, 1.76146E-01 fF/um), R and C scaled by wirescale
   * - Local ckf buffer (local_buffer_fast)
     - 24-fin input pair on a 0.3 mA tail, 168-fin output pair on a 1 mA tail, 298 ohm loads
     - input 1.49, 1.24 and 1.81 fF a side at tt, ss and ff (ac at 1 GHz)
   * - Local ck42 buffer (local_buffer)
     - 16-fin input pair, 84-fin output pair on a 0.5 mA tail, 595 ohm loads
     - input 1.00, 0.83 and 1.21 fF a side
   * - Load on the shared ckf buffer
     - 12.8 fF at tt (11.8 at ss, 14.1 at ff): first divider, two spines, two local inputs
     - ac at the balanced clock level, against 21.9 fF for the single lane's divider and final stage
   * - Pad coupling
     - 5 fF, scaled by cscale
     - estimate

.. list-table:: tx_pair ports (the single lane's table gives levels)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss, ckp, ckn, iref, rst, half
     - in
     - as tx_lane, shared by both lanes
   * - wclk
     - out
     - the one word clock of both lanes
   * - d15_n ... d0_n, idle_n, post3_n ... post0_n, calmask11_n ... calmask0_n, off5_n ... off0_n, tap5_n ... tap0_n, trim5_n ... trim0_n, cmpclk_n, swap1_n, swap0_n
     - in
     - lane n's word and controls, as tx_lane's (n = 0, 1)
   * - cmpout_n
     - out
     - lane n's comparator decision
   * - txp_n, txn_n
     - out
     - lane n's pads

pair_ctrl holds one shared part and one part per lane, and lane_ctrl is the same shared part with
one lane's part and keeps its register map. The shared part owns the watchdog, the word-domain
resets, the register that divides wclk into cclk, half, and the wake, settle, bring-up and step
counts. Each lane part owns that lane's registers, sequencer, calibration, codes, idle, post and
calmask, comparator strobe and swap, and its pattern generator and 32:16 stage.

.. list-table:: pair_ctrl ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - hclk, hrst_n
     - in
     - as lane_ctrl
   * - bus_valid, bus_write, bus_addr[5:0], bus_wdata[31:0]
     - in
     - as lane_ctrl, bus_addr[5] selects lane 1's bank
   * - bus_rdata[31:0]
     - out
     - as lane_ctrl
   * - wclk
     - in
     - the shared word clock
   * - half
     - out
     - speed of the shared clock path
   * - d0[15:0], d1[15:0]
     - out
     - each lane's word, launched on the rising edge of wclk
   * - idle0, post0[3:0], calmask0[11:0], offset0[5:0], tap0[5:0], cmptrim0[5:0], cmpclk0, cmpswap0[1:0], and the same with 1
     - out
     - each lane's controls, comparator strobe and swap
   * - cmpout0, cmpout1
     - in
     - each lane's comparator decision

.. list-table:: pair_ctrl registers (lane_ctrl's table gives the fields)
   :header-rows: 1

   * - Address
     - Register
     - Lane
   * - 0
     - CTRL, with [3] half for both lanes
     - 0
   * - 1 to 4
     - STATUS, OFFSET, TAP, CMPTRIM
     - 0
   * - 5 to 9
     - WAKE, SETTLE, CLOCK, BIAS, STEP
     - shared
   * - 10
     - CALCOUNT
     - 0
   * - 11
     - ID, read only, 0x1a4e0002
     - shared
   * - 32
     - CTRL: [0] start, [2:1] ratio, [4] idle, [5] PRBS enable, [7:6] pattern; [3] reads 0 and is ignored
     - 1
   * - 33 to 36
     - STATUS, OFFSET, TAP, CMPTRIM
     - 1
   * - 42
     - CALCOUNT
     - 1
   * - 37 to 41, 43
     - read 0, writes ignored
     -

The host starts each lane with CTRL.start in its own bank, and both lanes calibrate at once, each
through its own comparator. A lane whose calibration fails parks in FAIL with its code in its own
STATUS, and the other goes on to RUN. Idle is per lane. CTRL.half in bank 0 asks for a rate change
of both lanes. The request waits while either lane is in WAIT_CLOCK, BIAS_WAIT, CMP_TRIM, OFFSET or
TAP, and once the lanes are parking it waits only for a lane in CMP_TRIM, OFFSET or TAP, so a
start written to one lane during the park holds neither lane. Every lane in RUN, IDLE or WAKE is then parked in RATE, half switches, and after SETTLE each
lane goes to WAKE, or back to IDLE while the host holds it idle. A lane in OFF or FAIL takes no
part, and no rate change starts a calibration. Lane 1's generator starts from lane 0's PRBS7
history of 64 bits earlier (0x70be5734), so lane 1 sends what lane 0 sent four words before, and
the aggressor's data is not the victim's.

The pair bench runs the whole tx_pair deck with lane 0 on mismatch seed 1 and lane 1 on seed 2.
Each lane's data path carries exactly the devices of the single lane at its own seed, and the
clock path those of seed 1. Both seeds' blocks are measured and calibrated by pair_ctrl on the
model at once, and the codes it finds are applied to the transistors. The bench sends lane 1 the
complement of lane 0's PRBS7 four words later, which is no shift of PRBS7, so a crossed d bus or
pad pair reads inverted on both lanes and fails their bit checks (tests/test_pair_crossed.py on a
recorded pair run). Bits are compared on both lanes from word 4 and the eye is taken from word 6,
as in the lane bench. After its compared window lane 0 steps calmask and post as its tap search
does (one three-slice subset with post off, then every slice with post 0111 1.5 words later) while
lane 1 goes on sending to word 26, and lane 1's bits and the lowest one-word mean of its slice
current are taken over the steps. Skew is lane 1's mean
far-end zero crossing less lane 0's, each crossing taken less its sent bit's index times the UI,
over whole PRBS7 periods, so each lane's own pattern delay cancels. The crosstalk is the current
that the aggressor's pad drives through the pad coupling (C dV/dt of its own pad waveform in the
run) into the victim pad's admittance (its driver's R and C from an .ac at its codes, the 150 fF
pad and the model's loaded channel), carried to the far end by the model's channel. It is given
peak to peak at the far end. Energy per bit per lane is the pair's supply power, vdd and both
far-end terminations, over 50 Gb/s.

.. list-table:: The pair at tt, ratio 2, lane 0 on seed 1 and lane 1 on seed 2 (schematic; crosstalk through the model's channel), clean-clone CI run of commit 7222440
   :header-rows: 1

   * - Figure
     - Lane 0
     - Lane 1
   * - Bit errors / bits compared
     - 0 / 270
     - 0 / 349
   * - Far-end eye (mV, UI)
     - 63.7, 0.808
     - 61.4, 0.797
   * - ckf at the final stage, lowest period (mV a side)
     - 310.1
     - 312.0
   * - 16:8 to 8:4 and 8:4 to 4:2 hand-off setup / hold (ps)
     - 99.7 / 209.3, 42.9 / 109.7
     - 100.9 / 205.1, 42.7 / 109.4
   * - While lane 0 steps its enables: bit errors / bits, slice current before and lowest (mA), dip (%)
     -
     - 0 / 77, 7.93 and 7.90, 0.47
   * - Far-end crosstalk, peak to peak (mV)
     - 0.38
     - 0.38
   * - Skew, lane 1 less lane 0 (ps)
     - 0.25
     -
   * - Energy per bit per lane (pJ/bit)
     - 0.752
     -
   * - Pair deck CPU (s)
     - 763
     -

The energy per lane fell from 0.900 pJ/bit (clean-clone CI run of commit c9ee362) with the currents
by rate. On the shared slice reference (design run on commit 74afb62) lane 1's slice current fell
from 7.78 to 6.64 mA (14.7 %) while lane 0 stepped its enables. On each lane's own reference the
dip is 0.47 %, what lane 1's own data leaves in a one-word mean. The pair's 8:4 divider is
div2_fanout, faster than the lane's div2_slow, so the pair's 8:4 to 4:2 setup margin is 43 ps
against the lane's 26 ps at tt.

.. list-table:: Pair of lanes at the other corners, ratio 2 (schematic; crosstalk through the model's channel), `make pair` on commit 7222440 (doc/results/pair.txt)
   :header-rows: 1

   * - Figure
     - ss
     - ff
     - ss, passives 0.85
     - ff, 125 C, 0.665 V, passives 0.85
     - ss, wire loads doubled
   * - Bit errors / bits compared, lane 0
     - 0 / 270
     - 0 / 270
     - 0 / 270
     - 0 / 270
     - 0 / 270
   * - Bit errors / bits compared, lane 1
     - 0 / 349
     - 0 / 349
     - 0 / 349
     - 0 / 349
     - 0 / 349
   * - Far-end eye, lane 0 (mV, UI)
     - 55.5, 0.763
     - 64.7, 0.833
     - 55.0, 0.799
     - 59.7, 0.810
     - 56.4, 0.770
   * - Far-end eye, lane 1 (mV, UI)
     - 51.1, 0.739
     - 63.2, 0.824
     - 51.7, 0.783
     - 55.9, 0.794
     - 51.0, 0.739
   * - Skew (ps), crosstalk (mV)
     - 0.11, 0.45
     - 0.34, 0.29
     - -0.00, 0.27
     - 0.15, 0.28
     - 0.12, 0.45
   * - Energy per bit per lane (pJ/bit)
     - 0.609
     - 0.939
     - 0.699
     - 0.770
     - 0.608
   * - ckf at the final stage, lane 0 and lane 1 (mV a side)
     - 277.2, 276.1
     - 328.0, 331.2
     - 273.7, 271.2
     - 288.3, 288.2
     - 271.9, 270.6

With lane 0 leaving idle at word 8 at ss, lane 1 sends 270 bits with no error and a 51.1 mV eye, its
ckf keeps 276.1 mV, and lane 0's own vbcs dips 14.3 mV. make pair ran beside the other records'
make targets in one checkout, so its file names the commit "with changes in the working tree": the
changes were those records being written, not circuits.

The rows at tt hold each lane to no errors in at least 254 bits and an eye of at least 40 mV and
0.45 UI, each lane's final-stage clock to 250 mV a side, and the energy to 1.8 pJ/bit a lane. The
skew stays within 0.34 ps over every corner run, far inside the 0.1 UI aimed at, because the spines
are equal and the local buffers' mismatch is small against their edge rate. The crosstalk is under
0.5 mV everywhere, about 1 % of the eye. Lane 1's eye at ss is about 4 mV below lane 0's, which is
seed 2's own offset and tap codes, not the aggressor.

In the clean-clone CI run of commit 7222440, with every swing over its lowest whole period, the pair
clock tree gave a lowest lane final-stage clock of 311.1, 274.6, 329.3 mV a side at tt, ss and ff, a
lowest lane 4:2 clock of 332.8, 306.0, 351.6 mV, a shared ckf of 322.3, 275.2, 346.4 mV, ck84 of
499.8, 392.8, 573.4 mV, ck168 of 513.5, 433.1, 576.6 mV and a final-stage hold of at least 20.8 ps. The table below is the earlier record, whose swings took the whole
record after 2.6 ns.

.. list-table:: Pair clock tree (pair_clock, schematic, lane 0 seed 1, lane 1 seed 2). tt, ss and ff from the clean-clone CI run of commit 93296cf, the crossings from `make crossed` on commit 68a070b (doc/results/crossed_corners.txt), the doubled wire loads from design runs on the circuits of commit 020ce95
   :header-rows: 1

   * - Figure (mV a side, ps)
     - tt
     - ss
     - ff
     - worst crossing
     - tt, ss, ff with wire loads doubled
   * - Shared ckf at the first divider
     - 326.8
     - 291.2
     - 347.9
     - 276.8 (ss, passives 0.85)
     - 311.1, 271.6, 336.5
   * - Shared ck42 at the second divider
     - 438.4
     - 355.6
     - 508.1
     - 310.7 (ss, passives 0.85)
     - 383.8, 283.4, 448.7
   * - ckf at each lane's final stage, worst lane
     - 318.0
     - 286.0
     - 335.9
     - 282.0 (ss, passives 0.85)
     - 317.1, 279.7, 335.5
   * - ck42 at each lane's 4:2 stage, worst lane
     - 322.2
     - 299.6
     - 338.5
     - 294.9 (ss, passives 0.85)
     - 321.2, 290.0, 338.2
   * - ck84 at each lane
     - 493.4
     - 387.0
     - 564.5
     - 328.0 (ss, passives 0.85)
     - 440.6, 310.4, 536.2
   * - Final-stage hold, worst lane
     - 24.2
     - 28.8
     - 20.3
     - 21.4 (ff, passives 1.15)
     - 29.4, 35.1, 24.3

Every figure of the pair's clock tree is held to 250 mV a side and 8 ps of setup and hold at tt,
ss and ff (project rows). The fault local_buffer_narrow_output_pair, the local ckf buffer's output
pair written with its input stage's 24 fins, takes lane 0's final-stage clock to about 200 mV at tt
and fails pair_ckf_swing_lane0.


The split into tx_clock and tx_data keeps every mismatch draw of the single lane on its device,
and moved the tt figures by solver noise only, except the energy (design runs of the split alone,
schematic: eye 58.65 to 58.71 mV, hold 26.72 to 26.72 ps, energy 0.871 to 0.877 pJ/bit for the
replica loop's 0.17 mA and 0.05 mA more pre-driver current). div2_fanout then took about 1.5 to
2 ps from the final-stage hold and gave it to the setup, and its stronger slaves added about 0.01
pJ/bit. Every single-lane row and fault passes as before.

.. list-table:: The single lane before and after the pair's changes (schematic, seed 1 for the lane rows, worst of 20 seeds for the blocks rows). Before: clean-clone CI run of commit b3a9154; after: clean-clone CI run of commit 93296cf
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Eye height (mV)
     - 58.6 to 59.0
     - 50.4 to 50.6
     - 59.6 to 60.1
   * - Eye width (UI)
     - 0.786 to 0.789
     - 0.735 to 0.735
     - 0.815 to 0.819
   * - Final-stage clock swing (mV a side)
     - 318.6 to 318.0
     - 288.3 to 287.8
     - 337.8 to 337.2
   * - Final-stage setup (ps)
     - 50.5 to 52.6
     - 44.4 to 46.8
     - 55.8 to 57.5
   * - Final-stage hold (ps)
     - 26.7 to 25.2
     - 31.6 to 29.8
     - 22.8 to 21.5
   * - Half-speed hold (ps)
     - 28.7 to 26.6
     - 33.5 to 31.1
     - 24.7 to 23.0
   * - Model eye error (%)
     - 0.53 to 0.35
     - 2.61 to 2.35
     - 0.35 to 0.44
   * - Pad swing, ratio 1, worst seed (mVppd)
     - 378.3 to 378.3
     - 398.2 to 400.1
     - 344.0 to 344.0
   * - Ratio error after trim, worst (%)
     - 1.62 to 1.62
     - 2.11 to 2.07
     - 1.45 to 1.45
   * - Raw offset, worst (mV)
     - 4.17 to 4.17
     - 3.28 to 3.28
     - 4.97 to 4.97
   * - Energy per bit (pJ/bit)
     - 0.871 to 0.886
     -
     -

We aim at a lane-to-lane skew under 0.1 UI over the corners run. No row gates skew or crosstalk.
The link budget takes the measured crosstalk as a loss of eye height and prints the skew beside
it (Model and link budget).

Sign-off CPU
------------

The whole sign-off must land from a 2-core machine inside CI's 120 minutes, so we hold its CPU time
under 9000 s. Every bench prints cpu_seconds_bench, its own CPU and that of every run it waited
for, and the tests print theirs. CI prints the table below after the sign-off run, from the run's
own logs (lanedriver/cputable.py). The clean-clone run of commit 7222440, pinned to two cores with
`taskset -c 0,1 bash .ci/run` and an empty HOME, ended with this line:

``CI CPU time: 6147 s (user 6041 s, system 106 s), wall 3137 s``

That is 1.71 CPU hours and 52.3 minutes. The figures come from the CI run's bench logs, and the
tests ran beside the sign-off. The other six cores ran the records of `make wire-loads`, `make pair`,
`make crossed` and the sweeps at the same time, so every figure reads high against a quiet machine.
The pinned run of commit c9ee362 on an otherwise idle machine took 5249 s. A second pinned clean-clone run, of commit 192c28e (the docs and records after 7222440 and driver_tb's gmin stepping, which CI does not run), on an otherwise idle machine, ended SIGNOFF PASS with 68 of 68 rows, 5 of 5 faults and 979 tests, and with ``CI CPU time: 5792 s (user 5696 s, system 96 s), wall 3001 s``, 1.61 CPU hours and 50.0 minutes. Against the quiet run of commit c9ee362 its lane runs took 227 s more (1686 s), the
pair 98 s more (721 s), d_port 98 s more (218 s) and the blocks bench 64 s more (1300 s). The lane
and pair decks now record the tree's hand-off lines as well.

.. list-table:: CPU seconds by bench, clean-clone CI run pinned to two cores (commit 7222440)
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s
   * - lane
     - ff 415, ss 376, ss x2 372, tt 388
     - 1551
   * - blocks
     - ff 584, ss 422, tt 422
     - 1429
   * - pair
     - tt 819
     - 819
   * - flow
     - tt 731
     - 731
   * - fault reruns of flow
     - tt 393
     - 393
   * - d_port
     - ff 125, ss 55, tt 60
     - 240
   * - fault reruns of calibration
     - ff 36, ss 43, tt 42, ff 30, ss 38, tt 38
     - 226
   * - final_timing
     - ff x2 44, ss x2 45, tt x2 48
     - 137
   * - calibration
     - ff 40, ss 47, tt 48
     - 134
   * - pair_clock
     - ff 43, ss 53, tt 34
     - 131
   * - fault reruns of pair_clock
     - ff 40, ss 34, tt 37
     - 110
   * - fault reruns of logic
     - tt 70
     - 70
   * - logic
     - tt 68
     - 68
   * - tests
     -
     - 75
   * - total
     -
     - 6114

The loaded 8-core clean-clone run of commit a4d6c76 took 18109 CPU s. By its own logs the flow took
about 1840 s and its fault's rerun about 1760 s, the blocks bench 3758 s, the six lane decks 3833 s
plus about 300 s of measurements before each, the pair 1005 s, d_port 464 s, calibration 362 s and
its faults' reruns 655 s, and pair_clock 270 s with its fault 253 s. CPU seconds grow with the
machine's load, so those figures read high against a run on two quiet cores. The cuts were these:

- The lane runs with doubled wire loads at ss alone. The final-stage margins at doubled loads come
  from the final_timing bench at every corner, and `make wire-loads` records the lane at tt and ff.
- The lane deck is 20 words in place of 22, and the pattern fit 160 bits in place of 272.
- The flow's global router leaves M2 and M3 more room, so the detailed router starts from 696
  violations in place of 867, and the route fault stops the router after its first pass.
- The logic bench's mode cases share one bring-up, and the blocks bench takes its workers from the
  process's affinity, so on two cores it runs one seed group at a time.
- The pair's rows stand first among the project's, so the longest single run starts right after
  the specification's lane, blocks, logic and flow runs.

A later pinned clean-clone run of commit dc72a7b, whose only circuit change is the driver's
reference port named vbslice, gave every figure of this run again and ended with ``CI CPU time:
5316 s (user 5222 s, system 94 s), wall 2762 s``. An earlier pinned run of commit 7ceef79 took 6060 CPU s and 51.9 minutes, with the lane decks
started from a cold clock input (Lane figures). Its lane runs took 2260 CPU s against 1459 here.

Open items
----------

signoff/pending holds two items.

- At FF, 125 C and 0.735 V with passives 15 % low a slice half draws 3.2 % over its share of 8 mA
  in bias_tb, against the 3 % that the crossed-corner judge allows (Crossed corners). No crossing
  covers that point, and no lane row moves with it.
- The serialiser tree and final stage with every device drawn from a mismatch seed lose 1 to 6 of
  128 bits in serialiser_tb at ss with passives 15 % low for 7 of 10 seeds (design runs on the
  cells of commit 7222440). The same seeds pass at ss with the corner's own passives, 3 of 4 seeds
  tried lost bits there on commit 035bbc3 as well, and the lane's and the pair's seeds pass at that
  crossing (`make pair`). The first wrong values appear on the 16:8 outputs (doc/failures.rst).

Other open points:

- The ratio error after trim at ss is 2.69 % in the clean-clone CI run of commit 7222440, against
  the 2 % aimed at (its row's limit is 5 %). doc/attempts/slice_headroom_ss.rst gives the cause.
- The lane's 8:4 to 4:2 hand-off keeps 12.1 ps of setup at ss with doubled wire loads, which no row
  holds (Final-stage timing).
- The half-current slice reference spreads the slice current 4.0 % at one sigma of its own
  mismatch, against 2.8 % before (Block figures at tt).
- Parking the post chain at ratio 1 would save about 3.4 mA more and is not built.
- The bias reference's slow settling after an enable change stays an open note in
  doc/failures.rst and moves no row past its limit.
- pair_ctrl's own lane 1 generator still sends lane 0's PRBS7 64 bits later, while the pair bench
  sends lane 1 the complement, so a far-end checker that takes the best latency could not tell the
  lanes apart on silicon.

These records were made again on commit 7222440, in one checkout beside the CI run: `make
wire-loads`, `make pair`, `make crossed` (55 of 56 runs; driver_tb at ff found no operating point,
and its seven runs pass on commit 353d8d2, doc/results/crossed_corners_driver.txt), `make
offset-duty`, `make reset-sweep`, `make rate-sweep`, `make final-timing` and `make ckf-swing`. `make
lane-ratio` (doc/results/lane_ratio_3.txt, commit f06dcae), `make random-eye` and the bathtub
(lane runs of commit c9ee362) and `make pair-flow` (commit 5c86d3f, no RTL change since) were not
made again. The controller layout and random-data tables name the CI run of commit c9ee362 that
made them. The records of commit 7222440 ran in one checkout at the same time,
so several name the commit "with changes in the working tree" or "with local changes": those
changes were the other records being written, not circuits.
