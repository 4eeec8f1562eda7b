Design review of the lane plan
==============================

The plan was reviewed before any design work against the specification alone, by working concrete
cases through it by arithmetic. A second review of the plan added two cases, and a third review of
the revised plan (logic, calibration, model and benches) added findings 8 and 9. We keep each failing
case here with its severity, the fix that went into the plan, and the test or run that covers it.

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
     - The blocks bench prints, per seed and corner, the raw offset, the comparator offset at
       the parked and each tap common mode, the subset mismatch and each trim's reach at the pad,
       and counts failed calibrations (row calibration_failures). The logic bench case
       comparator_offset_5mv_ratio_15 must reach RUN.
   * - 2
     - Ratio 3 trimmed against a single 4-slice subset leaves 4.7 % at the worst of 20 seeds,
       against 5 %.
     - Margin, can block ratio_error
     - The tap code is found for every disjoint k-slice subset of the main group and the mean is
       kept. calmask reaches all 12 main pairs.
     - The blocks bench prints each seed's ratio error (row ratio_error). The logic bench case
       tap_code_every_subset compares every subset with the first subset alone at a parameter
       set with a large subset mismatch.
   * - 3
     - Tailed stages biased from the fixed iref swing 26 % less at the fast corner, so the clock
       pairs of the tail-less latches are half on in both phases.
     - Blocks prbs_errors at the fast corner
     - Tailed CML stages take their tail bias from a constant-swing replica. Slices and DACs stay
       on iref.
     - The lane bench prints the single-ended swing of the final-stage clock (which also clocks
       the first divider) and of the prescaler clock, held by the rows clock_swing_final and
       clock_swing_prescaler at every corner, and clock_swing_final_wire2 with doubled wire loads.
       `make crossed` (doc/results/crossed_corners.txt) runs the clock and serialiser block
       benches at slow transistors with resistors 15 % low and the other crossings. It found
       the final-stage clock at 219 mV a side there in a bench driven like the lane, and the
       rate mux loads were raised to 850 ohm.
   * - 4
     - With the prescaler powered down in full speed, the retimed select of the rate mux waits
       for a low on a stopped input, and every clock stops, the logic's included.
     - Blocks first_word_rate and no_retraining
     - The prescaler runs in both speeds.
     - The prescaler has no enable in the lane netlist. `make rate-sweep`
       (doc/results/rate_change_sweep.txt) switches full to half to full with the half edge at
       eight positions over one input period at tt, ss and ff, and checks the ckf gaps and
       pulses, the wclk edge count and the latency. No ckf gap or runt and no lost wclk edge was
       found. The latency moves by one divider count where the half edge picks the other prescaler
       period, which a single lane does not see and a second lane sharing the clock tree must
       allow for. The idle-exit and rate-change cases of the blocks bench run each direction on
       the model (rows first_word_rate and no_retraining).
   * - 5
     - Reset and time-outs on the lane's own clock can stop that clock for good, and a missing
       iref leaves no clock to time out on.
     - Logic start-up and reset_unknowns
     - The divider reset comes from the host only. The register block, a word-clock watchdog and
       the time-outs run on the host-bus clock.
     - The lane takes rst from the host (the bench). The logic bench cases
       no_word_clock_at_bring_up and host_reset_held_1us, and the Icarus reset test with wclk
       stopped high and stopped low (row reset_unknowns).
   * - 6
     - At its end codes the offset DAC shifts the running driver's switching point by 5 to 15 mV,
       up to 0.8 ps of duty-cycle error, and through the main pre-driver alone its reach at
       ratio 3 fell to 11 mV.
     - Margin
     - The DAC steers into the loads of both last pre-driver stages. The shift is counted in the
       0.1 UI duty-cycle allowance.
     - The driver block bench measures the DAC's reach at the pad. `make offset-duty`
       (doc/results/offset_dac_duty.txt) runs the pre-drivers and slices with a 1010 pattern at
       codes -31, 0 and +31, ratios 1 and 2, tt, ss and ff, wire loads as estimated and doubled.
       The duty-cycle error moves by 1.09 ps at most (ss), inside the 4 ps allowance but over the
       0.8 ps first estimated, because the post chain's last pre-driver has 2.75 times the load
       resistance of the main chain's.
   * - 7
     - CI time was 29 to 35 minutes on 8 cores once the doubled-wire-load row ran the lane at
       every corner and the lane repeated the 20-seed loop.
     - Margin
     - The lane bench runs one seed and only the blocks bench loops over seeds. Faults aim at
       short benches.
     - tests/test_netlist.py checks that the lane bench has no seed loop. The run time of the
       whole sign-off run is read from its report. The CI run of commit d5e30d8 spent 34 minutes
       on the rows on 8 cores and about 25 more on the three faults, because the blocks bench
       takes 13 to 20 CPU minutes a corner and each circuit fault reruns it at every corner. The
       blocks bench now runs its seeds in four fixed groups in parallel, and both circuit faults
       aim at the calibration bench, which measures, calibrates and trims the lane's own seed in
       about a minute. The clean-clone CI run of commit d9475e2 took 34.1 minutes on 8 cores
       (1491 s for the rows, bound by the six lane runs, and 521 s for the faults, bound by the
       flow's fault run), still over the 30 minutes aimed at.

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
     - The blocks bench measures the residual at all four ratios with each ratio's own code
       (row offset_residual). The logic bench case ratio_change_in_run checks that a ratio change
       applies that ratio's offset code.
   * - B
     - Nothing fixed the timing between wclk and d. With the launch flip-flops read as bench
       stand-ins, routed logic that delivers d late makes the first latch capture a changing
       word while every row passes.
     - Lane bits in the assembled product
     - The 16 launch flip-flops sit inside tx_lane, clocked by wclk, so d has a whole word period
       from the logic's own clock edge. The d port window is given in the datasheet.
     - The flow constrains d against wclk at the logic's port (flow/constraint.sdc), and the flow
       bench reports the d paths' setup and hold slack at the slow and fast corners (rows
       setup_slack and hold_slack). The d_port bench changes every bit at both ends of the
       window at tt, ss and ff and must capture every word (rows d_port_errors and d_port_words).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - With the sequencer on wclk/2, a held rst or a missing bench clock left FAIL written into
       status with no clock to park the lane, and a host rst pulse in RUN froze the core with
       idle low and let it resume from a corrupt state.
     - Logic failures, the time-out requirement, lane bits after a clock loss
     - The sequencer, calibration, time-outs, FAIL and every static control run on hclk. The
       watchdog holds the core and word domains in reset while wclk is absent, and losing wclk
       outside a rate change ends in FAIL.
     - The logic bench cases no_word_clock_at_bring_up, word_clock_lost_in_offset and
       word_clock_lost_in_run, each ending in FAIL with the lane parked and then restarting
       cleanly.
   * - 9
     - The comparator trimmed with the pads parked was used in the tap steps, where the pads sit
       up to 71 mV higher. Its residual there, with the subset mismatch and the search noise,
       could put one swap state's flip out of the tap DAC's reach.
     - Calibration failures, blocks ratio_error
     - The comparator is trimmed again in swap 10 in each tap configuration before its searches,
       and the model takes the comparator's offset at each common mode.
     - The blocks bench measures the comparator at the parked and each tap common mode for every
       seed and prints them. The logic bench case comparator_common_mode_shift_ratio_15 must
       reach RUN.

