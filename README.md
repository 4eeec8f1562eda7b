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

Every figure below comes from the clean-clone `.ci/run` of commit c9ee362 (`signoff run
signoff/lane.toml` whole, with an empty HOME, pinned to two cores), which ended SIGNOFF PASS with 63
of 63 rows, 5 of 5 faults and 926 tests. Every FinFET of the IP carries junction areas. The lane runs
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
| Far-end eye height, ratio 2 | at least 40 mV | schematic | 61.2 mV | 51.3 mV | 63.4 mV |
| Far-end eye width, ratio 2 | at least 0.45 UI | schematic | 0.786 UI | 0.728 UI | 0.816 UI |
| Eye width, wire loads doubled (stretch) | at least 0.5 UI | schematic |  | 0.727 UI |  |
| Energy per bit | at most 1.8 pJ/bit (1.2 stretch) | schematic | 0.922 pJ/bit |  |  |
| Model eye against the transistors' | at most 20 % (10 % project) | model and schematic | 0.3 % | 0.2 % | 0.1 % |
| Final-stage clock swing, a side, lowest period (project) | at least 250 mV | schematic | 309.6 mV | 277.8 mV | 330.1 mV |
| Prescaler clock swing, a side, lowest period (project) | at least 250 mV | schematic | 321.2 mV | 287.0 mV | 346.9 mV |
| Final-stage setup / hold margin (project) | at least 8 ps | schematic | 53.4 / 25.4 ps | 47.8 / 30.0 ps | 57.4 / 21.6 ps |
| Final-stage setup / hold, wire loads doubled, timing bench (project) | at least 8 ps | schematic | 52.7 / 26.6 ps | 46.9 / 31.7 ps | 56.9 / 22.5 ps |
| Pad swing, ratio 1, worst seed | at least 300 mVppd | schematic | 382.0 mVppd | 404.8 mVppd | 346.9 mVppd |
| Residual offset after trim, worst seed and ratio | at most 5 mV | schematic, codes from model and RTL | 1.06 mV | 1.76 mV | 1.03 mV |
| Raw offset, worst seed and ratio | reported | schematic | 4.24 mV | 3.31 mV | 5.08 mV |
| Ratio error after trim, worst seed and ratio | at most 5 % | schematic, codes from model and RTL | 1.46 % | 2.16 % | 0.91 % |
| Calibrations ending in FAIL, of 20 seeds | 0 | model and RTL, schematic parameters | 0 | 0 | 0 |
| Half speed, 12.5 Gb/s: bit errors / bits compared | 0 / at least 64 | schematic | 0 / 82 | 0 / 82 | 0 / 82 |
| Half-speed final-stage setup / hold margin (project) | at least 8 ps | schematic | 132.1 / 26.6 ps | 126.5 / 31.2 ps | 135.9 / 23.1 ps |
| Bit errors in the first word after idle exit | 0 | model and RTL | 0 | 0 | 0 |
| Bit errors in the first word after a rate change | 0 | model and RTL | 0 | 0 | 0 |
| Calibrations started by idle exit or a rate change | 0 | model and RTL | 0 | 0 | 0 |
| Lane seed: calibration in FAIL, pad swing at ratio 1 (project) | 0, at least 300 mVppd | model and RTL, schematic | 0, 404.4 mVppd | 0, 419.3 mVppd | 0, 374.8 mVppd |
| Word port: bits wrong / words sampled at both window ends (project) | 0 / at least 16 | schematic | 0 / 16 | 0 / 16 | 0 / 16 |
| Logic bench failures / cases / failed calibrations reported | 0 / at least 8 / at least 1 | RTL | 0 / 40 / 5 |  |  |
| Controller outputs unknown after reset | 0 | RTL | 0 |  |  |
| Controller setup / hold slack, worst of slow and fast, 5 % derate | at least 0 ns | routed layout | 0.072 / 0.023 ns |  |  |
| Controller detailed-route violations | 0 | routed layout | 0 |  |  |
| Pair clock tree: ckf at each lane's final stage, worst lane (project) | at least 250 mV | schematic | 317.3 mV | 276.7 mV | 338.8 mV |
| Pair clock tree: ck42 at each lane's 4:2 stage, worst lane (project) | at least 250 mV | schematic | 326.7 mV | 301.5 mV | 344.4 mV |
| Pair clock tree: shared ckf / ck42, lane 0's ck84 (project) | at least 250 mV | schematic | 322.3 / 437.1 / 492.0 mV | 275.2 / 352.1 / 383.0 mV | 346.4 / 506.2 / 563.8 mV |
| Pair clock tree: final-stage setup / hold, worst lane (project) | at least 8 ps | schematic | 53.0 / 24.2 ps | 46.9 / 29.1 ps | 58.1 / 20.0 ps |
| Pair: bit errors / bits compared, lane 0 and lane 1 (project) | 0 / at least 254 | schematic | 0 / 270, 0 / 349 |  |  |
| Pair: far-end eye, lane 0 and lane 1 (project) | at least 40 mV and 0.45 UI | schematic | 63.4 mV 0.801 UI, 62.7 mV 0.790 UI |  |  |
| Pair: ckf at each lane's final stage, running, lowest period (project) | at least 250 mV | schematic | 316.7 / 318.8 mV |  |  |
| Pair: lane 1 while lane 0 steps its enables, bit errors / bits, slice current dip (project) | 0 / at least 64, at most 1 % | schematic | 0 / 77, 0.51 % (7.94 to 7.90 mA) |  |  |
| Pair: energy per bit per lane (project) | at most 1.8 pJ/bit | schematic | 0.900 pJ/bit |  |  |

