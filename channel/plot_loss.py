import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Channel insertion loss plot")
    parser.add_argument("--rundir", type=Path, default=fit.ROOT / "build" / "run" / "channel_ac")
    parser.add_argument("--output", type=Path, default=fit.ROOT / "doc" / "plots" / "channel_loss.png")
    args = parser.parse_args()

    # NGSPICE AC RUN
    figures = fit.run_bench("channel/ac_tb.sp", args.rundir)
    table = fit.read_table(args.rundir / "ac.txt", 3)
    f = table[:, 0]
    simulated = fit.loss_db(table[:, 1] + 1j * table[:, 2])

    # ABCD MODEL
    ladder = fit.fit()
    model = fit.loss_db(ladder.s21(f))

    # PLOT
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(f / 1e9, simulated, label="ngspice .ac")
    axes.plot(f / 1e9, model, "--", label="ladder ABCD")
    axes.plot([fit.NYQUIST / 1e9], [figures["il_12g5_db"]], "o", color="black")
    axes.annotate(
        f"{figures['il_12g5_db']:.2f} dB at 12.5 GHz",
        (fit.NYQUIST / 1e9, figures["il_12g5_db"]),
        textcoords="offset points", xytext=(10, -15),
    )
    axes.set_xlim(0, 25)
    axes.set_ylim(0, np.ceil(simulated.max() / 5) * 5)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Insertion loss (dB)")
    axes.set_title("Channel between 50 ohm terminations, pads excluded")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
