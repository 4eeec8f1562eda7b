Design review of the lane plan
==============================

The plan was reviewed before any design work against the specification alone, by working concrete
cases through it by arithmetic. A second review of the plan added two cases. We keep each failing
case here with its severity, the fix that went into the plan, and the test or run that covers it.
Where that test belongs to a part that is not built yet, the table says so and signoff/pending
carries the part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ratio 1.5 and the fast corner a tap DAC of 10 % of the post group reached only 3.1 mV
       at the pad. A comparator offset of 4 mV put one polarity's flip out of reach, so most of
       20 seeds ended calibration in its fail state.
     - Blocks ratio_error and offset_residual, and every lane row at a failing seed
     - The comparator has its own 6-bit offset trim of about 24 mV at its input, found first with
       both inputs on txp. The tap DAC spans 20 % of the post group.
     - The sense comparator block bench measures the trim reach. The per-seed table of the
       blocks bench and the logic case with a 5 mV comparator offset at ratio 1.5 are not built
       yet.
   * - 2
     - Ratio 3 trimmed against a single 4-slice subset leaves 4.7 % at the worst of 20 seeds,
       against 5 %.
     - Margin, can block ratio_error
     - The tap code is found for every disjoint k-slice subset of the main group and the mean is
       kept. calmask reaches all 12 main pairs.
     - calmask is wired to every main pair in the driver. The subset loop lives in the calibration
       logic and the model, which are not built yet.
   * - 3
     - Tailed stages biased from the fixed iref swing 26 % less at the fast corner, so the clock
       pairs of the tail-less latches are half on in both phases.
     - Blocks prbs_errors at the fast corner
     - Tailed CML stages take their tail bias from a constant-swing replica. Slices and DACs stay
       on iref.
     - The lane bench prints the single-ended swing of the final-stage clock (which also clocks
       the first divider) and of the prescaler clock, held by the rows clock_swing_final and
       clock_swing_prescaler at every corner.
   * - 4
     - With the prescaler powered down in full speed, the retimed select of the rate mux waits
       for a low on a stopped input, and every clock stops, the logic's included.
     - Blocks first_word_rate and no_retraining
     - The prescaler runs in both speeds.
     - The prescaler has no enable in the lane netlist. The clock-path bench that sweeps the
       half edge over one input period is not built yet.
   * - 5
     - Reset and time-outs on the lane's own clock can stop that clock for good, and a missing
       iref leaves no clock to time out on.
     - Logic start-up and reset_unknowns
     - The divider reset comes from the host only. The register block, a word-clock watchdog and
       the time-outs run on the host-bus clock.
     - The lane takes rst from the host (the bench). The logic and its cases are not built yet.
   * - 6
     - At its end codes the offset DAC shifts the running driver's switching point by 5 to 15 mV,
       up to 0.8 ps of duty-cycle error, and through the main pre-driver alone its reach at
       ratio 3 fell to 11 mV.
     - Margin
     - The DAC steers into the loads of both last pre-driver stages. The shift is counted in the
       0.1 UI duty-cycle allowance.
     - The driver block bench measures the DAC's reach at the pad. The duty-cycle bench at the
       end codes is not built yet.
   * - 7
     - CI time was 29 to 35 minutes on 8 cores once the doubled-wire-load row ran the lane at
       every corner and the lane repeated the 20-seed loop.
     - Margin
     - The lane bench runs one seed and only the blocks bench loops over seeds. Faults aim at
       short benches.
     - tests/test_netlist.py checks that the lane bench has no seed loop. The run time of the
       whole sign-off run is read from its report.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - Slices 9 to 12 have separate main and post pairs, so each ratio parks a different set of
       devices. One offset code found at ratio 1 leaves 3.5 to 7 mV at ratio 3 at the worst of
       20 seeds, against 5 mV.
     - Blocks offset_residual
     - One offset code is found and stored per ratio, with that ratio's pairs enabled, and
       offset_residual is the worst over all four ratios.
     - Not built yet. The rule stands in the calibration plan and signoff/pending lists it.
   * - B
     - Nothing fixed the timing between wclk and d. With the launch flip-flops read as bench
       stand-ins, routed logic that delivers d late makes the first latch capture a changing
       word while every row passes.
     - Lane bits in the assembled product
     - The 16 launch flip-flops sit inside tx_lane, clocked by wclk, so d has a whole word period
       from the logic's own clock edge. The d port window is given in the datasheet.
     - The lane bench drives d half a word after the wclk edge. The flow constraint and the bench
       at both ends of the window are not built yet, and signoff/pending lists them.
