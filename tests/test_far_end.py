import subprocess

import numpy as np
import pytest

from lanedriver import lanedeck, link, measure

ROOT = lanedeck.__file__.rsplit("/lanedriver/", 1)[0]
UI = lanedeck.UI


def current_pwl(bits, amplitude, delay, edge=10e-12):
    """Current that steers `amplitude` between the two pads, one bit a UI."""
    points = [(0.0, amplitude * (1 if bits[0] else -1))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = delay + index * UI
            points += [(start, points[-1][1]), (start + edge, amplitude * (1 if bits[index] else -1))]
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in points)


def ideal_deck(bits, main, post, wave):
    delay = 0.2e-9
    lines = ["ideal current-steering driver through the lane's far end", f".include {ROOT}/{lanedeck.CHANNEL}"]
    lines += ["Vdd vdd 0 0.7", "Vrx vddrx 0 0.7"]
    lines += ["Rlp vdd txp 50", "Rln vdd txn 50"]
    lines += [f"Imain txp txn pwl({current_pwl(bits, -main / 2, delay)})"]
    lines += [f"Ipost txp txn pwl({current_pwl(bits, post / 2, delay + UI)})"]
    lines += [f"Idcp txp 0 {(main + post) / 2}", f"Idcn txn 0 {(main + post) / 2}"]
    lines += lanedeck.far_end()[1:]
    stop = delay + (len(bits) + 2) * UI
    lines += [f".tran 0.5p {stop:.4e}", ".control", "run",
              f"wrdata {wave} v(rxp)-v(rxn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_ideal_driver_eye_at_ratio_2(tmp_path):
    bits = measure.prbs7(300)
    deck = tmp_path / "ideal.sp"
    deck.write_text(ideal_deck(bits, main=6e-3, post=2e-3, wave="far.txt"))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    t, values = measure.read_wrdata(tmp_path / "far.txt", columns=2)
    result = link.link_check(t, values[:, 0], bits, UI, t_start=1.5e-9)
    assert result.errors == 0 and not result.inverted
    assert result.bits_checked >= 254
    assert 55e-3 <= result.eye_height <= 75e-3
    assert 0.7 <= result.eye_width <= 0.9


def test_emphasis_opens_the_eye_in_ratio_order(tmp_path):
    bits = measure.prbs7(300)
    heights = []
    for ratio, (main, post) in enumerate([(8e-3, 0.0), (6e-3, 2e-3), (16e-3 / 3, 8e-3 / 3)]):
        folder = tmp_path / str(ratio)
        folder.mkdir()
        (folder / "ideal.sp").write_text(ideal_deck(bits, main, post, wave="far.txt"))
        subprocess.run(["ngspice", "-b", "ideal.sp"], cwd=folder, capture_output=True, check=True)
        t, values = measure.read_wrdata(folder / "far.txt", columns=2)
        heights.append(link.link_check(t, values[:, 0], bits, UI, t_start=1.5e-9).eye_height)
    # Without emphasis this channel closes the eye
    assert heights[0] < 0 < heights[1] < heights[2]
