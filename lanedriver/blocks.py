import json
import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from lanedriver import blockdecks as decks
from lanedriver import lanedeck, mismatch, patterndeck
from lanedriver.lanedeck import LEVELS
from model import params as model
from model.params import RATIOS, TAP_RATIOS, ratio_key

ROOT = Path(__file__).resolve().parent.parent

OFFSET_CODES = (-31, 0, 31)
TAP_CODES = (-31, -16, 0, 16, 31)
# The comparator trim is measured once a corner, at the mode seed. Its shape comes from the loading
# of the trim varactors on the integrating nodes and is steeper near code 0 (1.5 mV a code up to
# code 16, 1.2 beyond at tt), so the codes are dense where the parked codes fall.
TRIM_CODES = (-31, -16, -12, -8, -4, 0, 4, 8, 12, 16, 31)
TRIM_GUESS_MV = 1.5
NOMINAL_RATIOS = {1.0: 1.0, 1.5: 1.5, 2.0: 2.0, 3.0: 3.0}
STEP_RATIO = 2.0


@dataclass
class Environment:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    wirescale: float
    rscale: float
    driver_first: int = 0     # first DRIVER_RUNS entry of the next driver run
    search_first: int = 0     # first SEARCH_RUNS entry of the next comparator run


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{', '.join(missing)} not set; run the bench through signoff")
    return Environment(Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                       Path(os.environ["SIGNOFF_DIR"]).resolve(), os.environ["SIGNOFF_CORNER"],
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_WIRESCALE", "1")),
                       float(os.environ.get("SIGNOFF_RSCALE", "1")))