Review of the first lane
------------------------

The first lane was read as netlists and waveforms, and five repairs came out of it. Each is
listed with the run that shows it mended.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Item
     - Seen
     - Repair and the run that shows it
   * - Slice current
     - 8.50 mA at tt, 8.93 mA at ff and 7.72 mA at ss against 8.0 mA.
     - A 40-fin tail and a slice-half copy in the bias cell, whose copy amplifier is RVT with
       degeneration in the folding mirror. The driver block bench holds the slices within 3 % of
       8.0 mA at tt, ss, ff and the crossings of `make crossed`. At FF, 125 C and 0.735 V with
       passives 15 % low, which no crossing covers, the slice half was 2.6 % high and is 3.2 %
       high with the junction areas (doc/failures.rst, open).
   * - Offset DAC reach
     - 10.3 mV at the pad at ss.
     - A unit that follows the slice gain. The blocks bench prints each seed's reach, at least
       17 mV at every corner.
   * - Final-stage hold margin
     - The 4:2 data were read about 4 ps after the sampling edge at tt.
     - Measured on the differential nets, the margin was 18.8 ps at tt and at least 14.5 ps in
       the timing bench. The lane bench prints final_setup_ps and final_hold_ps at every corner
       and both wire loads, and the blocks bench the same in half speed, each held to at least
       8 ps by the project's rows. `make final-timing` covers the crossings.
   * - Word clock in reset
     - A comment said wclk stays low in reset.
     - The comment and the datasheet say high, and the logic's reset test runs with wclk stopped
       high and low.
   * - Channel return loss
     - 13 dB at worst, from a short ladder.
     - Kept as a package-like mismatch. The datasheet and the channel plot give S11 (`make
       channel-plot`).

