# lanedriverslice

lanedriverslice is the transmit lane of a 25 Gb/s NRZ host link for an accelerator die, with a
12.5 Gb/s half-speed mode and an idle state that keeps its trained codes. It is a current-mode
(CML) design with one-tap pre-emphasis on ASAP7 predictive FinFET models at 0.7 V, written as
hand-written SPICE for ngspice. The output stage steers 8 mA between two 50 ohm loads, and its main
and post-tap currents a and b set the emphasis ratio (a+b)/(a-b) to 1, 1.5, 2 or 3. A SystemVerilog
controller trims the output offset and the tap current through one sense comparator at the pads,
and a Python model carries the channel, the eye, the link budget and the lane as the controller
sees it. tx_pair puts two lanes on one clock path, with a 20 um spine and local clock buffers to
each lane, and pair_ctrl calibrates both lanes at once and changes their rate together.

```
tx_lane = tx_clock + tx_data
tx_clock: ck 12.5 GHz -> clk_in -+-> div2 (prescaler) --+
                                 +--------------------> rate_mux -> ckf -> div2_fanout -> div2_fanout -> div2 -> cml2cmos -> wclk
          bias (iref reference, clock-path vbcs, slice reference vbref)
tx_data:  d[15:0] -> 16 kit flip-flops on wclk -> ser 16:8 -> ser 8:4 -> ser 4:2 -> final stage (main, post)
          -> pre-drivers (main, post) -> 12 slices -> txp/txn -> channel -> 50 ohm receiver
          offset DAC, tap DAC, bias_replica (the pre-drivers' own vbcs), sense_cmp at the pads
lane_ctrl (hclk 100 MHz): shared part (watchdog, rate, counts, resets) + one lane part (registers,
          sequencer, calibration -> codes, enables, strobe; PRBS7, 15 or 31 and the 32:16 stage on wclk)

tx_pair = tx_clock + 2 x (spine on M6 -> local ckf and ck42 buffers -> tx_data), pads coupled by 5 fF
pair_ctrl: one shared part + two lane parts, bus_addr[5] selects lane 1's registers
```

## Results

Every figure below comes from the clean-clone `.ci/run` of commit 7222440 (`signoff run
signoff/lane.toml` whole, with an empty HOME, pinned to two cores), which ended SIGNOFF PASS with 68
of 68 rows, 5 of 5 faults and 979 tests. Every FinFET of the IP carries junction areas. The lane runs
at ratio 2 with mismatch seed 1 and the codes that lane_ctrl found on the model of that seed. The pair
runs lane 0 on seed 1 and lane 1 on seed 2 with the codes that pair_ctrl found on both models at once.
The blocks rows are the worst of mismatch seeds 1 to 20, each calibrated by lane_ctrl on its own model
and its codes applied to the transistors. Source says where a figure comes from: the schematic
(transistors with estimated wire loads), the model, the RTL, or the routed layout of the controller
with its extracted parasitics. Rows marked "project" are the project's own, beside the
specification's. Every clock swing is the lowest peak-to-peak of one whole period.

