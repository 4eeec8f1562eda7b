import argparse
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from lanedriver import measure

# TARGETS
Z0 = 50.0
NYQUIST = 12.5e9
TARGET_LOSS_DB = 14.0
TARGET_DC_OHM = 1.5
TARGET_DELAY = 0.8e-9

# LADDER SHAPE
SECTIONS = 6
LADDER_DELAY = 24e-12  # 4 ps sections keep the lumped cut-off near 80 GHz
SKIN_POLES = np.array([0.1e9, 0.5e9, 2.5e9, 12.5e9, 62.5e9])
DIELECTRIC_POLES = np.array([1e9, 10e9, 100e9])
SHAPE_BAND = (0.05e9, 30e9)

ROOT = Path(__file__).resolve().parents[1]
NETLIST = Path(__file__).with_name("channel.sp")


@dataclass(frozen=True)
class Ladder:
    """Whole-side totals, spread evenly over the sections."""

    sections: int
    dc_resistance: float
    inductance: float
    capacitance: float
    skin_poles: np.ndarray
    skin_resistances: np.ndarray
    dielectric_poles: np.ndarray
    dielectric_capacitances: np.ndarray
    line_delay: float = 0.0

    def series_impedance(self, f):
        """Impedance of one full series cell."""
        f = np.asarray(f, dtype=float)
        ratio = f[..., None] / self.skin_poles
        skin = (self.skin_resistances * 1j * ratio / (1 + 1j * ratio)).sum(-1)
        return (self.dc_resistance + 2j * np.pi * f * self.inductance + skin) / self.sections

    def shunt_admittance(self, f):
        """Admittance of one shunt cell."""
        f = np.asarray(f, dtype=float)
        ratio = f[..., None] / self.dielectric_poles
        debye = (2j * np.pi * f[..., None] * self.dielectric_capacitances / (1 + 1j * ratio)).sum(-1)
        return (2j * np.pi * f * self.capacitance + debye) / self.sections

    def abcd(self, f):
        """ABCD matrices of the ladder, T sections (half series cells at both ends)."""
        z = self.series_impedance(f)
        y = self.shunt_admittance(f)
        one = np.ones_like(z)
        zero = np.zeros_like(z)

        def series(impedance):
            return np.stack([np.stack([one, impedance], -1), np.stack([zero, one], -1)], -2)

        shunt = np.stack([np.stack([one, zero], -1), np.stack([y, one], -1)], -2)
        total = series(z / 2)
        for index in range(self.sections):
            total = total @ shunt
            total = total @ series(z if index < self.sections - 1 else z / 2)
        return total

    def s21(self, f, with_line=True):
        """S21 between Z0 terminations, lossless line included unless told otherwise."""
        m = self.abcd(f)
        a, b, c, d = m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]
        s = 2 / (a + b / Z0 + c * Z0 + d)
        if with_line:
            s = s * np.exp(-2j * np.pi * np.asarray(f, dtype=float) * self.line_delay)
        return s

    def s11(self, f):
        m = self.abcd(f)
        a, b, c, d = m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]
        return (a + b / Z0 - c * Z0 - d) / (a + b / Z0 + c * Z0 + d)


def loss_db(s):
    return -20 * np.log10(np.abs(s))


def loss_split(ladder, f=NYQUIST):
    """Total loss in dB, and its conductor and dielectric parts from R/(2 Z0) and G Z0/2."""
    total = loss_db(ladder.s21(f))
    resistance = ladder.series_impedance(f).real * ladder.sections
    conductance = ladder.shunt_admittance(f).real * ladder.sections
    nepers_to_db = 20 / np.log(10)
    conductor = resistance / (2 * Z0) * nepers_to_db
    dielectric = conductance * Z0 / 2 * nepers_to_db
    return float(total), float(conductor), float(dielectric)