Review of the trained lane
--------------------------

The trained lane was read as netlists, RTL, model and waveforms, with small cases run on copies.
Each item is listed with the run or test that shows it mended.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Item
     - Seen
     - Repair and the run or test that shows it
   * - Junction capacitance
     - No FinFET of the IP carried junction areas, and the kit's model cards give none, so every
       drain and source had zero junction capacitance.
     - Every FinFET line in circuits/ carries asej, adej, psej and pdej from one per-fin geometry
       (datasheet, Junction capacitance). tests/test_netlist.py fails on any device line without
       them or with another fin count's worth. Every row was measured again in the CI run of
       commit 3128d6d, and the datasheet gives each row before and after.
   * - Bench clock level
     - The block benches drove the clock at 0.6 V open circuit a side and the lane at 0.4 V. With
       the lane's level the prescaler clock fell to 208 mV a side at ss with passives 0.85.
     - One bench clock, a 12.5 GHz sine at 0.4 V peak to peak open circuit a side behind 50 ohm,
       in every deck that drives clk_in (tests/test_benchclock.py). The clock input pair is now
       2.7 times its tail. clock_tb gives at least 272 mV a side at the prescaler and 284 mV at
       ckf over the corners and the four crossings (doc/results/crossed_corners_clock.txt), and
       the lane rows clock_swing_final and clock_swing_prescaler hold at every corner.
   * - Slice headroom at ss
     - The on pair of a slice was in triode at ss and its tail 67 mV above saturation, and the
       ratio error after trim was -3.5 % at ratio 3.
     - 128-fin LVT pairs over 48-fin tails, with the slice reference to match. The blocks bench
       gives 2.09 % at ss against the 2 % aimed at, with the three attempts and the cause of the
       rest in doc/attempts/slice_headroom_ss.rst. The row's limit stays 5 %.
   * - Model misses the driver's distortions
     - The model summed measured steps on one clock edge and assumed the driver's output
       resistance. Its error at ss was 19.1 %.
     - The model fits even and odd pad pulses and an edge term to a PRBS7 pattern through the
       running clock path, the final stage and the driver with the comparator on the pads, and
       takes the driver's admittance from an .ac at the pads. The lane bench prints
       pad_to_far_end_error_pct (the lane's own pads through the model's channel) and
       model_eye_error_pct, which the project row model_agreement_tight holds to 10 % at tt, ss
       and ff. tests/test_pattern_model.py covers the fit, the channel check on a recorded lane
       case and a 1 ps duty error.
   * - Words valid before the run configuration
     - STATUS showed words valid one hclk cycle before the tap configuration and the constant word
       were released. At ratio 2, 22 all-ones words followed the last read that showed not valid.
     - Words valid follows the core's own report of the pattern, PRBS enable and constant word
       behind the word it sends, synchronised to hclk, and needs half at its request. The logic
       case words_valid_in_run_configuration counts PRBS7 errors in the 48 words after the last
       read that showed not valid at ratios 1, 1.5, 2 and 3: none, against 172 to 178 on the
       earlier RTL.
   * - Rate change while idle
     - RUN, idle, half speed, then idle released: the lane woke at the old rate and showed RUN and
       valid for one read before RATE.
     - IDLE and WAKE go to RATE on a half request. The logic case rate_change_in_idle_and_wake sees
       RATE and no valid read at the old rate for a request in IDLE and one in WAKE, with no bit
       errors (one valid read at the old rate each on the earlier RTL).
   * - PRBS all-zero state and short clock stops
     - A word-clock stop shorter than the watchdog window went unnoticed, and nothing reloaded the
       generator from an all-zero history.
     - A history with no one among the selected pattern's newest bits is replaced by ones. The
       datasheet states rst of at least 24 hclk cycles. The logic case word_clock_stop_100ns stays
       in RUN and valid through two 100 ns stops with no errors across them, and the stream is
       PRBS7 again three words after a stop that cleared the history. The cases pattern_prbs7,
       pattern_prbs15 and pattern_prbs31 clear each pattern's history in RUN.
   * - Clock-loss case limits
     - The word-clock-loss cases accepted 1008 hclk cycles before FAIL, and a 500-cycle watchdog
       window passed them.
     - They hold the window plus its synchronisers, 24 cycles. FAIL comes after 20.5 and 19.5
       cycles, and a patched window of 500 cycles fails both cases.
   * - Layout fault
     - The fourth planted fault set d's maximum output delay to 560 ps, a slip that only tightens
       timing, and the report step read the flow's own SDC, so a loosened d window passed unseen.
     - The flow bench reads the SDC before the flow and stops unless every bit of d carries exactly
       the output delays of the d_port bench's window and its 20 ps of skew (tests/test_flowsdc.py,
       with -min 60 among its cases). The fourth fault stops the detailed router after its
       iteration 2. The flow runs to the end with 49 violations, which fails route_violations,
       where the clean flow on the same RTL ends with none. The d output delay fault was dropped
       to keep the CI time.
   * - PRBS7 hides the long channel tail
     - PRBS7 lines up only seven bits of history, while about 13 mV of residual ISI lies beyond
       7 UI.
     - The model's statistical eye of its far-end pulses gives random-data, PRBS7, PRBS15 and
       PRBS31 eyes at 1e-12 and 1e-15 for every ratio, as estimates (datasheet, Random-data
       margins; doc/results/random_data_eye.txt). The lane bench prints the random-data height at
       1e-12 at its own ratio, and `make lane-ratio RATIO=3` runs the transistor lane at ratio 3.
       tests/test_stateye.py checks a two-cursor pulse against the closed form.
   * - Stale datasheet figures
     - Trim reach, DAC reach, driver swing and current, block currents and the sweeps came from
       circuits that changed later, and several tables named no run.
     - Every table names its run and commit. The driver, bias, clock, serialiser and comparator
       benches ran again on commit f9bf798, and the reset, rate and duty sweeps and the wire-load
       run on the commits their files name. The sweeps also showed that their clock loads were
       stale, and then that ckf alternated at the prescaler rate through the rate mux's idle
       select device, which two select inverters mended (doc/failures.rst). The clock decks of
       `make crossed`, both sweeps, `make final-timing`, the wire-load run and the CI run were
       made again after that change.
   * - Lane simulation cost
     - The lane deck took 1.65 CPU s a simulated bit at tt, and the whole CI run was estimated at
       3.5 to 4 CPU hours.
     - The sine bench clock removes the breakpoints at the clock's corners, and the lane deck runs
       with looser current and voltage tolerances at the same 2 ps step. The lane bench prints
       cpu_seconds_per_bit, and .ci/run prints the CPU time of the whole run at its end
       (tests/test_ci_cpu_time.py).

