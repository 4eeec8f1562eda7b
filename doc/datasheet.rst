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

Word interface
--------------

The lane captures d[15:0] in 16 kit flip-flops (DFFHQNx1_ASAP7_75t_R) on the rising edge of wclk.
At their D pins each word must be valid from 60 ps before that edge until 40 ps after it, and d may
change freely outside this window. The logic's flow holds d to it with output delays of 80 ps
(max) and -60 ps (min) against wclk at the logic's port, which leaves 20 ps of skew either way
between wclk at the flip-flops and at the logic. The kit's slow Liberty asks under 35 ps of setup
and 40 ps of hold of this flip-flop at slews up to 80 ps. The lane bench changes d 320 ps after
each rising edge of wclk, in the middle of the window.

The d_port bench drives each D pin through a kit inverter so that it crosses vdd/2 at exactly both
ends of the window, with the word's complement in between. The clock comes from the lane's own
cml2cmos, fed by a 640 ps CML clock through 200 ohm and loaded by the 16 flip-flops and 20 fF
toward the logic. Each QN drives the tree's first CMOS inverter.

.. list-table:: Word port at both ends of the window, d_port bench of the clean-clone CI run of commit d9475e2 (schematic, no mismatch)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - Words checked / bits captured wrong
     - 16 / 0
     - 16 / 0
     - 16 / 0
     - at least 16 / 0
   * - D change after the wclk edge / arrival before the next (ps)
     - 39.95 / 59.85
     - 39.77 / 60.02
     - 40.14 / 59.78
     -
   * - Same with the wire loads doubled (design run, bits wrong 0)
     - 39.96 / 59.89
     - 39.67 / 59.97
     - 39.90 / 59.92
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
gives 401, 415 and 372 mVppd at ratio 1 at tt, ss and ff, slice currents of 8.02, 7.87 and
8.09 mA, and a ratio of 1.996 from DC levels at ratio 2 at tt, untrimmed and without mismatch.

Controller
----------

lane_ctrl (rtl/) drives every CMOS input of the lane except rst and reads wclk and cmpout. The
sequencer, the calibration engine, the time-outs and every static control of the lane run on the
host clock hclk (100 MHz), so the logic can park the lane when the lane makes no word clock. PRBS7
(x^7 + x^6 + 1, bit 0 first) runs on 32-bit words on cclk, which one register divides from wclk,
and the 32:16 stage on wclk sends the low half first. hrst_n asserts asynchronously in every
domain and is released through two registers in each. A watchdog sends a toggle through two wclk
registers and back, and while no toggle returns for 16 hclk cycles it holds the core and word
domains in reset. Losing wclk in any state but OFF, WAIT_CLOCK, FAIL and RATE ends in FAIL.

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
     - [0] start, writes only, restarts bring-up from any state and is the only way out of FAIL;
       [2:1] ratio 0 to 3 for 1, 1.5, 2, 3 (2); [3] half (0); [4] idle (0); [5] PRBS enable (1)
   * - 1
     - STATUS, read only
     - [3:0] state; [7:4] fail code; [9:8] fail ratio; [10] wclk present; [11] words valid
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
     - [19:0] time-out of one calibration step in hclk cycles (10000)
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
valid, and a rate change parks the lane, switches half, waits SETTLE and leaves through WAKE.
Neither starts a calibration, and CALCOUNT shows it.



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
of Word interface.

.. list-table:: Routed controller, flow bench of the clean-clone CI run of commit d9475e2 (routed layout with extracted parasitics)
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Worst setup slack (ns)
     - 0.0987
     - 0.3826
   * - Worst hold slack (ns)
     - 0.0605
     - 0.0223
   * - d port setup / hold slack (ns)
     - 0.3283 / 0.1185
     - 0.4493 / 0.0290

The routed block has 3584 cells in 459.2 um2 of standard-cell area, and detailed routing ends
with no violation. Its 473 registers are all the kit's asynchronous set/reset flip-flop, because
every domain resets asynchronously. The flow took 7.7 minutes alone on 8 cores in a design run,
about 5 of them in detailed routing.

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

