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

All figures are from the schematic (transistors with estimated wire loads of 0.15 fF a net). Each
figure names the run that made it.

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

The logic launches d on the rising edge of wclk and the lane captures it on the next rising edge,
so d has one word period (640 ps at full speed) less the flip-flops' setup time. The lane bench
changes d 320 ps after each rising edge of wclk. The limits of the window have not been swept,
and the flow's output constraint for d is not written yet.

After the host releases rst between two clock edges, every divider starts on the next rising edge
of the final-stage clock, so the word-clock phase is known. In the typical lane run the first
rising edge of wclk comes 457 ps after the release.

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

The currents and swings are the design values. The driver block bench at tt gives 425 mVppd at
ratio 1 and a ratio of 1.993 from DC levels at ratio 2, untrimmed.

Lane figures
------------

The lane bench runs the whole transistor lane at ratio 2 with PRBS7 words, through the channel
into the 50 ohm bench receiver. The trim DACs are at their zero codes and no device carries
mismatch, because calibration is not built yet. The figures below are from the whole sign-off run
of commit c03c9b9 (`signoff run signoff/lane.toml`, called by .ci/run on a clean clone), which runs
the lane at each corner with the wire loads as estimated and doubled.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Bit errors / bits compared
     - 0 / 302
     - 0 / 302
     - 0 / 302
     - 0 / at least 254
   * - Far-end eye height (mV)
     - 69.1
     - 51.1
     - 70.2
     - at least 40
   * - Far-end eye width (UI)
     - 0.797
     - 0.694
     - 0.810
     - at least 0.45
   * - Energy (pJ/bit)
     - 0.852
     - 0.656
     - 1.104
     - at most 1.8 at tt (1.2 stretch)
   * - Clock swing at the final stage and first divider (mV a side)
     - 300.9
     - 248.1
     - 319.8
     - at least 250
   * - Clock swing at the prescaler (mV a side)
     - 289.9
     - 271.7
     - 306.1
     - at least 250

With the wire loads doubled every run is still error-free, and the figures move as follows.

.. list-table::
   :header-rows: 1

   * - Figure, wire loads doubled
     - tt
     - ss
     - ff
   * - Far-end eye height (mV)
     - 68.4 (-0.8)
     - 54.0 (+2.9)
     - 70.1 (-0.2)
   * - Far-end eye width (UI)
     - 0.792 (-0.005)
     - 0.708 (+0.014)
     - 0.809 (-0.001)
   * - Clock swing at the final stage (mV a side)
     - 300.6 (-0.3)
     - 247.9 (-0.2)
     - 319.8 (0.0)
   * - Energy (pJ/bit)
     - 0.852
     - 0.656
     - 1.104

At ss the eye opens slightly with the heavier wires. The cause has not been traced yet, and the
timing of the final stage against its clock is the first place to look.
The final-stage clock swings 248 mV a side at ss, short of the 250 mV that the project holds the
tail-less clock pairs to, and signoff/pending lists it. The energy counts the lane's supply and the
far-end termination supply, so it includes the part of the slice current that arrives through the
receiver's 50 ohm loads. The bench clock's own power is not counted.

A lane run costs about 44 CPU seconds a simulated nanosecond with KLU and a 2 ps largest step,
or about 2 CPU seconds a simulated bit (13.7 minutes for 16.4 ns at tt in
`signoff sim signoff/lane.toml lane --corner tt`). The whole sign-off run took 14.4 minutes on
8 cores.

Block figures at tt
-------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Supply current (mA)
     - Bench
   * - Output slices
     - 8.50
     - driver_tb
   * - Pre-drivers, four stages
     - 5.77
     - driver_tb
   * - Offset and tap DACs at code 0
     - 0.16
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
   * - Bias
     - 0.17
     - clock_tb

The benches are in benches/blocks/ and run with `make blocks CORNER=tt`.

.. list-table::
   :header-rows: 1

   * - Trim
     - Reach
     - Step
     - Bench
   * - Offset DAC at the pad
     - 16.0 mV
     - 0.52 mV
     - driver_tb
   * - Tap DAC at the pad, ratio 2
     - 14.0 mV
     - 0.45 mV
     - driver_tb
   * - Comparator trim at its input
     - 39 mV
     - 1.26 mV
     - sense_cmp_tb

The comparator trim reaches further than the 24 mV planned, with a coarser step. The comparator
decides correctly at 0.5 mV of input at tt, ss and ff, with 51 ps from strobe to output at tt.

Not built yet
-------------

Half speed and idle run in the blocks (the rate mux block bench switches full to half to full
speed cleanly at ss and ff), but no sign-off bench covers them yet. Calibration, mismatch seeds,
the logic, the model and the flow are not built. signoff/pending lists each of them.