Review of the pair plan
-----------------------

The plan for a second lane on the shared clock tree was reviewed by reading, against the
specification and the figures of the trained lane, before the pair was built. Four faults were
found and the plan was fixed. Each is listed with the run or case that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A pair deck costs about 1775 CPU s a corner (two lane halves, two seeds' block measurements
       and calibration), so CI at tt and ss would grow to 4.5 to 5 CPU hours, 135 to 150 minutes
       on 2 cores.
     - CI fails on a 2-core machine
     - Only tt runs in CI. The pair bench sends 20 words (270 bits compared a lane), measures each
       seed without the pattern deck and the statistical eye, and calibrates both lanes in one
       pair_ctrl run. The flow runs on 4 sleeping threads and the lane's statistical eye at its
       own ratio only, which pays for the pair's CPU. ss, ff, two crossings, doubled wire loads
       and the wake case go through `make pair`.
     - The CI run's printed CPU time (10480 CPU s in the clean-clone CI run of commit 93296cf, of which the pair bench took 843) and the pair bench's own cpu_seconds;
       doc/results/pair.txt.
   * - The shared ckf buffer drives the first divider, two spines (20 um of M2 is 925 ohm against
       its 298 ohm) and two local-buffer inputs, 21 to 33 fF against 13 fF, and the swing at ss
       with low resistors falls to 190 to 238 mV a side.
     - Bit errors on both lanes at ss and crossings, seen by no listed run
     - Each lane re-buffers ckf and ck42 in a local CML buffer whose first stage has 1.5 fF a side
       (ck42: 1.0 fF). The spines run on M6, 237 ohm and 3.5 fF a wire. The shared ckf buffer then
       carries 12.8 fF at tt against the single lane's 21.9 fF and keeps its size. div42 and
       div84, which feed both lanes' 8:4 and 16:8 stages, use div2_fanout with a stronger slave
       latch, because with doubled wire loads at ss ck42 and ck84 fell to 224 and 222 mV.
     - pair_clock at tt, ss and ff in CI (rows pair_*_swing and pair_final_*), and at the four
       crossings of `make crossed` and with doubled wire loads at tt, ss and ff
       (`make crossed` on commit 68a070b, doc/results/crossed_corners.txt, and design runs at doubled loads; datasheet, Pair of lanes). The shared ckf keeps at least 271.6 mV a side, each lane's final-stage clock 279.7 mV and 4:2 clock 290.0 mV, and the final-stage hold at least 20.3 ps. The fault local_buffer_narrow_output_pair fails
       pair_ckf_swing_lane0.
   * - tx_clock took vbcs from one lane's bias. That lane leaving idle charges 460 fins of
       pre-driver tail gates from the 400 fF compensation capacitor, vbcs dips about 27 mV and
       every clock-path tail loses about 20 % for 1 to 5 ns while the other lane sends.
     - Bit errors on the lane that is sending
     - The bias cell sits in tx_clock and feeds the clock path alone. Each tx_data has its own
       replica loop (bias_replica) on the shared vbref for its pre-drivers.
     - `make pair`, case ss_wake: lane 0 leaves idle while lane 1 sends (commit 68a070b, doc/results/pair.txt). Lane 1 has no errors in 270 bits through the wake, its lowest ckf is 280.9 mV a side, and the clock path's vbcs dips 0.10 mV against lane 0's own 15.2 mV.
   * - A rate change that idles and wakes both lanes takes a lane out of FAIL without a host
       command, wakes a lane the host holds in idle, and parks a lane in TAP so that its tap search
       decides on a parked driver.
     - Logic failure
     - The shared part only switches half. A request waits while either lane brings up or
       calibrates. Lanes in RUN, IDLE or WAKE are parked in RATE, half switches, and each lane
       leaves for WAKE, or for IDLE if the host holds it idle. Lanes in OFF or FAIL take no part.
     - Logic cases pair_rate_change_with_lane_in_fail, pair_rate_change_with_lane_held_idle and
       pair_rate_request_waits_for_calibration, beside pair_rate_change_both_lanes. All three fail
       on a copy whose rate change parks and wakes every lane.