| Row | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors / bits compared, 25 Gb/s | 0 / at least 254 | schematic | 0 / 270 | 0 / 270 | 0 / 270 |
| Far-end eye height, ratio 2 | at least 40 mV | schematic | 62.8 mV | 53.7 mV | 64.5 mV |
| Far-end eye width, ratio 2 | at least 0.45 UI | schematic | 0.802 UI | 0.747 UI | 0.831 UI |
| Eye width, wire loads doubled (stretch) | at least 0.5 UI | schematic |  | 0.747 UI |  |
| Energy per bit | at most 1.8 pJ/bit (1.2 stretch) | schematic | 0.743 pJ/bit |  |  |
| Energy per bit with every stage at its rate's current (project) | at most 0.75 pJ/bit | schematic | 0.743 pJ/bit |  |  |
| Model eye against the transistors' | at most 20 % (10 % project) | model and schematic | 0.6 % | 0.3 % | 0.1 % |
| Final-stage clock swing, a side, lowest period (project) | at least 250 mV | schematic | 311.2 mV | 278.9 mV | 330.0 mV |
| Prescaler clock swing, a side, lowest period (project) | at least 250 mV | schematic | 321.2 mV | 286.9 mV | 346.9 mV |
| Final-stage setup / hold margin (project) | at least 8 ps | schematic | 50.5 / 28.4 ps | 45.1 / 33.3 ps | 54.7 / 24.6 ps |
| Final-stage setup / hold, wire loads doubled, timing bench (project) | at least 8 ps | schematic | 49.1 / 30.0 ps | 42.7 / 35.7 ps | 53.6 / 25.5 ps |
| 16:8 to 8:4 hand-off setup / hold (project) | at least 8 ps | schematic | 100.4 / 207.8 ps | 90.5 / 209.7 ps | 108.9 / 202.0 ps |
| 8:4 to 4:2 hand-off setup / hold (project) | at least 8 ps | schematic | 25.8 / 125.3 ps | 17.2 / 129.8 ps | 32.2 / 119.5 ps |
| Pad swing, ratio 1, worst seed | at least 300 mVppd | schematic | 378.2 mVppd | 395.3 mVppd | 344.5 mVppd |
| Residual offset after trim, worst seed and ratio | at most 5 mV | schematic, codes from model and RTL | 1.18 mV | 1.39 mV | 1.37 mV |
| Raw offset, worst seed and ratio | reported | schematic | 2.81 mV | 2.12 mV | 3.28 mV |
| Ratio error after trim, worst seed and ratio | at most 5 % | schematic, codes from model and RTL | 1.25 % | 2.69 % | 1.41 % |
| Calibrations ending in FAIL, of 20 seeds | 0 | model and RTL, schematic parameters | 0 | 0 | 0 |
| Half speed, 12.5 Gb/s: bit errors / bits compared | 0 / at least 64 | schematic | 0 / 82 | 0 / 82 | 0 / 82 |
| Half-speed final-stage setup / hold margin (project) | at least 8 ps | schematic | 129.2 / 30.2 ps | 123.4 / 35.2 ps | 133.2 / 26.1 ps |
| Bit errors in the first word after idle exit | 0 | model and RTL | 0 | 0 | 0 |
| Bit errors in the first word after a rate change | 0 | model and RTL | 0 | 0 | 0 |
| Calibrations started by idle exit or a rate change | 0 | model and RTL | 0 | 0 | 0 |
| Lane seed: calibration in FAIL, pad swing at ratio 1 (project) | 0, at least 300 mVppd | model and RTL, schematic | 0, 400.9 mVppd | 0, 422.4 mVppd | 0, 369.7 mVppd |
| Word port: bits wrong / words sampled at both window ends (project) | 0 / at least 16 | schematic | 0 / 16 | 0 / 16 | 0 / 16 |
| Logic bench failures / cases / failed calibrations reported | 0 / at least 8 / at least 1 | RTL | 0 / 40 / 5 |  |  |
| Controller outputs unknown after reset | 0 | RTL | 0 |  |  |
| Controller setup / hold slack, worst of slow and fast, 5 % derate | at least 0 ns | routed layout | 0.072 / 0.023 ns |  |  |
| Controller detailed-route violations | 0 | routed layout | 0 |  |  |
| Pair clock tree: ckf at each lane's final stage, worst lane (project) | at least 250 mV | schematic | 311.1 mV | 274.6 mV | 329.3 mV |
| Pair clock tree: ck42 at each lane's 4:2 stage, worst lane (project) | at least 250 mV | schematic | 332.8 mV | 306.0 mV | 351.6 mV |
| Pair clock tree: shared ckf / ck42, ck84 (project) | at least 250 mV | schematic | 322.3 / 436.9 / 499.8 mV | 275.2 / 351.8 / 392.8 mV | 346.4 / 506.0 / 573.4 mV |
| Pair clock tree: final-stage setup / hold, worst lane (project) | at least 8 ps | schematic | 51.6 / 25.4 ps | 44.8 / 29.8 ps | 57.2 / 20.8 ps |
| Pair: bit errors / bits compared, lane 0 and lane 1 (project) | 0 / at least 254 | schematic | 0 / 270, 0 / 349 |  |  |
| Pair: far-end eye, lane 0 and lane 1 (project) | at least 40 mV and 0.45 UI | schematic | 63.7 mV 0.808 UI, 61.4 mV 0.797 UI |  |  |
| Pair: ckf at each lane's final stage, running, lowest period (project) | at least 250 mV | schematic | 310.1 / 312.0 mV |  |  |
| Pair: lane 1 while lane 0 steps its enables, bit errors / bits, slice current dip (project) | 0 / at least 64, at most 1 % | schematic | 0 / 77, 0.47 % (7.93 to 7.90 mA) |  |  |
| Pair: energy per bit per lane (project) | at most 1.8 pJ/bit | schematic | 0.752 pJ/bit |  |  |