def group_delay(ladder, f, with_line=True, step=10e6):
    phase_low = np.angle(ladder.s21(f - step / 2, with_line=with_line))
    phase_high = np.angle(ladder.s21(f + step / 2, with_line=with_line))
    dphase = np.angle(np.exp(1j * (phase_high - phase_low)))
    return -dphase / (2 * np.pi * step)


def shape_fit(poles, kind):
    """Least-squares pole weights for a unit sqrt(f) resistance or unit f conductance at Nyquist."""
    f = np.logspace(np.log10(SHAPE_BAND[0]), np.log10(SHAPE_BAND[1]), 200)
    ratio = f[:, None] / poles
    if kind == "skin":
        target = np.sqrt(f / NYQUIST)
        basis = ratio**2 / (1 + ratio**2)
    else:
        target = f / NYQUIST
        basis = 2 * np.pi * f[:, None] * ratio / (1 + ratio**2)

    # Weight by the inverse target with a floor, so the low band counts without ruling the fit
    weight = 1 / np.maximum(target, 0.1)
    weights, *_ = np.linalg.lstsq(basis * weight[:, None], target * weight, rcond=None)
    if np.any(weights <= 0):
        raise ValueError(f"{kind} fit gave a non-positive element: {weights}")
    return weights


def fit(sections=SECTIONS, ladder_delay=LADDER_DELAY, iterations=30):
    skin_shape = shape_fit(SKIN_POLES, "skin")
    dielectric_shape = shape_fit(DIELECTRIC_POLES, "dielectric")

    # First guess from the distributed line, alpha = R/(2 Z0) + G Z0/2
    half_nepers = TARGET_LOSS_DB / 2 / (20 / np.log(10))
    scales = np.array([2 * Z0 * half_nepers, 2 * half_nepers / Z0])

    def build(scale):
        return Ladder(
            sections=sections,
            dc_resistance=TARGET_DC_OHM,
            inductance=Z0 * ladder_delay,
            capacitance=ladder_delay / Z0,
            skin_poles=SKIN_POLES,
            skin_resistances=scale[0] * skin_shape,
            dielectric_poles=DIELECTRIC_POLES,
            dielectric_capacitances=scale[1] * dielectric_shape,
        )

    def residual(scale):
        total, conductor, dielectric = loss_split(build(scale))
        return np.array([total - TARGET_LOSS_DB, conductor - dielectric])

    # Newton on the two scales, loss in dB against log scale
    for _ in range(iterations):
        error = residual(scales)
        if np.max(np.abs(error)) < 1e-6:
            break
        jacobian = np.empty((2, 2))
        for column in range(2):
            bumped = scales.copy()
            bumped[column] *= 1.001
            jacobian[:, column] = (residual(bumped) - error) / np.log(1.001)
        scales = scales * np.exp(-np.linalg.solve(jacobian, error))
    else:
        raise RuntimeError(f"loss fit did not converge: {error}")

    ladder = build(scales)
    line_delay = TARGET_DELAY - float(group_delay(ladder, NYQUIST, with_line=False))
    return replace(ladder, line_delay=line_delay)


def summary(ladder):
    total, conductor, dielectric = loss_split(ladder)
    return {
        "il_12g5_db": total,
        "conductor_db": conductor,
        "dielectric_db": dielectric,
        "dc_ohm": ladder.dc_resistance,
        "delay_ns": float(group_delay(ladder, NYQUIST)) * 1e9,
        "line_delay_ns": ladder.line_delay * 1e9,
        "s11_worst_db": float(20 * np.log10(np.abs(ladder.s11(np.linspace(0.1e9, 25e9, 500))).max())),
    }


def pulse_reference(ladder, time, source, window=16e-9, step=0.25e-12):
    """Far-end voltage from the FFT of a source waveform (open circuit, behind Z0) times S21/2."""
    count = int(round(window / step))
    grid = np.arange(count) * step
    samples = np.interp(grid, time, source, right=0.0)
    f = np.fft.rfftfreq(count, step)
    response = np.fft.irfft(np.fft.rfft(samples) * ladder.s21(f) / 2, count)
    return grid, response