.. list-table:: Trim reach at the pad, driver block bench without mismatch
   :header-rows: 1

   * - Trim
     - tt
     - ss
     - ff
     - Step at tt
   * - Offset DAC, ratio 1 (mV)
     - 20.3
     - 19.1
     - 19.9
     - 0.66 mV
   * - Offset DAC, ratio 3 (mV)
     - 32.0
     - 30.1
     - 31.4
     -
   * - Tap DAC (mV)
     - 15.2
     - 14.2
     - 15.0
     - 0.49 mV
   * - Comparator trim at the pad, seed 1 (mV)
     - 43.0
     - 35.5
     - 58.4
     - 1.6 mV near code 0

.. list-table:: Calibration over seeds 1 to 20, blocks bench of the clean-clone CI run of commit d9475e2
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Raw offset, worst seed and ratio (mV)
     - 3.93 (seed 16)
     - 2.88 (seed 16)
     - 4.88 (seed 16)
   * - Residual offset after trim, worst (mV)
     - 1.26 (seed 11)
     - 1.12 (seed 7)
     - 1.11 (seed 4)
   * - Ratio error after trim, worst (%)
     - 1.88 (seed 19)
     - 3.49 (seed 8)
     - 1.77 (seed 8)
   * - Comparator offset at the pad, parked and tap common modes (mV)
     - -28.2 to +17.4
     - -26.7 to +17.0
     - -27.0 to +18.7
   * - Subset mismatch at the pad, worst (mV)
     - 2.73
     - 2.45
     - 3.20
   * - Offset codes, tap codes, comparator trim codes
     - -5..3, -3..4, -10..19
     - -4..2, -3..2, -12..22
     - -7..3, -3..5, -7..12
   * - Lowest reach over seeds: offset DAC, tap DAC, comparator trim (mV)
     - 17.9, 12.6, 45.2
     - 17.5, 13.0, 37.6
     - 16.8, 11.6, 60.6
   * - Comparator residual with the parked code, worst (mV)
     - 2.04
     - 2.42
     - 3.07
   * - Failed calibrations
     - 0
     - 0
     - 0

Every trim's reach covers the worst seed with margin. The offset and tap codes sit within about a
quarter of their ranges, and the comparator trim codes reach 22 of 31 at ss.

The comparator residual is the flip point left with the parked trim code on the transistors. It
is up to about 3 mV because the trim step near code 0 is 1.65 to 1.85 mV and the search takes the
upper code of its flip pair. The offset and tap codes take the mean of both swap states, so it
cancels in them. The ratio errors are all negative and largest at ratio 3 and at ss, where the
transition level compresses as the slice tails near the pad low level lose headroom.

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
and the 50 ohm receiver, turns the measured pad steps into the driver's Norton current through the
bench load, and superposes the far-end main and post pulses over PRBS7 at ratio 2. The lane bench
measures those steps through the clock path, the final stage and the driver at its own seed, so
the pre-drivers see the final stage's edges on the clock path's own ckf. The model's eye is
compared with the transistor lane's at the same corner, seed and ratio.

.. list-table:: Model against the transistor lane, ratio 2, seed 1, clean-clone CI run of commit d9475e2
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Transistor eye height (mV), schematic
     - 59.2
     - 50.4
     - 59.6
   * - Model eye height (mV), model
     - 65.3
     - 60.0
     - 64.0
   * - Height error against the transistors (%)
     - 10.3
     - 19.1
     - 7.4
   * - Transistor eye width (UI), schematic
     - 0.774
     - 0.715
     - 0.803
   * - Model eye width (UI), model
     - 0.811
     - 0.779
     - 0.829

The model reads the eye about 6 to 10 mV higher than the transistors. Its error at ss is the
closest row to its limit, with 0.9 % left.

The link budget takes the model's eye and subtracts the stated noise and jitter at a bit error
rate of 1e-12. The error rate it gives is an estimate under these assumptions, and a lane run of
about 300 bits proves no low error rate.