Each CML stage's current is now set by its rate and load: the 16:8, 8:4 and 4:2 stages draw 0.89,
0.90 and 1.51 mA where they drew 4.04, 2.02 and 2.02, the lane's dividers 1.18 mA where they drew
2.48, the post chain's first pre-driver half its former 0.96 mA, and each lane's slice reference
0.46 mA where it drew 0.89 (block benches at tt, doc/datasheet.rst, Block figures at tt). The energy
at tt fell from 0.922 to 0.743 pJ/bit. The lane bench also holds the tree's two inner hand-offs, and
the 8:4 to 4:2 setup is its tightest margin (12.1 ps at ss with doubled wire loads in `make
wire-loads`, which no row holds). A sweep of the final stage's clock swing at ss (`make ckf-swing`,
doc/results/ckf_swing_sweep.txt) finds no lost bit down to 160 mV a side, and down to 200 mV with passives 15 % low, 119 and 67 mV
under the lane's ckf there.

The controller and pair rows have one column because the flow times its own slow and fast Liberty
corners and the pair deck runs at tt in CI. `make pair` (doc/results/pair.txt, commit 7222440)
gives both lanes no errors at ss, ff, ss with passives 15 % low, ff at 125 C and 0.665 V, ss with
doubled wire loads, and lane 1 none while lane 0 wakes at ss. The pair bench sends lane 1 the
complement of lane 0's PRBS7, so crossed lanes fail their bit checks. The controller rows are
lane_ctrl's; pair_ctrl goes through the same flow with `make pair-flow`
(doc/results/pair_ctrl_flow.txt, commit 5c86d3f: 7359 cells, 0.085 ns setup and 0.022 ns hold
slack, no violations). Bits are compared from word 4 after the first word-clock edge and the eye is
taken from word 6, after the channel has settled from the level held before the first word.

The model's pad pulses are fitted on 160 seeded random bits, which the lane never sends, and the
model is judged on the lane's PRBS7: its eye is within 0.59, 0.28 and 0.12 % of the transistors' at
tt, ss and ff. The model's statistical eye for random data at 1e-12 (an estimate, with 1 mV rms
noise and the stated jitter) leaves 32.2, 22.0 and 35.7 mV at ratio 2 in this run's lanes.
doc/results/random_data_eye.txt (every ratio, lane runs of commit c9ee362) finds ratio 3 widest at
every corner, and the transistor lane at ratio 3 is error-free with far-end eyes of 74.9, 69.9 and
73.4 mV (`make lane-ratio RATIO=3` on commit f06dcae, doc/results/lane_ratio_3.txt), so ratio 3 is
the setting for this channel. The rows of the specification stay at ratio 2.

