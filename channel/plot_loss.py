import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
from model import channel  # noqa: E402

IMPEDANCE_AT = (0.1e9, 12.5e9)


def complex_ohm(z):
    return f"{z.real:.0f} {'-' if z.imag < 0 else '+'} j{abs(z.imag):.0f} ohm"


def main():
    parser = argparse.ArgumentParser(description="Channel insertion and return loss plot")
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
    s11_db = channel.magnitude_db(channel.s_parameters(ladder.abcd(f))[0])
    worst = int(np.argmax(s11_db))
    at = np.array(IMPEDANCE_AT)
    line_ohm = channel.characteristic_impedance(ladder.series_impedance(at), ladder.shunt_admittance(at))
    input_ohm = channel.input_impedance(ladder.abcd(at))

    # PLOT
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 6.4), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(f / 1e9, simulated, label="ngspice .ac")
    upper.plot(f / 1e9, model, "--", label="ladder ABCD")
    upper.plot([fit.NYQUIST / 1e9], [figures["il_12g5_db"]], "o", color="black")
    upper.annotate(
        f"{figures['il_12g5_db']:.2f} dB at 12.5 GHz",
        (fit.NYQUIST / 1e9, figures["il_12g5_db"]),
        textcoords="offset points", xytext=(10, -15),
    )
    upper.set_xlim(0, 25)
    upper.set_ylim(0, np.ceil(simulated.max() / 5) * 5)
    upper.set_ylabel("Insertion loss (dB)")
    upper.set_title("Channel between 50 ohm terminations, pads excluded")
    upper.grid(True, alpha=0.3)
    upper.legend(loc="upper left")

    lower.plot(f / 1e9, s11_db, color="tab:orange", label="S11, ladder ABCD")
    lower.plot([f[worst] / 1e9], [s11_db[worst]], "o", color="black")
    lower.annotate(f"{s11_db[worst]:.1f} dB at {f[worst] / 1e9:.1f} GHz", (f[worst] / 1e9, s11_db[worst]),
                   textcoords="offset points", xytext=(-110, 6))
    lines = [f"{value / 1e9:g} GHz: ladder Z0 {complex_ohm(z)}, Zin {complex_ohm(zin)} "
             "with 50 ohm at the far end" for value, z, zin in zip(IMPEDANCE_AT, line_ohm, input_ohm)]
    lower.text(0.02, 0.05, "\n".join(lines), transform=lower.transAxes, fontsize=8)
    lower.set_ylim(-40, 0)
    lower.set_xlabel("Frequency (GHz)")
    lower.set_ylabel("S11 (dB)")
    lower.grid(True, alpha=0.3)
    lower.legend(loc="upper left")
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, metadata={"Software": "make channel-plot (channel/plot_loss.py)"})

    print(f"worst_s11_db = {s11_db[worst]:.3f} at {f[worst] / 1e9:.3f} GHz")
    for value, z, zin in zip(IMPEDANCE_AT, line_ohm, input_ohm):
        print(f"impedance_{value / 1e9:g}ghz_ohm = line {z.real:.2f}{z.imag:+.2f}j, "
              f"input into 50 ohm {zin.real:.2f}{zin.imag:+.2f}j")
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