def delay_from_s21(f, s21, at=NYQUIST):
    """Group delay at one frequency from sampled complex S21."""
    phase = np.unwrap(np.angle(s21))
    return float(np.interp(at, f, -np.gradient(phase, 2 * np.pi * f)))


def read_table(path, columns):
    """A single-scale wrdata file as one array, scale in the first column."""
    scale, values = measure.read_wrdata(path, columns, single_scale=True)
    return np.column_stack([scale, values])


def run_bench(deck, rundir):
    """Runs a channel deck through benches/ngrun at tt and returns its printed figures."""
    result = subprocess.run(
        [str(ROOT / "benches" / "ngrun"), "tt", str(ROOT / deck), str(rundir)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value.split()[0])
    return figures


def netlist(ladder):
    n = ladder.sections
    lines = [
        "* Generated by channel/fit.py, regenerate rather than edit by hand.",
        "* The channel sits outside the chip, so its R, L and C are plain values without",
        "* rscale or cscale.",
        "",
        "* SERIES CELL, SHARE 0.5 AT BOTH ENDS",
        ".subckt channel_series a b share=1",
        f"Rdc a s0 {{{ladder.dc_resistance / n:.6g}*share}} ; {ladder.dc_resistance:g} ohm DC over {n} cells",
        f"L1 s0 s1 {{{ladder.inductance / n:.6g}*share}} ; 50 ohm with the shunt C",
    ]
    poles = len(ladder.skin_poles)
    for k, (pole, resistance) in enumerate(zip(ladder.skin_poles, ladder.skin_resistances)):
        node, nxt = f"s{k + 1}", ("b" if k == poles - 1 else f"s{k + 2}")
        r = resistance / n
        lines += [
            f"Rk{k} {node} {nxt} {{{r:.6g}*share}} ; skin step at {pole / 1e9:g} GHz",
            f"Lk{k} {node} {nxt} {{{r / (2 * np.pi * pole):.6g}*share}}",
        ]
    lines += [
        ".ends channel_series",
        "",
        "* SHUNT CELL",
        ".subckt channel_shunt a",
        f"C1 a 0 {ladder.capacitance / n:.6g} ; 50 ohm with the series L",
    ]
    for k, (pole, capacitance) in enumerate(zip(ladder.dielectric_poles, ladder.dielectric_capacitances)):
        c = capacitance / n
        lines += [
            f"Rd{k} a d{k} {1 / (2 * np.pi * pole * c):.6g} ; dielectric pole at {pole / 1e9:g} GHz",
            f"Cd{k} d{k} 0 {c:.6g}",
        ]
    lines += [".ends channel_shunt", "", "* ONE SIDE, LADDER THEN LOSSLESS LINE", ".subckt channel_side in out"]
    nodes = ["in"] + [f"n{index}" for index in range(1, n + 1)] + ["end"]
    for index in range(n + 1):
        share = " share=0.5" if index in (0, n) else ""
        lines.append(f"Xs{index} {nodes[index]} {nodes[index + 1]} channel_series{share}")
        if index < n:
            lines.append(f"Xp{index + 1} {nodes[index + 1]} channel_shunt")
    lines += [
        f"T1 end 0 out 0 z0={Z0:g} td={ladder.line_delay:.6g} rel=10 ; rest of the {TARGET_DELAY * 1e9:g} ns",
        ".ends channel_side",
        "",
        "* DIFFERENTIAL CHANNEL, TWO UNCOUPLED SIDES",
        ".subckt channel inp inn outp outn",
        "Xp inp outp channel_side",
        "Xn inn outn channel_side",
        ".ends channel",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Channel ladder fit")
    parser.add_argument("--output", type=Path, default=NETLIST)
    args = parser.parse_args()

    ladder = fit()
    args.output.write_text(netlist(ladder))
    for name, value in summary(ladder).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
