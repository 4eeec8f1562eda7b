import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

# RATIO SETTINGS
RATIOS = (1.0, 1.5, 2.0, 3.0)
TAP_RATIOS = (1.5, 2.0, 3.0)
# post[3:0] thermometer, bit 0 enables the post pair of slice 9
POST_ENABLES = {1.0: 0b0000, 1.5: 0b0011, 2.0: 0b0111, 3.0: 0b1111}
SLICES = 12
POST_SLICES = 4  # slices 9 to 12 carry main or post
CODE_LIMIT = 31  # 6-bit sign-magnitude codes run from -31 to +31


def ratio_key(ratio):
    """Key of a ratio in the parameter file: '1', '1.5', '2', '3'."""
    ratio = float(ratio)
    if ratio not in RATIOS:
        raise ValueError(f"ratio {ratio} is not one of {RATIOS}")
    return f"{ratio:g}"


@dataclass
class Transfer:
    """Pad or flip-point shift in mV against a trim code, zero at code 0, linear between points."""

    codes: list
    mv: list

    def __post_init__(self):
        if len(self.codes) != len(self.mv) or len(self.codes) < 2:
            raise ValueError("a transfer needs at least two codes, each with one value")
        if sorted(self.codes) != list(self.codes) or len(set(self.codes)) != len(self.codes):
            raise ValueError(f"transfer codes must rise strictly, got {self.codes}")
        if self.codes[0] > -CODE_LIMIT or self.codes[-1] < CODE_LIMIT:
            raise ValueError(f"transfer codes must span -{CODE_LIMIT} to {CODE_LIMIT}")
        if not all(math.isfinite(v) for v in self.mv):
            raise ValueError("transfer values must be finite")

    def at(self, code):
        if not -CODE_LIMIT <= code <= CODE_LIMIT:
            raise ValueError(f"code {code} outside -{CODE_LIMIT}..{CODE_LIMIT}")
        for (c0, v0), (c1, v1) in zip(zip(self.codes, self.mv), zip(self.codes[1:], self.mv[1:])):
            if c0 <= code <= c1:
                return v0 + (v1 - v0) * (code - c0) / (c1 - c0)
        raise AssertionError("unreachable")


@dataclass
class Driver:
    """DC behaviour of the output stage at the pads (channel and far-end termination as DC load).

    Pad differential with the pre-drivers running and constant data:
        v = r_pad * (sum of enabled main pair currents * main sign - sum of post pair currents * post sign)
            + tap.at(tap code) + offset_running.at(offset code)
    With the pre-drivers parked (idle high):
        v = parked_mv[ratio] + offset_parked[ratio].at(offset code)
    """

    vdd: float                  # supply of the pad loads (V)
    r_pad_ohm: float            # differential pad volts per ampere steered to one side
    main_ma: list               # main pair tail current of slices 1..12, pair fully steered
    post_ma: list               # post pair tail current of slices 9..12, pair fully steered
    parked_mv: dict             # ratio key -> pad differential, parked, codes 0
    offset_parked: dict         # ratio key -> Transfer of the offset DAC, parked
    offset_running: Transfer    # offset DAC while running with constant data
    tap: Transfer               # tap DAC while running with constant data (post stream high)
    common_mode_mv: dict        # configuration key ('parked', '1.5', '2', '3') -> pad common mode

    def __post_init__(self):
        if len(self.main_ma) != SLICES or len(self.post_ma) != POST_SLICES:
            raise ValueError(f"need {SLICES} main and {POST_SLICES} post pair currents")
        for key in map(ratio_key, RATIOS):
            if key not in self.parked_mv or key not in self.offset_parked:
                raise ValueError(f"parked offset or offset transfer missing for ratio {key}")
        if not 10 < self.r_pad_ohm < 40:
            raise ValueError(f"r_pad_ohm {self.r_pad_ohm} is not near 25 ohm")