.. list-table:: Link budget from the model at 25 Gb/s, ratio 2, seed 1, on the lane runs' parameter files of the CI run of commit d9475e2 (estimate)
   :header-rows: 1

   * - Item
     - tt
     - ss
     - ff
     - Basis
   * - Eye height (mV)
     - 65.3
     - 60.0
     - 64.0
     - model
   * - Eye width (UI)
     - 0.811
     - 0.779
     - 0.829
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
     - 0.64
     - 0.78
     - 0.51
     - schematic
   * - Height less noise at 1e-12 (mV)
     - 51.2
     - 45.9
     - 50.0
     - estimate
   * - Width less jitter at 1e-12 (ps)
     - 27.6
     - 26.2
     - 28.4
     - estimate
   * - Voltage Q
     - 32.7
     - 30.0
     - 32.0
     - estimate
   * - Bit error rate
     - 4e-234
     - 4e-198
     - 4e-225
     - estimate

The comparator noise (1 mV rms at its input) acts only in calibration, where the model adds it to
each strobe. The wake time (idle exit to 95 % of the swing) is 0.14, 0.23 and 0.09 ns and the
rate-change settling 0.51, 0.54 and 0.50 ns at tt, ss and ff (blocks bench, seed 1), far inside
the 2 us of the WAKE and SETTLE reset values.

Lane figures
------------

The lane bench runs the whole transistor lane at ratio 2 with PRBS7 words, through the 150 fF
transmit pads and the channel into the 50 ohm bench receiver. Every device carries the mismatch of
seed 1, and the trims hold the codes that lane_ctrl found on the model of that seed. Bits are
compared from word 4 after the first word-clock edge (301 bits). The eye is taken from word 6
(270 bits), because over the first nanosecond the far end still carries the level held before the
first word through the channel's slowest skin branch. The figures below are from the clean-clone
CI run of commit d9475e2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Codes offset, tap, comparator trim
     - 1, 0, 10
     - 1, -1, 12
     - 1, 1, 7
     -
   * - Bit errors / bits compared
     - 0 / 301
     - 0 / 301
     - 0 / 301
     - 0 / at least 254
   * - Far-end eye height (mV)
     - 59.2
     - 50.4
     - 59.6
     - at least 40
   * - Far-end eye width (UI)
     - 0.774
     - 0.715
     - 0.803
     - at least 0.45
   * - Energy (pJ/bit)
     - 0.889
     - 0.701
     - 1.137
     - at most 1.8 at tt (1.2 stretch)
   * - Model eye height (mV) and its error against the transistors (%)
     - 65.3, 10.3
     - 60.0, 19.1
     - 64.0, 7.4
     - error at most 20
   * - Clock swing at the final stage and first divider (mV a side)
     - 322.9
     - 298.3
     - 338.8
     - at least 250
   * - Clock swing at the prescaler (mV a side)
     - 301.2
     - 274.7
     - 322.8
     - at least 250

The eye and the model's agreement are lower than in the sign-off run of commit 6c88f17 (65.0,
53.0 and 63.8 mV, errors of 1.4, 8.6 and 1.3 %), while the model stayed within 2 mV. The worst
bits are isolated bits after runs, and the far end wanders by about 8 mV with the running
disparity while the pads wander by 1.5 mV. doc/failures.rst keeps this as an open item. Every
figure still meets its row.

The energy counts the lane's supply and the far-end termination supply, so it includes the part of
the slice current that arrives through the receiver's 50 ohm loads. The bench clock's own power is
not counted. Before the lane deck runs, the bench measures seed 1's blocks (about 3 CPU minutes),
calibrates on the model in Icarus and starts every node of the bias cell at the corner's operating
point. The bathtub below gives the far-end opening against the sampling phase from the model (lines)
beside the transistor lane (points), each centred on its own best phase.

.. image:: plots/bathtub.png

Half speed
----------

In half speed the rate mux hands the prescaler's 6.25 GHz to the final stage, and the lane sends
12.5 Gb/s. The blocks bench runs it once a corner on seed 1's devices with every trim code at 0,
which is the harder case for the offset: the clock path from the bench clock through the
prescaler, rate mux and first divider, the two 4:2 cells, the final stage, both pre-driver chains,
the 12 slices, the sense comparator as a load, the 150 fF pads and the channel into the 50 ohm
receiver, at ratio 2. The 4:2 inputs carry PRBS7 from bench sources through 200 ohm, placed midway
between the ck42 edges that sample them, from a short run of the same clock path.