The controller and pair rows have one column because the flow times its own slow and fast Liberty
corners and the pair deck runs at tt in CI. Each lane of the pair copies its own slice reference
from iref, so lane 0 stepping its enables as calibration does moves lane 1's slice current by
0.51 %, against 14.7 % on the earlier shared reference (design run on commit 74afb62). The pair
bench sends lane 1 the complement of lane 0's PRBS7, so crossed lanes fail their bit checks. `make
pair` (doc/results/pair.txt, clean clone of commit 68a070b, on the shared slice reference) gives
both lanes no errors in 270 bits at ss, ff, ss with passives 15 % low, ff at 125 C and 0.665 V, and
ss with doubled wire loads. The controller rows are lane_ctrl's; pair_ctrl goes through the same
flow with `make pair-flow` (doc/results/pair_ctrl_flow.txt, commit 5c86d3f: 7359 cells, 0.085 ns
setup and 0.022 ns hold slack, no violations). Bits are compared from word 4 after the first
word-clock edge and the eye is taken from word 6, after the channel has settled from the level held
before the first word.

The model's pad pulses are fitted on 160 seeded random bits, which the lane never sends, and the
model is judged on the lane's PRBS7: its eye is within 0.35, 0.18 and 0.15 % of the transistors' at
tt, ss and ff. PRBS7 lines up only seven bits of the channel's history. The model's statistical eye
for random data at 1e-12 (an estimate, with 1 mV rms noise and the stated jitter) leaves 30.5, 19.4 and 34.4 mV
at ratio 2, and ratio 3 opens it widest at every corner (doc/results/random_data_eye.txt, each ratio
fitted on its own pattern from the lane runs of this CI run). The transistor lane at ratio 3 is
error-free with far-end eyes of 74.9, 69.9 and 73.4 mV (`make lane-ratio RATIO=3` on commit f06dcae,
doc/results/lane_ratio_3.txt), so ratio 3 is the setting for this channel. The rows of the
specification stay at ratio 2.

The CI run pinned to two cores ended with "CI CPU time: 5249 s (user 5155 s, system 93 s), wall
2708 s", 1.46 CPU hours and 45.1 minutes, against the 2.5 hours and 100 minutes it must stay
under. A second pinned run, of commit dc72a7b (the driver's reference port renamed vbslice), gave
every figure again and ended with "CI CPU time: 5316 s (user 5222 s, system 94 s), wall 2762 s". CI prints the CPU of every bench run, fault rerun and the tests, and doc/datasheet.rst
(Sign-off CPU) tabulates them. signoff/pending holds one item, the slice current at FF, 125 C and
0.735 V with passives 15 % low (3.2 % over its share of 8 mA against the crossed-corner judge's
3 %), which no crossing covers and no lane row moves with. doc/datasheet.rst has the ports, the
clock input, registers, modes, trims, the calibration summary per corner, the link budget, junction
capacitance, the clock path, half speed, timing, duty cycle, random-data margins, crossed-corner
and wire-load results, the controller's layout, the pair of lanes and the sign-off's CPU,
doc/design_review.rst the reviews of the plan and of the built lane and pair, and doc/failures.rst
the design failures.

![Far-end eye at tt](doc/plots/eye_tt.png)

![Model eye beside the transistor eye at tt](doc/plots/eye_model_tt.png)

![Pair at tt, lane 1's far-end eye with lane 0 as its aggressor (the pair bench of the CI run of commit c9ee362)](doc/plots/eye_pair_lane1_tt.png)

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
| `make wire-loads JOBS=6` | Runs the lane, blocks, calibration, word-port and pair clock-tree benches at tt, ss and ff with the wire loads as estimated and doubled (about an hour on 8 cores) and writes doc/results/wire_loads.txt |
| `make crossed` | Runs every block bench in benches/blocks/ at the locked corners and the four crossings of the ranges, and writes doc/results/crossed_corners.txt |
| `make reset-sweep`, `make rate-sweep` | Sweep the divider reset release and the half edge over one clock period at tt, ss and ff |
| `make final-timing` | Setup and hold margins at the final stage's inputs over the corners, crossings, doubled wire loads and both speeds |
| `make offset-duty` | Pad duty cycle at the offset DAC's end codes |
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
