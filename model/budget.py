import json
import math
from dataclasses import dataclass
from pathlib import Path

from model.pulse import HALF_UI, UI

RECEIVER_NOISE_MV = 1.0     # rms at the far-end receiver
COMPARATOR_NOISE_MV = 1.0   # rms at the comparator input, a calibration figure only
RANDOM_JITTER_PS = 0.3      # rms
TARGET_BER = 1e-12


@dataclass(frozen=True)
class Budget:
    height_mv: float
    width_ui: float
    ui_ps: float
    crosstalk_mv: float
    noise_mv: float
    random_jitter_ps: float
    deterministic_jitter_ps: float
    q_voltage: float
    q_timing: float
    target_q: float
    height_margin_mv: float     # height less crosstalk and the noise at the target rate
    width_margin_ps: float      # width less the jitter at the target rate
    ber: float
    log10_ber: float


def q_for_ber(ber):
    """Q with ber = erfc(Q / sqrt 2) / 2, by bisection."""
    if not 0 < ber < 0.5:
        raise ValueError(f"bit error rate {ber} must lie between 0 and 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def log10_tail(q):
    """log10 of erfc(Q / sqrt 2) / 2, by the asymptotic series where erfc underflows."""
    tail = 0.5 * math.erfc(q / math.sqrt(2))
    if tail > 0:
        return math.log10(tail)
    return -(q * q / 2) / math.log(10) - math.log10(q * math.sqrt(2 * math.pi))


def estimate(height_mv, width_ui, ui_ps, dcd_ps, noise_mv=RECEIVER_NOISE_MV,
             random_jitter_ps=RANDOM_JITTER_PS, target_ber=TARGET_BER, crosstalk_mv=0.0):
    """Bit error rate ESTIMATE of an eye under stated assumptions.

    Assumptions:
    - receiver noise is Gaussian, noise_mv rms, independent of the data, and the decision
      threshold sits in the middle of the eye, so the voltage Q is half the height over the noise;
    - jitter is dual-Dirac, the duty-cycle error dcd_ps as peak-to-peak deterministic jitter
      (long minus short UI over two is the shift of every other edge) plus Gaussian random jitter,
      and the sampling instant sits in the middle of the width, so the timing Q is half of
      (width less deterministic jitter) over the random jitter;
    - the voltage and timing tails are independent and summed, which overstates the rate;
    - the comparator's noise belongs to calibration, not to the link, and is not counted;
    - crosstalk_mv, the far-end crosstalk's peak to peak from a neighbouring lane, closes the height
      by all of it, as it may lower a one and raise a zero at the same phase;
    - a closed eye (height or width not above zero) is an error rate of one half.
    """
    values = (height_mv, width_ui, ui_ps, dcd_ps, noise_mv, random_jitter_ps, crosstalk_mv)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"budget inputs must be finite, got {values}")
    if ui_ps <= 0 or noise_mv <= 0 or random_jitter_ps <= 0 or dcd_ps < 0 or width_ui < 0 or crosstalk_mv < 0:
        raise ValueError(f"budget inputs out of range: {values}")

    target_q = q_for_ber(target_ber)
    open_height_mv = height_mv - crosstalk_mv
    open_width_ps = width_ui * ui_ps - dcd_ps
    q_voltage = open_height_mv / 2 / noise_mv
    q_timing = open_width_ps / 2 / random_jitter_ps
    if open_height_mv <= 0 or open_width_ps <= 0:
        ber, log10_ber = 0.5, math.log10(0.5)
    else:
        voltage, timing = log10_tail(q_voltage), log10_tail(q_timing)
        top = max(voltage, timing)
        log10_ber = top + math.log10(1 + 10 ** (min(voltage, timing) - top))
        ber = 10 ** log10_ber
    return Budget(height_mv=height_mv, width_ui=width_ui, ui_ps=ui_ps, crosstalk_mv=crosstalk_mv, noise_mv=noise_mv,
                  random_jitter_ps=random_jitter_ps, deterministic_jitter_ps=dcd_ps,
                  q_voltage=q_voltage, q_timing=q_timing, target_q=target_q,
                  height_margin_mv=open_height_mv - 2 * target_q * noise_mv,
                  width_margin_ps=open_width_ps - 2 * target_q * random_jitter_ps,
                  ber=ber, log10_ber=log10_ber)