.. list-table:: Half speed, blocks bench of the clean-clone CI run of commit d9475e2 (schematic)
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
     - 154.5, 0.933
     - 159.1, 0.928
     - 141.8, 0.930
     -
   * - Final-stage setup / hold margin (ps)
     - 140.7 / 18.9
     - 138.4 / 20.8
     - 142.3 / 17.2
     - at least 8

The half-speed run costs about 150 CPU seconds on a quiet machine and runs beside the seed loop.

Clock path
----------

The reset sweep (`make reset-sweep`, doc/results/divider_reset_sweep.txt) releases rst at eight
instants 10 ps apart over one ckf period at tt, ss and ff. In every position all dividers and wclk
start in step, no divided clock or wclk shows a pulse shorter than a quarter of its period, and the
latency moves by exactly one ckf period when the release falls inside the sampling window given
under Word interface.

The rate-change sweep (`make rate-sweep`, doc/results/rate_change_sweep.txt) switches from full to
half to full speed with both edges of half moved over one input period in 10 ps steps, at tt, ss
and ff. No position shows a ckf gap longer than 80.5 ps or a ckf pulse shorter than 39.3 ps, the
half-speed period is 160.0 ps, and every position counts 11 rising wclk edges, as position 0 does.
The select changes on a prescaler edge, so where the half edge falls picks one of two prescaler
periods for the switch. At 18 of the 24 positions the half-speed wclk comes 160 ps earlier than at
position 0, and at ss position 2 the full-speed wclk after the round trip comes 79.3 ps earlier,
each exactly one divider count (STEP in the file). The logic counts wclk edges and needs no fixed
latency, but two lanes sharing the clock tree could leave a rate change one count apart. A second
lane must therefore reset its dividers after a rate change, or take a half edge that is retimed on
the shared prescaler.

The final-stage clock now swings 298 mV a side in the lane at ss (249 mV in the run of commit
6c88f17), after the ckf buffer pair was doubled and the mux loads raised from 600 to 850 ohm. In a
bench driven like the lane it gives 264 mV at ss with resistors 15 % low, the crossing that set the
loads. The rate mux draws about 1.9 mA at tt with the wider pair.

Final-stage timing
------------------

The 4:2 data reach the final stage about 19 ps after the rising ckf edge that samples them,
because only the first divider and the 4:2 mux lie between that edge and the data. The lane bench
measures the setup and hold margins at the final stage's differential inputs against the rising
crossings of ckf, and the blocks bench does the same in half speed. The project holds both to at
least 8 ps. The timing bench (`make final-timing`, doc/results/final_stage_timing.txt) covers the
corners, the crossings and the doubled wire loads in both speeds, with nominal devices.

.. list-table:: Final-stage margins in the lane (schematic, seed 1, clean-clone CI run of commit d9475e2)
   :header-rows: 1

   * - Margin (ps)
     - tt
     - ss
     - ff
     - Row
   * - Setup, wire loads as estimated
     - 60.5
     - 57.9
     - 62.2
     - at least 8
   * - Hold, wire loads as estimated
     - 18.7
     - 20.8
     - 17.1
     - at least 8
   * - Setup, wire loads doubled
     - 59.8
     - 57.1
     - 61.7
     - at least 8
   * - Hold, wire loads doubled
     - 19.4
     - 21.6
     - 17.7
     - at least 8

Over the timing bench's 20 cases the worst setup margin is 56.8 ps (ss, doubled wire loads, full
speed) and the worst hold margin 16.3 ps (ss with resistors 15 % low, half speed). In half speed
the setup margin grows by the extra 80 ps of the bit and the hold margin stays where it is. The
timing bench ran on commit 33fadc5, before the bias cell's copy amplifier and the tap DAC were
resized in commit 17fb7f1. The lane's margins above, from the later run, moved by under 0.1 ps.

Offset DAC duty cycle
---------------------

