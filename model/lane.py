from dataclasses import dataclass

import numpy as np

from model.params import CODE_LIMIT, POST_ENABLES, POST_SLICES, RATIOS, SLICES, ratio_key

NOISE_SEED = 20261219
WORD_BITS = 16
SWAP_STRAIGHT, SWAP_CROSSED, SWAP_SHORTED = 0, 1, 2

RATIO_OF_POST = {enables: ratio for ratio, enables in POST_ENABLES.items()}


# CODES

def signed_code(value):
    """Signed code of a 6-bit sign-magnitude bus value (bit 5 is the sign, 1 = negative)."""
    if not 0 <= value < 64:
        raise ValueError(f"bus value {value} does not fit 6 bits")
    magnitude = value & 0x1F
    return -magnitude if value & 0x20 else magnitude


def sign_magnitude(code):
    if not -CODE_LIMIT <= code <= CODE_LIMIT:
        raise ValueError(f"code {code} outside -{CODE_LIMIT}..{CODE_LIMIT}")
    return (0x20 | -code) if code < 0 else code


# ENABLES

def ratio_of(post):
    if post not in RATIO_OF_POST:
        raise ValueError(f"post enables {post:04b} are not a ratio setting")
    return RATIO_OF_POST[post]


def post_pairs(post):
    """1 for every enabled post pair of slices 9..12."""
    return [(post >> j) & 1 for j in range(POST_SLICES)]


def main_pairs(post, calmask):
    """1 for every enabled main pair of slices 1..12.

    A slice 9..12 whose post pair is enabled has its main pair off, and calmask[i] turns off the
    main pair of slice i+1.
    """
    first_shared = SLICES - POST_SLICES
    enabled = []
    for i in range(SLICES):
        taken_by_post = i >= first_shared and (post >> (i - first_shared)) & 1
        enabled.append(0 if taken_by_post or (calmask >> i) & 1 else 1)
    return enabled


def main_group(ratio):
    """Slices (1-based) that carry the main stream at a ratio with calmask 0."""
    return [i + 1 for i, on in enumerate(main_pairs(POST_ENABLES[float(ratio)], 0)) if on]


@dataclass(frozen=True)
class Controls:
    idle: int
    post: int           # post[3:0]
    calmask: int        # calmask[11:0]
    offset: int         # signed codes
    tap: int
    cmptrim: int
    swap: int           # cmpswap[1:0]
    main_bit: int = 1   # data bit on the main stream
    post_bit: int = 1   # data bit on the post stream, the main bit one UI earlier