# PAIR TERMS

@dataclass(frozen=True)
class PairTerms:
    crosstalk_mv: float     # far-end crosstalk from the other lane, peak to peak
    skew_ps: float          # lane 1's mean far-end crossing less lane 0's
    corner: str
    source: str             # of the crosstalk; the skew is the schematic's
    run: str


def pair_terms(path):
    """The skew and crosstalk that the pair bench wrote to pair.json, given the file or its run folder."""
    path = Path(path)
    if path.is_dir():
        path = path / "pair.json"
    try:
        data = json.loads(path.read_text())
        terms = PairTerms(crosstalk_mv=float(data["crosstalk_mv"]), skew_ps=float(data["skew_ps"]),
                          corner=str(data["corner"]), source=str(data["crosstalk_source"]),
                          run=str(data.get("run", path.parent)))
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: no pair terms ({error!r})") from None
    if not (math.isfinite(terms.crosstalk_mv) and math.isfinite(terms.skew_ps)) or terms.crosstalk_mv < 0:
        raise ValueError(f"{path}: crosstalk {terms.crosstalk_mv} mV and skew {terms.skew_ps} ps out of range")
    return terms


def link_budget(params, eye, half=False, source="model", pair=None):
    """Datasheet rows (item, value, unit, basis) for an eye given as (height in mV, width in UI).

    pair (PairTerms) adds the crosstalk from the other lane, which closes the height, and the
    lane-to-lane skew, which is printed and closes nothing. Both come from a full-speed pair run.
    """
    if params.timing is None:
        raise ValueError("the parameter file has no timing section, so the duty-cycle error is unknown")
    try:
        height_mv, width_ui = (float(value) for value in eye[:2])
    except (TypeError, ValueError):
        raise ValueError(f"eye must be (height in mV, width in UI), got {eye!r}") from None
    if pair is not None and half:
        raise ValueError("the pair terms come from a full-speed run, so they do not serve half speed")
    ui_ps = (HALF_UI if half else UI) * 1e12
    crosstalk_mv = pair.crosstalk_mv if pair else 0.0
    budget = estimate(height_mv, width_ui, ui_ps, params.timing.dcd_ps, crosstalk_mv=crosstalk_mv)
    ber = "below 1e-300" if budget.log10_ber < -300 else f"{budget.ber:.1e}"
    lane_pair = []
    if pair:
        lane_pair = [
            ("far-end crosstalk from the other lane, peak to peak", f"{pair.crosstalk_mv:.2f}", "mV", pair.source),
            ("eye height less crosstalk", f"{height_mv - pair.crosstalk_mv:.1f}", "mV", "estimate"),
            ("lane-to-lane skew at the far end", f"{pair.skew_ps:.2f}", "ps", "schematic"),
            ("lane-to-lane skew at the far end", f"{pair.skew_ps / ui_ps:.3f}", "UI", "schematic"),
        ]
    return [
        ("eye height", f"{height_mv:.1f}", "mV", source),
        ("eye width", f"{width_ui:.3f}", "UI", source),
        *lane_pair,
        ("unit interval", f"{ui_ps:.0f}", "ps", "bit rate"),
        ("receiver noise", f"{budget.noise_mv:.1f}", "mV rms", "assumed"),
        ("comparator noise, calibration only", f"{COMPARATOR_NOISE_MV:.1f}", "mV rms", "assumed"),
        ("random jitter", f"{budget.random_jitter_ps:.2f}", "ps rms", "assumed"),
        ("duty-cycle error as deterministic jitter", f"{budget.deterministic_jitter_ps:.2f}", "ps pp",
         params.source),
        (f"height less {'crosstalk and ' if pair else ''}noise at {TARGET_BER:.0e}", f"{budget.height_margin_mv:.1f}",
         "mV", "estimate"),
        (f"width less jitter at {TARGET_BER:.0e}", f"{budget.width_margin_ps:.1f}", "ps", "estimate"),
        ("voltage Q", f"{budget.q_voltage:.1f}", "", "estimate"),
        ("timing Q", f"{budget.q_timing:.1f}", "", "estimate"),
        ("bit error rate", ber, "", "estimate"),
    ]