def seeded_netlist(env, seed, folder):
    """Cells and level files as one netlist, unique per instance, with the seed's mismatch."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return mismatch.write([env.netlist, *(ROOT / level for level in LEVELS)], seed,
                          folder / f"cells_seed{seed}.spice").resolve()


# SEED GROUPS
# Seeds go in four fixed groups, one worker a group. Each group carries its own solver settings from
# seed to seed, so the figures do not depend on how many groups run at once.
GROUPS = 4


def workers():
    # The affinity, because os.cpu_count() counts cores that a pinned run may not use
    return max(1, min(GROUPS, len(os.sched_getaffinity(0)) // 2))


def groups(items):
    return [items[k::GROUPS] for k in range(GROUPS) if items[k::GROUPS]]


def in_groups(pool, env, items, work):
    """work(env, item) over items, group by group on pool, each group in order with its own copy of env."""
    def run_group(group):
        own = replace(env)
        return [(item, work(own, item)) for item in group]
    done = {}
    for results in pool.map(run_group, groups(items)):
        done.update(results)
    return [done[item] for item in items]


# WORST OF

def _finite(values, what):
    values = [float(v) for v in values]
    if not values:
        raise ValueError(f"{what}: no values")
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"{what}: a value is not finite ({values})")
    return values


def worst_magnitude(values):
    """Largest magnitude, for figures with a limit on |x|."""
    return max(abs(v) for v in _finite(values, "worst magnitude"))


def worst_low(values):
    """Smallest value, for figures with a lower limit."""
    return min(_finite(values, "worst low"))


# PARAMETER STATES

def parameter_states():
    S = decks.DriverState
    states = []
    for index, ratio in enumerate(RATIOS):
        # Each ratio starts at the code the last one ended on, so a ratio change moves no code
        codes = sorted(OFFSET_CODES, reverse=index % 2 == 1)
        states += [S(ratio=ratio, idle=1, offset=code) for code in codes]
    states += [S(ratio=1.0, idle=0, main=1), S(ratio=1.0, idle=0, main=0),
               S(ratio=3.0, idle=0, main=1, post=1)]
    states += [S(ratio=STEP_RATIO, idle=0, main=1, post=1, tap=code) for code in sorted(TAP_CODES, key=abs)]
    states += [S(ratio=STEP_RATIO, idle=0, main=1, post=1, offset=code) for code in OFFSET_CODES if code]
    states += [S(ratio=ratio, idle=0, main=1, post=1, calmask=decks.subset_mask(decks.TAP_SUBSETS[ratio][0]))
               for ratio in TAP_RATIOS]
    return states


def _find(samples, **fields):
    found = [s for s in samples if all(getattr(s.state, k) == v for k, v in fields.items())]
    if len(found) != 1:
        raise ValueError(f"{len(found)} driver samples match {fields}")
    return found[0]


def _transfer(level, codes):
    zero = level(0)
    return model.Transfer(list(codes), [level(code) - zero for code in codes])


def driver_parameters(samples, vdd):
    """Driver section of the parameter file from the sampled states."""
    one = _find(samples, ratio=1.0, idle=0, main=1, post=0)
    zero = _find(samples, ratio=1.0, idle=0, main=0, post=0)
    posts = _find(samples, ratio=3.0, idle=0, main=1, post=1, tap=0, offset=0, calmask=0)
    total = sum(one.main_ma)
    if total <= 0:
        raise ValueError("no main pair current at ratio 1")
    r_pad = (one.vdiff_mv - zero.vdiff_mv) / (2 * total)

    def parked(ratio):
        return lambda code: _find(samples, ratio=ratio, idle=1, offset=code).vdiff_mv

    def running(**fields):
        return lambda code: _find(samples, ratio=STEP_RATIO, idle=0, main=1, post=1, calmask=0,
                                  **{k: (code if v is None else v) for k, v in fields.items()}).vdiff_mv

    common = {"parked": _find(samples, ratio=1.0, idle=1, offset=0).vcm_mv}
    for ratio in TAP_RATIOS:
        state = _find(samples, ratio=ratio, idle=0, calmask=decks.subset_mask(decks.TAP_SUBSETS[ratio][0]))
        common[ratio_key(ratio)] = state.vcm_mv
    return model.Driver(
        vdd=vdd, r_pad_ohm=r_pad, main_ma=list(one.main_ma), post_ma=list(posts.post_ma),
        parked_mv={ratio_key(r): parked(r)(0) for r in RATIOS},
        offset_parked={ratio_key(r): _transfer(parked(r), OFFSET_CODES) for r in RATIOS},
        offset_running=_transfer(running(offset=None, tap=0), OFFSET_CODES),
        tap=_transfer(running(offset=0, tap=None), TAP_CODES),
        common_mode_mv=common)


def comparator_searches(common_mode_mv):
    """Flip points at trim 0: parked and in the first subset configuration of each tap ratio."""
    searches = [decks.Search("parked", common_mode_mv["parked"])]
    searches += [decks.Search(f"tap{ratio_key(r).replace('.', 'p')}", common_mode_mv[ratio_key(r)], base="parked")
                 for r in TAP_RATIOS]
    return searches


def trim_name(code):
    return f"trim{'minus' if code < 0 else 'plus'}{abs(code)}"


def trim_searches(common_mode_mv):
    """Flip points at the trim codes, parked, each search starting from the next code toward 0."""
    searches = []
    for side in (1, -1):
        base, last = "parked", 0
        for code in sorted((c for c in TRIM_CODES if c * side > 0), key=abs):
            searches.append(decks.Search(trim_name(code), common_mode_mv["parked"], trim=code,
                                         guess_mv=TRIM_GUESS_MV * (code - last), base=base))
            base, last = trim_name(code), code
    return searches


def _flip(flips, name):
    try:
        return float(flips[name])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"comparator: no flip point for {name}") from None


def trim_transfer(flips):
    """Flip-point shift against the trim code, from the searches of trim_searches."""
    parked = _flip(flips, "parked")
    return model.Transfer(list(TRIM_CODES), [_flip(flips, trim_name(c)) - parked if c else 0.0 for c in TRIM_CODES])


def comparator_parameters(flips, common_mode_mv, trim):
    offsets = {"parked": _flip(flips, "parked")}
    offsets.update({ratio_key(r): _flip(flips, f"tap{ratio_key(r).replace('.', 'p')}") for r in TAP_RATIOS})
    return model.Comparator(offset_mv=offsets, common_mode_mv=dict(common_mode_mv), trim=trim)


# ONE SEED

@dataclass
class SeedRun:
    seed: int
    params: model.LaneParams
    netlist: Path
    folder: Path
    strobes: int = 0


def measure_seed(env, seed, folder, netlist=None, with_corner=False, trim_from=None):
    """Measures one seed's parameters on the transistors.

    with_corner adds the step responses and the timing. A seed without trim_from measures its own
    comparator trim transfer; every other seed takes that of trim_from, the run of the corner's mode seed.
    """
    own_trim = trim_from is None
    if with_corner and not own_trim:
        raise ValueError(f"seed {seed}: the corner's mode seed measures its own trim transfer")
    folder = Path(folder)
    netlist = netlist or seeded_netlist(env, seed, folder)
    samples = run_driver(env, folder, netlist, parameter_states())
    driver = driver_parameters(samples, env.vdd)

    searches = comparator_searches(driver.common_mode_mv)
    if own_trim:
        searches += trim_searches(driver.common_mode_mv)
    flips, strobes = run_searches(env, folder, netlist, searches)
    trim = trim_transfer(flips) if own_trim else trim_from.params.comparator.trim
    comparator = comparator_parameters(flips, driver.common_mode_mv, trim)

    result = model.LaneParams(corner=env.corner, seed=seed, wirescale=env.wirescale, source="schematic",
                              driver=driver, comparator=comparator)
    if with_corner:
        result.step, result.timing = measure_corner(env, netlist, folder)
    if own_trim:
        result.notes.append(f"comparator trim transfer measured on this seed at codes {', '.join(map(str, TRIM_CODES))}")
    else:
        result.notes.append(f"comparator trim transfer of the corner, measured on seed {trim_from.seed}: its shape "
                            "comes from the loading of the trim varactors, and the offsets are this seed's own")
    result.notes.append(f"mismatch seed {seed}: delvtrand from default_rng({seed}), "
                        f"{mismatch.SIGMA_ONE_FIN * 1e3:g} mV over the square root of nfin")
    return SeedRun(seed, result, netlist, folder, strobes)


def run_driver(env, folder, netlist, states):
    """Driver run that starts with the entry of DRIVER_RUNS that went through on the run before.

    The charge tolerance entry, about 40 % slower, is never carried on, because the next seed mostly
    goes through with the first entry after an early and cheap stall.
    """
    samples, passed = decks.run_driver(folder, env.header, netlist, states, env.driver_first)
    env.driver_first = passed if passed < len(decks.DRIVER_RUNS) - 1 else 0
    return samples


def run_searches(env, folder, netlist, searches):
    """Comparator run that starts with the entry of SEARCH_RUNS that went through on the run before."""
    flips, strobes, env.search_first = decks.run_searches(folder, env.header, netlist, searches, env.vdd,
                                                          env.search_first)
    return flips, strobes


def cpu_seconds():
    """CPU time of this process and of every ngspice and Icarus run it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_figures(figures):
    """A bench's figures for signoff, then its CPU with every run it waited for."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds_bench = {cpu_seconds():.1f}")


def measure_corner(env, netlist, folder):
    """Step responses at ratio 2 with the driver's output admittance, wake time, final-stage duty-cycle
    error and rate-change settling."""
    folder = Path(folder)
    texts = [decks.step_deck(env.header, netlist, STEP_RATIO, step=step) for step in (2e-12, 1.5e-12, 2.5e-12)]
    # A seed whose operating point fails takes the bias cell's own as a nodeset
    log, _ = decks.run_first(folder, "bias", [lanedeck.bias_deck(env.header, netlist)])
    bias = lanedeck.bias_nets(lanedeck.bias_values(log))
    texts.append(decks.step_deck(env.header, netlist, STEP_RATIO, bias=bias))
    log = decks.run(folder, "step", texts[0], fallbacks=texts[1:])
    step = decks.read_step(folder / "step.txt", log)
    decks.run(folder, "duty", decks.duty_deck(env.header, netlist))
    duty = decks.read_duty(folder / "duty.txt")
    decks.run(folder, "rate", decks.rate_deck(env.header, netlist))
    settle = decks.read_rate(folder / "rate.txt", env.vdd)
    # Output admittance from the .ac at the pads, running with codes 0
    # KLU found the operating point singular for a seed at ff, so the fallback uses the sparse solver
    # from the bias cell's own operating point. Seed 1 at ff then failed from the replica loop's
    # inner nodes set to the bias cell's values, and converges with only its vbcs set.
    outer = {net: value for net, value in bias.items() if not net.startswith("xreplica.")}
    impedance = [patterndeck.impedance_deck(env.header, netlist, STEP_RATIO, patterndeck.Codes(), "impedance.txt"),
                 patterndeck.impedance_deck(env.header, netlist, STEP_RATIO, patterndeck.Codes(), "impedance.txt",
                                            bias=bias, klu=False),
                 patterndeck.impedance_deck(env.header, netlist, STEP_RATIO, patterndeck.Codes(), "impedance.txt",
                                            bias=outer, klu=False)]
    decks.run(folder, "impedance", impedance[0], fallbacks=impedance[1:])
    frequency, impedance = patterndeck.read_impedance(folder / "impedance.txt")
    driver_r, driver_c = patterndeck.output_rc(frequency, patterndeck.driver_admittance(frequency, impedance))
    return (model.Step(ratio=STEP_RATIO, time_ps=step.time_ps, main_mv=step.main_mv, post_mv=step.post_mv,
                       driver_r_ohm=driver_r, driver_c_ff=driver_c),
            model.Timing(dcd_ps=duty * 1e12, wake_ns=step.wake_ns, rate_settle_ns=settle * 1e9))


# CODES BACK TO THE TRANSISTORS

@dataclass
class Applied:
    residual_mv: dict            # ratio key -> parked pad offset with the codes
    ratio_error_pct: dict        # ratio key -> (V10 - V01)/(V11 - V00) against nominal
    swing_mvppd: float           # DC differential swing at ratio 1
    comparator_residual_mv: float


def code_of(entry, group, key):
    try:
        value = entry[group][key]
    except (KeyError, TypeError):
        raise ValueError(f"codes: no {group} code for {key}") from None
    if not isinstance(value, int) or abs(value) > model.CODE_LIMIT:
        raise ValueError(f"codes: {group}[{key}] = {value!r} is not a code")
    return value


# Ratio 1 enables no post pair, so the post stream moves nothing and V11 = V10, V00 = V01
APPLY_DATA = {ratio: ((1, 0), (0, 1), (1, 1), (0, 0)) for ratio in TAP_RATIOS}
APPLY_DATA[1.0] = ((1, 0), (0, 0))


def apply_states(entry):
    S = decks.DriverState
    states = []
    for ratio in RATIOS:
        key = ratio_key(ratio)
        tap = code_of(entry, "tap", key) if ratio in TAP_RATIOS else 0
        states.append(S(ratio=ratio, idle=1, offset=code_of(entry, "offset", key), tap=tap))
    for ratio in RATIOS:
        key = ratio_key(ratio)
        tap = code_of(entry, "tap", key) if ratio in TAP_RATIOS else 0
        for main, post in APPLY_DATA[ratio]:
            states.append(S(ratio=ratio, idle=0, main=main, post=post, offset=code_of(entry, "offset", key), tap=tap))
    return states


def ratio_error(v10, v01, v11, v00, nominal):
    denominator = v11 - v00
    if abs(denominator) < 1e-6:
        raise ValueError("V11 - V00 is zero, so the ratio is undefined")
    return 100.0 * ((v10 - v01) / denominator / nominal - 1.0)


def applied_results(samples):
    residual, errors = {}, {}
    for ratio in RATIOS:
        key = ratio_key(ratio)
        residual[key] = _find(samples, ratio=ratio, idle=1).vdiff_mv
        level = {(m, p): _find(samples, ratio=ratio, idle=0, main=m, post=p).vdiff_mv for m, p in APPLY_DATA[ratio]}
        if ratio == 1.0:
            level[1, 1], level[0, 1] = level[1, 0], level[0, 0]
        errors[key] = ratio_error(level[1, 0], level[0, 1], level[1, 1], level[0, 0], NOMINAL_RATIOS[ratio])
    one = {m: _find(samples, ratio=1.0, idle=0, main=m, post=0).vdiff_mv for m in (0, 1)}
    return residual, errors, one[1] - one[0]


def apply_codes(env, run, entry, folder=None):
    """The seed's codes on its transistors: parked residual, ratios, swing and comparator residual."""
    folder = Path(folder or run.folder / "applied")
    samples = run_driver(env, folder, run.netlist, apply_states(entry))
    residual, errors, swing = applied_results(samples)
    search = residual_search(run.params, code_of(entry, "cmptrim", "parked"))
    if search is None:
        return Applied(residual, errors, swing, run.params.comparator.offset_mv["parked"])
    flips, _ = run_searches(env, folder, run.netlist, [search])
    return Applied(residual, errors, swing, flips["residual"])