At its end codes the offset DAC shifts the slice gates' switching point, which turns into
duty-cycle error at the pad. `make offset-duty` (doc/results/offset_dac_duty.txt) runs both
pre-driver chains, the 12 slices and both DACs with a 1010 pattern at 25 Gb/s at codes -31, 0 and
+31, ratios 1 and 2, tt, ss and ff, with the wire loads as estimated and doubled, on the working
tree of 20 December 2026 at 14:37 (the bias cell's later mends of that day are not in it). The error is half the
difference of the high and low times at the midpoint of the settled levels.

.. list-table:: Largest duty-cycle move against code 0 (schematic, no mismatch)
   :header-rows: 1

   * - Corner
     - Ratio 1 (ps)
     - Ratio 2 (ps)
     - Allowance (ps)
   * - tt
     - 0.60
     - 0.77
     - 4.0
   * - ss
     - 0.83
     - 1.09
     - 4.0
   * - ff
     - 0.43
     - 0.54
     - 4.0

Doubling the wire loads moves these by under 0.02 ps. The post chain's last pre-driver has 2.75
times the load resistance of the main chain's, so the DAC's equal currents shift the post gates
2.6 times as far as the main gates, and ratio 2 moves more than ratio 1. Trained offset codes sit
within -5 to +6, about a fifth of the end codes.

Crossed corners
---------------

`make crossed` (doc/results/crossed_corners.txt) runs every block bench in benches/blocks/ at the
three locked corners and at four crossings of the specification's ranges, each at the estimated
wire loads, and judges each figure against its block's own row.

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

All 49 runs pass in the run of commit b78ee0f. Five failures at the crossings were mended in their
blocks on the way, and every bench was run again on the mended cells:

- ff_hot_low: a slice half drew 4.3 % over its share of 8 mA, because the amplifier that holds the
  slice copy's drain ran out of output range. Its input pair and load are RVT, and the folding
  mirror carries 120 mV of degeneration. The slice half is 1.1 % over there, and 2.6 % over at FF,
  125 C and 0.735 V, which no crossing covers (3 % allowed).
- ss_low_passives: wclk showed a second pulse each word, because the ck168 low level rose to the
  trip point of cml2cmos's input inverters. Their trip point moved from 0.34 V to about 0.44 V.
- ss_low_passives: the final-stage clock swung 200 mV a side in the clock bench (219 mV with the
  lane's input clock), because the rate mux's own current falls with the resistors. The ckf buffer
  pair was doubled and the mux loads raised to 850 ohm, and the bench now gives 290 mV.
- ss_low_passives: the tap DAC reached 9.1 mV at the pad against the 10 mV planned, because its
  unit diode's gate voltage stood far above what the tails keep under the pads. With a wider diode
  and tails it reaches 12.3 mV there and 14.2 mV at ss, with a 0.48 mV step at ff.
- ff_high_passives: the driver bench found no operating point in its ratio 3 state at offset code
  -31 (node iref). The bench now starts every state from the bias cell's own solution.

The serialiser bench stays error-free at every crossing, the sense comparator resolves 0.5 mV, and
the clock path divides correctly with wclk at 48.4 to 50 % duty.

Doubled wire loads
------------------

Every local net of every block carries 0.15 fF times wirescale, and doubling it stands in for
this kit's layout step. The sign-off run makes every lane run at both loads, so the lane rows below
come from the clean-clone CI run of commit d9475e2, with their move against the estimated loads and
the margin left to the limit with the loads doubled. Every lane run stays error-free.

.. list-table:: Lane rows with the wire loads doubled (schematic, seed 1), move against the estimated loads and margin left
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - Far-end eye height (mV)
     - 58.9 (-0.3), 18.9 left
     - 50.7 (+0.3), 10.7 left
     - 58.7 (-0.9), 18.7 left
   * - Far-end eye width (UI)
     - 0.774 (-0.001), 0.324 left
     - 0.717 (+0.003), 0.267 left
     - 0.797 (-0.006), 0.347 left
   * - Energy (pJ/bit)
     - 0.889 (+0.000), 0.911 left
     -
     -
   * - Model eye error (%)
     - 10.7 (+0.4), 9.3 left
     - 17.9 (-1.2), 2.1 left
     - 8.9 (+1.5), 11.1 left
   * - Final-stage clock swing (mV a side)
     - 322.8 (-0.1), 72.8 left
     - 298.0 (-0.3), 48.0 left
     - 338.7 (-0.1), 88.7 left
   * - Prescaler clock swing (mV a side)
     - 300.9 (-0.2), 50.9 left
     - 274.2 (-0.5), 24.2 left
     - 322.5 (-0.2), 72.5 left
   * - Final-stage setup / hold (ps)
     - 59.8 / 19.4 (-0.7 / +0.7)
     - 57.1 / 21.6 (-0.9 / +0.8)
     - 61.7 / 17.7 (-0.5 / +0.5)

The stretch eye width of 0.5 UI holds at every corner with 0.22 UI to spare at ss. The lane's codes
move by one step at most between the two loads, so the eye moves with them as much as with the
wire loads. The d_port bench captures every word at both ends of its window with the loads doubled
(Word interface).

The blocks rows at doubled loads come from a design run of the blocks bench alone on commit d9475e2
(`signoff sim signoff/lane.toml blocks --corner tt,ss,ff --at wirescale=2`, and the same for the
calibration bench), against the
clean-clone CI run of the same commit at the estimated loads. Every blocks row holds, and none moves
much. The ratio error moves most, because its worst seed's codes move by a step.

.. list-table:: Blocks rows with the wire loads doubled (schematic, worst of seeds 1 to 20), move and margin left
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - Pad swing, ratio 1 (mVppd)
     - 378.7 (-0.0), 78.7 left
     - 387.4 (-0.1), 87.4 left
     - 346.0 (+0.0), 46.0 left
   * - Residual offset after trim (mV)
     - 1.00 (-0.26), 4.00 left
     - 1.03 (-0.09), 3.97 left
     - 0.98 (-0.14), 4.02 left
   * - Ratio error after trim (%)
     - 2.16 (+0.28), 2.84 left
     - 3.50 (+0.01), 1.50 left
     - 1.34 (-0.43), 3.66 left
   * - Half-speed bit errors / bits, setup / hold (ps)
     - 0 / 82, 140.0 / 19.6
     - 0 / 82, 137.5 / 21.7
     - 0 / 82, 141.8 / 17.8
   * - Calibration failures, first-word errors, retraining
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - Lane seed (calibration bench): calibration in FAIL, pad swing at ratio 1 (mVppd)
     - 0, 390.1 (-0.0), 90.1 left
     - 0, 402.6 (-0.1), 102.6 left
     - 0, 359.0 (-0.0), 59.0 left

Block figures at tt
-------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Supply current (mA)
     - Bench
   * - Output slices
     - 8.02
     - driver_tb
   * - Pre-drivers, four stages
     - 5.75
     - driver_tb
   * - Offset and tap DACs at code 0
     - 0.56
     - driver_tb
   * - Final stage
     - 3.70
     - serialiser_tb
   * - Tree 16:8, 8:4, 4:2
     - 8.10
     - serialiser_tb
   * - Clock input
     - 0.85
     - clock_tb
   * - Rate mux with the final-stage clock buffer
     - 1.87
     - clock_tb
   * - Prescaler and three dividers
     - 2.54
     - clock_tb
   * - cml2cmos
     - 0.04
     - clock_tb
   * - Bias, with the slice reference
     - 1.06
     - bias_tb

The driver and bias figures are from the block benches of the repaired slice reference and DACs,
the others from the first lane's block benches. The benches are in benches/blocks/ and run with
`make blocks CORNER=tt`.

The comparator decides correctly at 0.5 mV of input at tt, ss and ff, with 51 ps from strobe to
output at tt (sense_cmp_tb). The trim reaches of the table in Trims and calibration replace the
first lane's figures.

Open items
----------

signoff/pending is empty. The last two notes in doc/failures.rst marked open, the slow settling of
the bias reference after an enable change and the lower lane eye since the clock-path changes,
move no row past its limit.
