# lanedriverslice

lanedriverslice is the transmit lane of a 25 Gb/s NRZ host link for an accelerator die, with a
12.5 Gb/s half-speed mode and an idle state that keeps its trained codes. It is a current-mode
(CML) design with one-tap pre-emphasis on ASAP7 predictive FinFET models at 0.7 V, written as
hand-written SPICE for ngspice. The output stage steers 8 mA between two 50 ohm loads, and its main
and post-tap currents a and b set the emphasis ratio (a+b)/(a-b) to 1, 1.5, 2 or 3.

```
ck 12.5 GHz -> clk_in -+-> div2 (prescaler) --+
                       +--------------------> rate_mux -> ckf -> div2 -> div2 -> div2 -> cml2cmos -> wclk
d[15:0] -> 16 kit flip-flops on wclk -> ser 16:8 -> ser 8:4 -> ser 4:2 -> final stage (main, post)
        -> pre-drivers (main, post) -> 12 slices -> txp/txn -> channel -> 50 ohm receiver
           offset DAC, tap DAC, bias (constant-swing replica, iref mirror), sense_cmp at the pads
```

## Results

The figures come from the schematic (transistors with estimated wire loads), in the lane bench
at ratio 2, untrimmed and without mismatch. They were made by the whole sign-off run of commit
c03c9b9 (`signoff run signoff/lane.toml`, called by .ci/run on a clean clone), except the pad swing.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors / bits compared, 25 Gb/s | 0 / at least 254 | 0 / 302 | 0 / 302 | 0 / 302 |
| Far-end eye height, ratio 2 | at least 40 mV | 69.1 mV | 51.1 mV | 70.2 mV |
| Far-end eye width, ratio 2 | at least 0.45 UI | 0.797 UI | 0.694 UI | 0.810 UI |
| Eye width, wire loads doubled (stretch) | at least 0.5 UI | 0.792 UI | 0.708 UI | 0.809 UI |
| Energy per bit | at most 1.8 pJ/bit (1.2 stretch) | 0.852 pJ/bit | | |
| Pad swing, ratio 1 | at least 300 mVppd | 425 mVppd | 408 mVppd | 410 mVppd |

The pad swing comes from the driver block bench (benches/blocks/driver_tb.sp) at each corner. It is
not a sign-off row yet, because the blocks bench is not built.

The model, calibration, logic and flow rows are not built yet and stand in signoff/pending, with
the one lane figure still short (the final-stage clock swing at ss). doc/datasheet.rst has the block
figures, doc/design_review.rst the review of the plan, and doc/failures.rst the design failures.

![Far-end eye at tt](doc/plots/eye_tt.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 and the
ASAP7 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run signoff/lane.toml` is
signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which
CI prints on every run.

| Command | What it does |
|---|---|
| `make lane` | Sets up the Python environment, runs the typical-corner lane through `signoff sim`, prints its figures and writes doc/plots/eye_tt.png |
| `make test` | Sets up the Python environment and runs the project tests |
| `.ci/run` | The CI job: set-up, `make test`, then `signoff run signoff/lane.toml` whole |

## Layout

| Folder | Contents |
|---|---|
| circuits/ | One leaf block a file; circuits/levels/ holds the serialiser cell, tree, final stage, driver and tx_lane, which instantiate the leaves |
| channel/ | The RLGC ladder of the channel, its fit and its benches |
| benches/ | The lane command bench (lane.py), block benches in benches/blocks/, and ngrun for design runs |
| lanedriver/ | Lane deck, measurements, netlist checks and plots |
| signoff/ | lane.toml, the copied limits and the pending list |
| doc/ | Datasheet, design review table, failure notes, plots |
| tests/ | Project tests, with their own cases in tests/cases/ |