class Lane:
    def __init__(self, params, seed=NOISE_SEED):
        self.params = params
        self.driver = params.driver
        self.comparator = params.comparator
        self.generator = np.random.default_rng(seed)

        keys = ["parked"] + [ratio_key(r) for r in RATIOS if r != 1.0]
        for table in ("offset_mv", "common_mode_mv"):
            missing = [k for k in keys if k not in getattr(self.comparator, table)]
            if missing:
                raise ValueError(f"comparator {table} lacks {', '.join(missing)}")
        points = sorted((float(self.comparator.common_mode_mv[k]), float(self.comparator.offset_mv[k]))
                        for k in keys)
        self.offset_points = points
        if not self.comparator.noise_mv_rms >= 0:
            raise ValueError(f"comparator noise {self.comparator.noise_mv_rms} must not be negative")

        self.idle_fell_ps = None
        self.half_changed_ps = None

    # PAD DIFFERENTIAL

    def parked_pad_mv(self, c):
        if c.calmask:
            raise ValueError("the parked pad offset is known with calmask 0 only")
        key = ratio_key(ratio_of(c.post))
        return self.driver.parked_mv[key] + self.driver.offset_parked[key].at(c.offset)

    def running_pad_mv(self, c):
        main_sign = 1 if c.main_bit else -1
        post_sign = 1 if c.post_bit else -1
        main_ma = sum(i * on for i, on in zip(self.driver.main_ma, main_pairs(c.post, c.calmask)))
        post_ma = sum(i * on for i, on in zip(self.driver.post_ma, post_pairs(c.post)))
        return (self.driver.r_pad_ohm * (main_sign * main_ma - post_sign * post_ma)
                + post_sign * self.driver.tap.at(c.tap)
                + self.driver.offset_running.at(c.offset))

    def pad_mv(self, c):
        return self.parked_pad_mv(c) if c.idle else self.running_pad_mv(c)

    # COMMON MODE

    def enabled_current_ma(self, c):
        main_ma = sum(i * on for i, on in zip(self.driver.main_ma, main_pairs(c.post, c.calmask)))
        post_ma = sum(i * on for i, on in zip(self.driver.post_ma, post_pairs(c.post)))
        return main_ma + post_ma

    def common_mode_mv(self, c):
        return 1000.0 * self.driver.vdd - self.driver.r_pad_ohm * self.enabled_current_ma(c) / 2

    # COMPARATOR

    def comparator_input_mv(self, c):
        if c.swap == SWAP_STRAIGHT:
            return self.pad_mv(c)
        if c.swap == SWAP_CROSSED:
            return -self.pad_mv(c)
        if c.swap == SWAP_SHORTED:
            return 0.0
        raise ValueError(f"cmpswap {c.swap:02b} is not a swap state")

    def comparator_offset_mv(self, common_mode_mv):
        """Offset linear in common mode between the measured points, held beyond the end points."""
        points = self.offset_points
        if common_mode_mv <= points[0][0]:
            return points[0][1]
        for (cm0, v0), (cm1, v1) in zip(points, points[1:]):
            if common_mode_mv <= cm1:
                return v0 if cm1 == cm0 else v0 + (v1 - v0) * (common_mode_mv - cm0) / (cm1 - cm0)
        return points[-1][1]

    def flip_point_mv(self, c):
        return self.comparator_offset_mv(self.common_mode_mv(c)) + self.comparator.trim.at(c.cmptrim)

    def decision(self, c, noise=True):
        sigma = self.comparator.noise_mv_rms if noise else 0.0
        return int(self.comparator_input_mv(c) + sigma * self.generator.standard_normal() > self.flip_point_mv(c))

    # RATIO

    def ratio_error(self, ratio, tap_code):
        """(a + b)/(a - b) against the nominal ratio, minus 1, with the tap current in b."""
        post = POST_ENABLES[float(ratio)]
        a = sum(i * on for i, on in zip(self.driver.main_ma, main_pairs(post, 0)))
        b = (sum(i * on for i, on in zip(self.driver.post_ma, post_pairs(post)))
             - self.driver.tap.at(tap_code) / self.driver.r_pad_ohm)
        return (a + b) / (a - b) / float(ratio) - 1

    # FAR END

    def timing(self):
        if self.params.timing is None:
            raise ValueError("the parameter file has no timing section")
        return self.params.timing

    def idle_changed(self, time_ps, idle):
        if not idle:
            self.idle_fell_ps = time_ps

    def half_changed(self, time_ps):
        self.half_changed_ps = time_ps

    def word_corrupted(self, time_ps, idle):
        timing = self.timing()
        waking = self.idle_fell_ps is not None and time_ps < self.idle_fell_ps + 1000 * timing.wake_ns
        settling = (self.half_changed_ps is not None
                    and time_ps < self.half_changed_ps + 1000 * timing.rate_settle_ns)
        return bool(idle) or waking or settling

    def far_end_word(self, time_ps, word, idle):
        """Word as the far end receives it when the lane captures it at time_ps.

        A parked driver, one still waking or a clock still settling delivers every bit inverted.
        """
        if self.word_corrupted(time_ps, idle):
            return word ^ ((1 << WORD_BITS) - 1)
        return word
