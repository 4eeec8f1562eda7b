from dataclasses import dataclass, field, replace

from model.lane import SWAP_CROSSED, SWAP_SHORTED, SWAP_STRAIGHT, Controls, main_group, ratio_of
from model.params import CODE_LIMIT, POST_ENABLES, TAP_RATIOS

STROBES = 8
MAJORITY = 5            # ones out of eight for a decision of 1, a tie decides 0
WORD_BITS = 16


# PRBS STREAMS

# Length -> (a, b) of out[n] = out[n-a] ^ out[n-b]: x^7 + x^6 + 1, x^15 + x^14 + 1, x^31 + x^28 + 1
PATTERNS = {7: (7, 6), 15: (15, 14), 31: (31, 28)}


def word_bits(words):
    """Bit stream of 16-bit words, bit 0 of each word first."""
    return [(word >> k) & 1 for word in words for k in range(WORD_BITS)]


def prbs_errors(bits, length):
    """Bits that differ from the PRBS of this length locked on the stream's last bits.

    The reference runs backward from the end (out[n-a] = out[n] ^ out[n-b]), so the first bits of
    the stream are checked too. A stream that ends in a run of zeros as long as the register, which
    the sequence never holds, counts every bit as an error.
    """
    if length not in PATTERNS:
        raise ValueError(f"no PRBS of length {length}")
    a, b = PATTERNS[length]
    bits = [int(bit) for bit in bits]
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("a PRBS stream holds only 0 and 1")
    count = len(bits)
    if count < 2 * a:
        raise ValueError(f"{count} bits are too few to check PRBS{length}")
    if not any(bits[-a:]):
        return count
    reference = list(bits)
    for n in range(count - 1, a - 1, -1):
        reference[n - a] = reference[n] ^ reference[n - b]
    return sum(bit != expected for bit, expected in zip(bits, reference))


def prbs7_errors(bits):
    return prbs_errors(bits, 7)


def relock_word(words, length):
    """Index of the first word from which the words follow the PRBS to the end, or None."""
    a, _ = PATTERNS[length]
    for first in range(len(words)):
        remaining = words[first:]
        if WORD_BITS * len(remaining) < 2 * a:
            break
        if prbs_errors(word_bits(remaining), length) == 0:
            return first
    return None


# DECISIONS AND SEARCHES

@dataclass
class Decision:
    controls: Controls
    ones: int = 0
    strobes: int = 0

    @property
    def value(self):
        return int(self.ones >= MAJORITY)


def setting(c):
    return (c.idle, c.post, c.calmask, c.offset, c.tap, c.cmptrim, c.swap)


def group_decisions(strobes):
    """Majority decisions from (controls, cmpout) strobes, each of 8 strobes at one setting."""
    decisions = []
    for controls, out in strobes:
        last = decisions[-1] if decisions else None
        if last is None or last.strobes == STROBES or setting(last.controls) != setting(controls):
            last = Decision(controls)
            decisions.append(last)
        last.ones += out
        last.strobes += 1
    return decisions


@dataclass
class Search:
    kind: str            # 'trim', 'offset' or 'tap'
    idle: int
    ratio: float
    swap: int
    calmask: int
    codes: list = field(default_factory=list)
    decisions: list = field(default_factory=list)

    @property
    def found(self):
        ends = dict(zip(self.codes, self.decisions))
        return -CODE_LIMIT in ends and CODE_LIMIT in ends and ends[-CODE_LIMIT] != ends[CODE_LIMIT]

    @property
    def flip(self):
        """Lowest code tried that decides like the +31 end: the bisection's final high code."""
        if not self.found:
            return None
        high = dict(zip(self.codes, self.decisions))[CODE_LIMIT]
        return min(code for code, d in zip(self.codes, self.decisions) if d == high)


def search_kind(c):
    if c.swap == SWAP_SHORTED:
        return "trim", "cmptrim"
    return ("offset", "offset") if c.idle else ("tap", "tap")


def group_searches(decisions):
    searches = []
    for decision in decisions:
        c = decision.controls
        kind, code_name = search_kind(c)
        key = (kind, c.idle, ratio_of(c.post), c.swap, c.calmask)
        last = searches[-1] if searches else None
        if last is None or (last.kind, last.idle, last.ratio, last.swap, last.calmask) != key:
            last = Search(*key)
            searches.append(last)
        last.codes.append(getattr(c, code_name))
        last.decisions.append(decision.value)
    return searches


def mean_code(total, count):
    """Sum over count, rounded once toward minus infinity."""
    return total // count


def codes_from_searches(searches):
    """Codes that the calibration must store, rebuilt from its own searches."""
    codes = {"cmptrim": {}, "offset": {}, "tap": {}}
    sums = {}
    for s in searches:
        if s.flip is None:
            continue
        if s.kind == "trim":
            codes["cmptrim"]["parked" if s.idle else f"{s.ratio:g}"] = s.flip
        else:
            total, count = sums.get((s.kind, s.ratio), (0, 0))
            sums[(s.kind, s.ratio)] = (total + s.flip, count + 1)
    for (kind, ratio), (total, count) in sums.items():
        codes[kind][f"{ratio:g}"] = mean_code(total, count)
    return codes


# REFERENCE CALIBRATION

def subsets(ratio):
    k = {1.5: 2, 2.0: 3, 3.0: 4}[float(ratio)]
    group = main_group(ratio)
    return [group[i:i + k] for i in range(0, len(group), k)]


def subset_calmask(slices):
    return 0xFFF & ~sum(1 << (i - 1) for i in slices)


def reference_flip(lane, controls_at):
    codes = range(-CODE_LIMIT, CODE_LIMIT + 1)
    decide = [lane.decision(controls_at(code), noise=False) for code in codes]
    if decide[0] == decide[-1]:
        return None
    return min(code for code, d in zip(codes, decide) if d == decide[-1])


def reference_codes(lane):
    """Noise-free calibration of the model by the same steps as the logic, or None where a step fails."""
    parked = Controls(idle=1, post=0, calmask=0, offset=0, tap=0, cmptrim=0, swap=SWAP_SHORTED)
    trim = reference_flip(lane, lambda code: replace(parked, cmptrim=code))
    codes = {"cmptrim": {"parked": trim}, "offset": {}, "tap": {}}
    if trim is None:
        return codes

    for ratio, post in POST_ENABLES.items():
        flips = [reference_flip(lane, lambda code: Controls(1, post, 0, code, 0, trim, swap))
                 for swap in (SWAP_STRAIGHT, SWAP_CROSSED)]
        if None in flips:
            return codes
        codes["offset"][f"{ratio:g}"] = mean_code(sum(flips), 2)

    for ratio in TAP_RATIOS:
        post, offset = POST_ENABLES[ratio], codes["offset"][f"{ratio:g}"]
        first = subset_calmask(subsets(ratio)[0])
        retrim = reference_flip(lane, lambda code: Controls(0, post, first, offset, 0, code, SWAP_SHORTED))
        if retrim is None:
            return codes
        codes["cmptrim"][f"{ratio:g}"] = retrim
        flips = [reference_flip(lane, lambda code: Controls(0, post, subset_calmask(s), offset, code, retrim, swap))
                 for s in subsets(ratio) for swap in (SWAP_STRAIGHT, SWAP_CROSSED)]
        if None in flips:
            return codes
        codes["tap"][f"{ratio:g}"] = mean_code(sum(flips), len(flips))
    return codes