@dataclass
class Comparator:
    """Decision 1 when the differential input exceeds the flip point.

    Differential input: txp - txn in swap 00, txn - txp in swap 01, 0 in swap 10.
    flip point = offset at the common mode (linear in common mode between measured points)
                 + trim.at(cmptrim code)
    """

    offset_mv: dict             # configuration key ('parked', '1.5', '2', '3') -> flip point at trim 0 (pad mV)
    common_mode_mv: dict        # same keys -> pad common mode where the offset was measured
    trim: Transfer              # flip-point shift against cmptrim, parked common mode
    noise_mv_rms: float = 1.0   # assumed input-referred noise per strobe


@dataclass
class Step:
    """Pad differential step responses into 150 fF pads and 50 ohm to vdd per side, at one ratio.

    main_mv: the main stream steps from 0 to 1 at time 0 with the post stream held;
    post_mv: the post stream steps from 0 to 1 at time 0 with the main stream held.
    Both are the change from the level before the step.
    """

    ratio: float
    time_ps: list
    main_mv: list
    post_mv: list
    driver_r_ohm: float         # driver's own output resistance per side, from the .ac at the pads
    driver_c_ff: float          # driver's own capacitance per side at the pad, bench pad excluded


@dataclass
class Pattern:
    """Pad responses to one bit launched on each ckf edge, from random bits into the bench pads.

    The pads carry 150 fF and 50 ohm to vdd a side. The pad differential is
        v(t) = level + sum over bits n of (d[n] - 1/2) pulse(t - n UI) + e[n] edge(t - n UI),
        e[n] = 4 (d[n-1] - 1/2)(d[n] - 1/2)(d[n+1] - 1/2),
    with even_mv and even_edge_mv for the bits of even n and odd_mv and odd_edge_mv for the odd
    ones. A pulse is the change from a 0 to a 1, with the post tap of the same bit one UI later.
    time_ps starts a few UI before the bit's own UI. The driver's output admittance a side,
    comparator included and bench pad excluded, is driver_r_ohm in parallel with driver_c_ff.
    """

    ratio: float
    ui_ps: float
    time_ps: list
    even_mv: list
    odd_mv: list
    even_edge_mv: list
    odd_edge_mv: list
    residual_mv: float          # rms misfit of the pulses to the pattern
    driver_r_ohm: float
    driver_c_ff: float
    codes: dict                 # offset, tap and cmptrim codes of the run


@dataclass
class Timing:
    dcd_ps: float               # final-stage duty-cycle error, long minus short UI over two
    wake_ns: float              # idle exit to 95 % of the steady swing
    rate_settle_ns: float       # half edge to a settled word clock


@dataclass
class LaneParams:
    corner: str
    seed: int                   # mismatch seed, 0 for none
    wirescale: float
    source: str                 # 'schematic'
    driver: Driver
    comparator: Comparator
    step: Step = None
    timing: Timing = None
    pattern: Pattern = None
    notes: list = field(default_factory=list)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")


def _transfer(data, name):
    try:
        return Transfer(list(data["codes"]), [float(v) for v in data["mv"]])
    except (KeyError, TypeError) as error:
        raise ValueError(f"{name}: not a transfer ({error})") from None


def load(path):
    """Read a parameter file written by a bench; every section but step, timing and pattern is required."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
        driver = dict(data["driver"])
        driver["offset_parked"] = {k: _transfer(v, f"offset_parked[{k}]") for k, v in driver["offset_parked"].items()}
        driver["offset_running"] = _transfer(driver["offset_running"], "offset_running")
        driver["tap"] = _transfer(driver["tap"], "tap")
        comparator = dict(data["comparator"])
        comparator["trim"] = _transfer(comparator["trim"], "trim")
        step = Step(**data["step"]) if data.get("step") else None
        timing = Timing(**data["timing"]) if data.get("timing") else None
        pattern = Pattern(**data["pattern"]) if data.get("pattern") else None
        return LaneParams(corner=data["corner"], seed=int(data["seed"]), wirescale=float(data["wirescale"]),
                          source=data["source"], driver=Driver(**driver), comparator=Comparator(**comparator),
                          step=step, timing=timing, pattern=pattern, notes=list(data.get("notes", [])))
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: not a lane parameter file ({error!r})") from None


def load_pattern(path):
    """A Pattern section saved on its own."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such pattern file")
    try:
        return Pattern(**json.loads(path.read_text()))
    except (TypeError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: not a pattern section ({error!r})") from None