def residual_search(params, trim):
    """Flip search at the parked trim code; none at code 0, where the parked search of the seed is the answer."""
    if trim == 0:
        return None
    comparator = params.comparator
    return decks.Search("residual", comparator.common_mode_mv["parked"], trim=trim,
                        guess_mv=comparator.offset_mv["parked"] + comparator.trim.at(trim))


# MODEL AND RTL

def tb_run(arguments, log_path):
    command = [sys.executable, "-m", "tb.run", *map(str, arguments)]
    with open(log_path, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command[1:])} failed (exit {result.returncode}); see {log_path}")


def read_codes(path, count):
    path = Path(path)
    try:
        entries = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: no codes ({error})") from None
    if not isinstance(entries, list) or len(entries) != count:
        raise ValueError(f"{path}: expected a list of {count} entries")
    for entry in entries:
        if entry.get("state") not in ("RUN", "FAIL"):
            raise ValueError(f"{path}: entry for {entry.get('params')} has state {entry.get('state')!r}")
    return entries


def read_modes(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        return {name: int(data[name]) for name in ("idle_exit_bit_errors", "rate_change_bit_errors", "retrain_count")}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: no mode results ({error!r})") from None


# TABLE

def subset_mismatch_mv(driver, ratio):
    """Pad difference of each main subset against the post slices of the ratio, codes 0."""
    k = len(decks.TAP_SUBSETS[ratio][0])
    posts = sum(driver.post_ma[:k])
    return [driver.r_pad_ohm * (sum(driver.main_ma[s - 1] for s in subset) - posts)
            for subset in decks.TAP_SUBSETS[ratio]]


def reaches(params):
    driver, comparator = params.driver, params.comparator
    offset = min(min(abs(t.at(-31)), abs(t.at(31))) for t in driver.offset_parked.values())
    tap = min(abs(driver.tap.at(-31)), abs(driver.tap.at(31)))
    trim = min(abs(comparator.trim.at(-31)), abs(comparator.trim.at(31)))
    return offset, tap, trim


@dataclass
class Row:
    seed: int
    params: model.LaneParams
    entry: dict = None
    applied: Applied = None
    notes: list = field(default_factory=list)


def table(rows):
    keys = [ratio_key(r) for r in RATIOS]
    taps = [ratio_key(r) for r in TAP_RATIOS]
    head = ["seed", "raw offset mV (1/1.5/2/3)", "cmp offset mV (parked/1.5/2/3)",
            "subset mismatch mV mean,worst (1.5/2/3)", "codes offset | tap | cmptrim", "reach mV (offset/tap/trim)",
            "residual mV (1/1.5/2/3)", "ratio error % (1/1.5/2/3)", "cmp residual mV", "state"]
    lines = [" ; ".join(head)]
    for row in rows:
        driver, comparator = row.params.driver, row.params.comparator
        subsets = []
        for ratio in TAP_RATIOS:
            values = subset_mismatch_mv(driver, ratio)
            subsets.append(f"{sum(values) / len(values):+.2f},{max(values, key=abs):+.2f}")
        cells = [str(row.seed),
                 "/".join(f"{driver.parked_mv[k]:+.2f}" for k in keys),
                 "/".join(f"{comparator.offset_mv[k]:+.2f}" for k in ["parked", *taps]),
                 " ".join(subsets)]
        if row.entry:
            cells.append("/".join(str(row.entry["offset"][k]) for k in keys) + " | "
                         + "/".join(str(row.entry["tap"][k]) for k in taps) + " | "
                         + "/".join(str(row.entry["cmptrim"][k]) for k in ["parked", *taps]))
        else:
            cells.append("-")
        cells.append("/".join(f"{v:.1f}" for v in reaches(row.params)))
        if row.applied:
            cells.append("/".join(f"{row.applied.residual_mv[k]:+.2f}" for k in keys))
            cells.append("/".join(f"{row.applied.ratio_error_pct[k]:+.2f}" for k in keys))
            cells.append(f"{row.applied.comparator_residual_mv:+.2f}")
        else:
            cells += ["not applied", "not applied", "-"]
        cells.append(row.entry["state"] if row.entry else "-")
        lines.append(" ; ".join(cells))
    return lines


def match_codes(entries, paths):
    """Codes entries in the order of the parameter files, matched by path."""
    by_path = {}
    for entry in entries:
        try:
            by_path[Path(entry["params"]).resolve()] = entry
        except (KeyError, TypeError):
            raise ValueError(f"codes entry without a params path: {entry!r}") from None
    missing = [str(p) for p in paths if Path(p).resolve() not in by_path]
    if missing:
        raise ValueError(f"no codes for {', '.join(missing)}")
    return [by_path[Path(p).resolve()] for p in paths]