The plan's claim that the pair's energy per lane is lower than the single lane's was not supported
by the block currents, and the plan was changed to say that it is measured. The pair bench
measures 0.867 pJ/bit a lane at tt against the single lane's 0.886 pJ/bit (clean-clone CI run of commit
93296cf, schematic).

Review of the pair of lanes
---------------------------

The pair was read as netlists, RTL, benches and model, and its far-end waveforms were sliced and
folded without the project's code. Each item is listed with the run or case that shows it mended.
The design runs named below are single-bench `signoff sim` runs at tt on the commit given.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Item
     - Seen
     - Repair and the run or case that shows it
   * - Shared slice reference
     - Both lanes' slice tails hung on one vbref behind 200 fF. A check deck at tt showed lane 0
       re-enabling six tails dip vbref by 22.5 mV and lane 1's slice current by 14.4 % for about
       45 bits.
     - Each tx_data copies its own slice reference from iref (slice_reference, a copy of the bias
       cell's upper half, about 0.9 mA a lane). The block, pattern, half-speed and duty decks bias
       the driver from the same cell. In the pair bench lane 0 steps calmask and post as its tap
       search does after its compared window, while lane 1 goes on sending (rows
       pair_calibration_*). On the shared reference lane 1 fell from 7.78 to 6.64 mA (14.7 %); on
       its own reference the lowest one-word mean is 7.90 mA against 7.94 (0.51 %), with 0 errors
       in 77 bits (design run on commit 74afb62, and the clean-clone CI run of commit c9ee362).
   * - Crossed lanes pass
     - Lane 1 sent lane 0's PRBS7 64 bits later, and a bit check that takes the best latency
       matched either far end to either lane.
     - The pair bench sends lane 1 the complement of its PRBS7 four words behind lane 0, which is
       no shift of PRBS7, so crossed far ends read inverted and fail. tests/test_pair_crossed.py
       fails the crossed far ends of a recorded pair run (tests/cases/pair_far_ends_tt.txt) and
       shows that plain PRBS7 on lane 1 would have passed. pair_ctrl's own lane 1 generator still
       sends lane 0's sequence 64 bits later (Open items in the datasheet).
   * - Model judged on its own fit
     - The pattern deck fitted the model's pulses on PRBS7 from state 0x7F, the sequence it was
       then scored on. At ratio 3 the random-data estimate used the one-edge steps.
     - The pulses are fitted on 160 seeded random bits (seed 25), which no shift of the lane's
       PRBS7 matches, and a fit record equal to the lane's sequence is refused
       (tests/test_patterndeck.py). The model is judged on the lane's PRBS7 as before. `make
       random-eye` fits the pattern at every ratio it quotes. The one-edge steps read 4.4 mV (8 %)
       high at ratio 3 at tt against the ratio's own fit (design run on commit 8f81708).
   * - Clock swings over the whole record
     - The clock-swing rows took the maximum less the minimum after 2.9 ns, so a drooping clock
       read its best swing.
     - Every clock-swing figure of the lane, pair and pair clock-tree benches is the lowest
       peak-to-peak of one whole period (lanedriver/link.py swing, tests/test_link.py with a clock
       that droops for three cycles and one whose low level sags). The new measure showed the
       prescaler clock at ss rising from 244 mV a side after the first word, a start-up of the bench
       clock's coupling capacitors from 0 V. The lane, pair, pattern and half-speed decks now start
       them at their running levels, and the CI run of commit c9ee362 gives 287 mV there
       (doc/failures.rst, Prescaler clock read over its start-up).
   * - A start during a rate change
     - In pair_ctrl a start written in the cycle after a rate request held the other lane in RATE
       for about 100 us.
     - lanes_parked waits only for lanes in CMP_TRIM, OFFSET or TAP, and BIAS_WAIT holds while
       the lanes are parked. Logic case pair_start_in_rate_park: lane 0 valid 4.05 us after the
       writes, against 102.02 us on the RTL of commit 3fb5243.
   * - Rate settling never tested
     - WAKE outlasted every settle in the bench's model, so a SETTLE of zero passed every case, and
       no case reached the step time-out. "start clears itself" and the clock-period check could
       not fail.
     - rate_settle_longer_than_wake (a model whose clock settles in 3.5 us) and step_time_out
       (FAIL code 5 after exactly STEP cycles in TAP). Each passes the RTL and fails a copy with
       the settle count or the time-out removed. bring_up_to_run checks that a CTRL write without
       start leaves CALCOUNT alone, and every period check counts 16 edges of the controller's own
       wclk port.
   * - Word port's loose edges
     - The d-port bench accepted a 2 ps miss of either sign and printed the planned word count.
     - d changes 1 ps inside each window end, a change outside the window fails, and d_port_words
       counts the words whose 16 bits changed within 2 ps inside both ends. Under that count the
       old stimulus covered 9 of 16 words, so every bit now changes at both ends of every word
       (tests/test_dport.py).
   * - Leaving RATE twice
     - A second rate write during SETTLE unparked the lane for one host cycle, and the watchdog
       counted a free round trip after reset.
     - IDLE goes to WAKE only with the rate steady (case second_rate_write_in_settle: idle fell
       twice on the RTL of commit 3fb5243, once now). The watchdog's request leaves reset high,
       so clock present takes four real trips (case word_clock_present_after_four_trips: three
       before).
   * - CI cost
     - A loaded clean-clone run took 18109 CPU s and 61 minutes, and only three benches printed
       their CPU.
     - Every bench prints cpu_seconds_bench, the tests print theirs, and CI prints a table of
       every run and fault rerun (lanedriver/cputable.py). The cuts and the run pinned to two
       cores are in the next section.
   * - Energy in the slow stages; clock swing against the latch's need
     - The 16:8 stage draws more than the final stage, and no bench finds the ckf swing at which
       the final stage fails.
     - Not mended here. Both belong to the rescaling of currents by rate, which comes next.

Review of the plan for energy, swing settings and the sign-off's cost
---------------------------------------------------------------------

The plan's section on energy, swing settings and the sign-off's cost was reviewed by reading.
The sign-off's cost, the doubled-load rows and the slice reference for each lane were covered
first, then the current table with the currents by rate. The DAC references at each swing setting
stay with the swing work.

.. list-table::
   :header-rows: 1
   :widths: 30 15 30 25

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Doubled loads at ss alone and long benches first would save only about 2000 of 18109 CPU s
     - CI cannot land from 2 cores
     - Every bench, fault rerun and the tests print their CPU. The lane deck is 20 words (392.7
       bit periods, 270 bits compared), the flow's global router leaves M2 and M3 more room (696
       violations after the router's first pass against 867), the route fault stops after the
       first pass, the pattern fit is 160 bits, the logic bench's mode cases share one bring-up,
       and the pair's rows come first among the project's
     - The clean-clone CI run of commit c9ee362 pinned to two cores: 5249 CPU s and 45.1 minutes (datasheet, Sign-off CPU)
   * - energy_wire2 and the gating doubled-load final-stage rows had no run once the lane ran at
       doubled loads at ss alone
     - A row that cannot run fails
     - final_setup_wire2 and final_hold_wire2 come from the final_timing bench (clock path, 4:2
       stage and final stage into its pre-drivers with the lane's clock loads) at every corner;
       the doubled-load stretch rows of the lane hold at ss; the doubled-load energy at tt goes to
       `make wire-loads`
     - The clean-clone CI run of commit c9ee362 runs every row; final_timing at tt with wire loads
       x1 gives 53.2 / 26.0 ps against the lane's 52.6 / 25.2 ps (design runs on commit 3fb5243)
   * - With one vbref per pair, a write to one lane's swing would move the other's tails
     - Wrong swing and trims on the lane that sends
     - Each lane's own slice reference from iref in tx_data
     - Pair case of lane 0's enable steps (rows pair_calibration_*)
   * - The plan's current table summed 32.6 mA now against 31.6 in its total, and the post
       pre-driver's halving saves 0.48 mA, not 1
     - The plan overstated the saving
     - Both columns on the block benches' basis. The post chain's first pre-driver at half
       current saves 0.51 mA (5.78 to 5.27 mA), and the tree, dividers and slice reference make
       up the rest
     - The datasheet's block-current table (Block figures at tt): 33.76 mA before on commit 035bbc3
       and 26.75 mA after on commit 7222440, block benches at tt; the lane run's energy at tt
       falls from 0.922 to 0.743 pJ/bit (clean-clone CI runs of commits c9ee362 and 7222440, row
       energy_by_rate)