The CI run pinned to two cores ended with "CI CPU time: 6147 s (user 6041 s, system 106 s), wall
3137 s", 1.71 CPU hours and 52.3 minutes, against the 2.5 hours and 100 minutes it must stay under,
with the records of `make wire-loads`, `make pair`, `make crossed` and the sweeps running on the
machine's other six cores. A second pinned clean-clone run, of commit 192c28e (the docs and records after 7222440 and driver_tb's gmin stepping, which CI does not run), on an otherwise idle machine, ended SIGNOFF PASS with 68 of 68 rows, 5 of 5 faults and 979 tests, and with "CI CPU time: 5792 s (user 5696 s, system 96 s), wall 3001 s", 1.61 CPU hours and 50.0 minutes. CI prints the CPU of every bench run, fault rerun and the tests, and
doc/datasheet.rst (Sign-off CPU) tabulates them. signoff/pending holds two items: the slice current
at FF, 125 C and 0.735 V with passives 15 % low (3.2 % over its share of 8 mA against the
crossed-corner judge's 3 %), and the serialiser tree with mismatch at ss with passives 15 % low,
where 7 of 10 seeds lose a few bits in the block bench (design runs; the lane's and pair's seeds
pass there). doc/datasheet.rst has the ports, the clock input, registers, modes, trims, the
calibration summary per corner, the link budget, junction capacitance, the clock path, half speed,
timing, duty cycle, random-data margins, crossed-corner and wire-load results, the block currents,
the controller's layout, the pair of lanes and the sign-off's CPU, doc/design_review.rst the reviews
of the plan and of the built lane and pair, and doc/failures.rst the design failures.

![Far-end eye at tt](doc/plots/eye_tt.png)

![Model eye beside the transistor eye at tt](doc/plots/eye_model_tt.png)

![Pair at tt, lane 1's far-end eye with lane 0 as its aggressor (the pair bench of the CI run of commit 7222440)](doc/plots/eye_pair_lane1_tt.png)

![Model error rate against sampling phase at ss, random data and PRBS7 (estimate), beside the transistor eye width](doc/plots/bathtub.png)

![Calibration trace at tt](doc/plots/training_tt.png)

![Routed controller](doc/plots/layout.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45, Icarus
Verilog, Yosys, OpenROAD with the stock flow under `FLOW_HOME`, and the ASAP7 kit under `PDK_ROOT`.
Only a last line of SIGNOFF PASS from `signoff run signoff/lane.toml` is signed off. SIGNOFF OPEN
means that everything that failed is on the list in signoff/pending, which CI prints on every run.

Two commands set up the Python environment and run the main job, and run the tests:

```
make signoff    # sets up build/venv, then signoff run signoff/lane.toml, whole
make test       # sets up build/venv, then the project tests
```

| Command | What it does |
|---|---|
| `make lane` | Sets up the Python environment, runs the typical-corner lane through `signoff sim` (`signoff sim` runs the estimated and the doubled wire loads side by side, about 15 minutes for both on a machine shared with other runs), prints its figures and writes the eye, model eye and training plots to doc/plots |
| `make test` | Sets up the Python environment (cocotb from the package registry) and runs the project tests |
| `make logic` | Runs the controller's cocotb cases and reset test in Icarus |
| `make rtl-check` | Synthesises the controller with Yosys and fails on any latch |
| `make wire-loads JOBS=6` | Runs the lane, blocks, calibration, word-port and pair clock-tree benches at tt, ss and ff with the wire loads as estimated and doubled (about an hour on six shared cores) and writes doc/results/wire_loads.txt |
| `make crossed` | Runs every block bench in benches/blocks/ at the locked corners and the four crossings of the ranges, and writes doc/results/crossed_corners.txt |
| `make reset-sweep`, `make rate-sweep` | Sweep the divider reset release and the half edge over one clock period at tt, ss and ff |
| `make final-timing` | Setup and hold margins at the final stage's inputs over the corners, crossings, doubled wire loads and both speeds |
| `make offset-duty` | Pad duty cycle at the offset DAC's end codes |
| `make ckf-swing` | Sweeps the final stage's clock swing at ss and at ss with passives 15 % low, and writes doc/results/ckf_swing_sweep.txt |
| `make bathtub` | Draws doc/plots/bathtub.png, the model's error rate against phase (estimate) beside the transistor eye width, from the ss lane run folder |
| `make random-eye` | Writes doc/results/random_data_eye.txt, the model's random-data and PRBS eyes (estimates) at every ratio, from the lane run folders |
| `make lane-ratio RATIO=3` | Runs the transistor lane at another ratio at tt, ss and ff, two runs at a time, and writes doc/results/lane_ratio_3.txt |
| `make pair` | Runs the pair of lanes at ss, ff, two crossings, doubled wire loads at ss and lane 0 waking at ss, two runs at a time, and writes doc/results/pair.txt |
| `make pair-flow` | Runs pair_ctrl through the stock OpenROAD flow into build/pair-flow and writes doc/results/pair_ctrl_flow.txt |
| `make flow` | Runs lane_ctrl through the stock OpenROAD flow into build/flow, prints its slack and violations and copies the routed layout to doc/plots/layout.png |
| `.ci/run` | The CI job: set-up, `make test` beside `signoff run signoff/lane.toml` whole, the CPU of every bench run, and its own CPU time at the end |

## Layout

| Folder | Contents |
|---|---|
| circuits/ | One leaf block a file; circuits/levels/ holds the serialiser cell, tree, final stage, driver, tx_clock, tx_data, tx_lane and tx_pair, which instantiate the leaves |
| channel/ | The RLGC ladder of the channel, its fit and its benches |
| rtl/ | lane_ctrl and pair_ctrl, one module a file |
| tb/ | The cocotb bench of lane_ctrl around the lane model, and the calibration entry the benches call |
| model/ | Parameter file, channel, pulse and eye, link budget, and the lane as the controller sees it |
| benches/ | The lane, pair, pair clock-tree, blocks, calibration, word-port, logic and flow command benches, block benches in benches/blocks/, and ngrun for design runs |
| lanedriver/ | Lane deck, mismatch, block measurements, measurements, netlist checks and plots |
| flow/ | The OpenROAD flow's configuration, SDC, report step and the script that runs it |
| signoff/ | lane.toml, the copied limits and the pending list |
| doc/ | Datasheet, design review table, failure notes, attempts at closed items, sweep results, plots |
| tests/ | Project tests, their own cases in tests/cases/ and the planted faults in tests/faults/ |
