"""Missed detection and false alarm of the preamble correlator, from the column's model.

A preamble word is 16 chips, scored by one column whose weights are the expected chips:
the count is 16 minus the chip errors. A word is detected when its code reaches the
threshold. Random data (no preamble) gives a count of Binomial(16, 1/2).

The closed form follows one conversion through the SAR's five decisions. Errors split
into a part common to all five (kT/C sampled when colsw opens, and the array's unit
mismatch for that count), a part drawn anew at every decision (comparator noise, and the
trial word's DAC mismatch, taken as independent from decision to decision), and the
residual offset left by the start-up search, uniform on (0, one trim step]. The common
part and the residual are integrated by quadrature; everything is in LSB.
"""
import functools
import math
from dataclasses import dataclass

import numpy as np

ROWS = 16
BITS = 5
DAC_CM = (2, 4, 8, 16, 32)        # bit k: 2^k Cu = 2^(k+1) Cm
CU_CM = 2

_HERMITE = np.polynomial.hermite_e.hermegauss(48)
_LEGENDRE = np.polynomial.legendre.leggauss(16)


@dataclass(frozen=True)
class Errors:
    """The column's error sources, in LSB, for one corner."""
    ktc: float              # rms, common to the five decisions
    noise: float            # rms per decision
    residual_max: float     # one trim step
    cap_rel_cm: float       # sigma(dC/C) of one Cm

    def __post_init__(self):
        for name in ("ktc", "noise", "residual_max", "cap_rel_cm"):
            value = getattr(self, name)
            if not (value >= 0 and math.isfinite(value)):
                raise ValueError(f"error source {name} must be finite and >= 0, got {value!r}")

    @classmethod
    def off(cls):
        return cls(0.0, 0.0, 0.0, 0.0)

    def scaled(self, factor):
        return Errors(self.ktc * factor, self.noise * factor, self.residual_max,
                      self.cap_rel_cm * factor)

    def is_off(self):
        return self.ktc == self.noise == self.residual_max == self.cap_rel_cm == 0

    def common_sigma(self, count):
        """kT/C and the mismatch of the count's Cu units (each 2 Cm), in LSB."""
        array = self.cap_rel_cm * math.sqrt(CU_CM * count) / CU_CM
        return math.hypot(self.ktc, array)

    def decision_sigma(self, word):
        """Comparator noise and the trial word's DAC mismatch, in LSB."""
        cm = sum(DAC_CM[k] for k in range(BITS) if word >> k & 1)
        return math.hypot(self.noise, self.cap_rel_cm * math.sqrt(cm) / CU_CM)


def _upper(x):
    """P(N(0,1) > x), elementwise, accurate in the far tails."""
    return np.vectorize(lambda v: 0.5 * math.erfc(v / math.sqrt(2)))(x)


def code_probabilities(errors, count):
    """P(code = n | count) for n = 0..31, as an array of 32.

    col - VCM after compute is (count + 1/2) LSB plus the common error g; trial word w
    takes w LSB off, and the comparator returns 1 when col - VCM + residual + noise > 0.
    """
    if not 0 <= count <= ROWS:
        raise ValueError(f"count must be 0..{ROWS}, got {count}")
    if errors.is_off():
        p = np.zeros(2 ** BITS)
        p[count] = 1.0
        return p

    x, wx = _HERMITE
    sigma_g = errors.common_sigma(count)
    g = x * sigma_g if sigma_g > 0 else np.zeros(1)
    wg = wx / wx.sum() if sigma_g > 0 else np.ones(1)
    if errors.residual_max > 0:
        u, wu = _LEGENDRE
        r = (u + 1) / 2 * errors.residual_max
        wr = wu / wu.sum()
    else:
        r, wr = np.zeros(1), np.ones(1)

    level = count + 0.5 + g[:, None] + r[None, :]          # before the trials
    weight = wg[:, None] * wr[None, :]
    paths = {0: np.ones_like(level)}                         # decided bits -> probability
    for k in reversed(range(BITS)):
        nxt = {}
        for decided, p in paths.items():
            word = decided | 1 << k
            sigma = errors.decision_sigma(word)
            margin = level - word
            if sigma > 0:
                p_one = _upper(-margin / sigma)
            else:
                p_one = (margin > 0).astype(float)
            nxt[word] = nxt.get(word, 0) + p * p_one
            nxt[decided] = nxt.get(decided, 0) + p * (1 - p_one)
        paths = nxt

    out = np.zeros(2 ** BITS)
    for code, p in paths.items():
        out[code] = float((p * weight).sum())
    return out


@functools.lru_cache(maxsize=64)
def code_table(errors):
    """P(code | count) for counts 0..16 (rows) and codes 0..31; it depends on the errors
    alone, so the sweeps over chip error rate and threshold share it."""
    table = np.array([code_probabilities(errors, c) for c in range(ROWS + 1)])
    table.flags.writeable = False
    return table


def binomial(n, p):
    """P(k) for k = 0..n."""
    return np.array([math.comb(n, k) * p ** k * (1 - p) ** (n - k) for k in range(n + 1)])


def rates(errors, chip_error_rate, threshold):
    """Missed-detection and false-alarm rates, the channel's alone, and those the column
    caused (the count on the other side of the threshold from the code).

    The column's part is summed on its own, so that it shows even where the channel's
    rate is many orders larger.
    """
    if not 0 < threshold <= 2 ** BITS - 1:
        raise ValueError(f"threshold must be 1..31, got {threshold}")
    if not 0 <= chip_error_rate <= 1:
        raise ValueError(f"chip error rate must be 0..1, got {chip_error_rate}")
    table = code_table(errors)
    below = table[:, :threshold].sum(axis=1)
    at_or_above = table[:, threshold:].sum(axis=1)
    counts = np.arange(ROWS + 1)

    miss_weight = binomial(ROWS, chip_error_rate)[::-1]      # count = 16 - errors
    fa_weight = binomial(ROWS, 0.5)
    channel_miss = float(miss_weight[counts < threshold].sum())
    channel_fa = float(fa_weight[counts >= threshold].sum())
    column_miss = float((miss_weight * below)[counts >= threshold].sum())
    column_fa = float((fa_weight * at_or_above)[counts < threshold].sum())
    return {
        "missed": float((miss_weight * below).sum()),
        "missed_channel": channel_miss,
        "missed_column": column_miss,
        "false_alarm": float((fa_weight * at_or_above).sum()),
        "false_alarm_channel": channel_fa,
        "false_alarm_column": column_fa,
    }


def simulate(errors, chip_error_rate, threshold, words, seed, preamble=True):
    """Monte Carlo over `words` words: the number of misses (or false alarms) and of those
    that the column caused (the count was on the other side of the threshold)."""
    rng = np.random.default_rng(seed)
    if preamble:
        count = ROWS - rng.binomial(ROWS, chip_error_rate, words)
    else:
        count = rng.binomial(ROWS, 0.5, words)

    common = np.array([errors.common_sigma(c) for c in range(ROWS + 1)])[count]
    level = count + 0.5 + rng.standard_normal(words) * common
    level += rng.uniform(0, errors.residual_max, words)
    decision = np.array([errors.decision_sigma(w) for w in range(2 ** BITS)])
    code = np.zeros(words, dtype=np.int64)
    for k in reversed(range(BITS)):
        word = code | 1 << k
        sigma = decision[word]
        keep = level - word + rng.standard_normal(words) * sigma > 0
        code = np.where(keep, word, code)

    if preamble:
        event = code < threshold
        caused = event & (count >= threshold)
    else:
        event = code >= threshold
        caused = event & (count < threshold)
    return int(event.sum()), int(caused.sum())
