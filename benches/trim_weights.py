"""The comparator's trim code measured by its bit weights.

The offset is bisected at code 0, at each single-bit code and at the full code. The bank
is not quite linear: the offset falls faster as the code rises. So the offset is taken as
a quadratic in the code's weight x, off = off(0) - x - q x^2, where x is the sum of the
weights of the code's bits. Each single-bit code gives its bit's weight for a given q, and
the full code fixes q. The steps from one code to the next follow for every code.

A step turns on the bit above the code's trailing ones and turns those off (its carry).
The bank's bits do not add exactly, so for each carry the pair with the largest step is
bisected again, and every step of that carry is scaled by the bisected pair's ratio to its
prediction.
"""
import math
import re

from measure import MeasureError


def _single_weights(offset_zero, offset_single, curvature):
    out = []
    for offset in offset_single:
        fall = offset_zero - offset
        if not fall > 0:
            raise MeasureError(f"a single-bit code does not lower the offset ({fall:g})")
        if abs(curvature) < 1e-15:
            out.append(fall)
        else:
            out.append((math.sqrt(1 + 4 * curvature * fall) - 1) / (2 * curvature))
    return out


def weights(offset_zero, offset_single, offset_full):
    """Bit weights (LSB first), the curvature q and the linear sum's error against the span (%)."""
    if len(offset_single) < 2:
        raise MeasureError("fewer than two single-bit offsets")
    span = offset_zero - offset_full
    if not span > 0:
        raise MeasureError(f"the offset does not fall from code 0 to the full code ({span:g})")
    linear = _single_weights(offset_zero, offset_single, 0.0)

    def excess(curvature):
        x = sum(_single_weights(offset_zero, offset_single, curvature))
        return x + curvature * x * x - span

    # q is found by bisection between the most negative curvature the square roots allow
    # and a curvature that doubles the span of the largest weight
    low = -0.999 / (4 * max(linear))
    high = 1.0 / max(linear)
    if excess(low) * excess(high) > 0:
        raise MeasureError("the span from code 0 to the full code is beyond a quadratic bank")
    for _ in range(200):
        middle = (low + high) / 2
        if excess(low) * excess(middle) <= 0:
            high = middle
        else:
            low = middle
    curvature = (low + high) / 2
    return (_single_weights(offset_zero, offset_single, curvature), curvature,
            100 * (sum(linear) - span) / span)


def offsets(offset_zero, bit_weights, curvature=0.0):
    """Offset at every code."""
    out = []
    for code in range(1 << len(bit_weights)):
        x = sum(w for k, w in enumerate(bit_weights) if (code >> k) & 1)
        out.append(offset_zero - x - curvature * x * x)
    return out


def steps(code_offsets):
    """Step from each code to the next (positive while the offset falls)."""
    return [code_offsets[c] - code_offsets[c + 1] for c in range(len(code_offsets) - 1)]


def carry(code):
    """The bit that the step from code to code + 1 turns on."""
    bit = 0
    while (code >> bit) & 1:
        bit += 1
    return bit


def worst(step_list):
    """Codes at which the largest and the smallest step start (the first of equals)."""
    largest = max(range(len(step_list)), key=lambda c: (step_list[c], -c))
    smallest = min(range(len(step_list)), key=lambda c: (step_list[c], c))
    return largest, smallest


def pairs_to_confirm(step_list):
    """For each carry, the code whose step is the largest of that carry."""
    out = {}
    for code, step in enumerate(step_list):
        bit = carry(code)
        if bit not in out or step > step_list[out[bit]]:
            out[bit] = code
    return out


def corrected(step_list, ratios):
    """Every step scaled by its carry's ratio of bisected to predicted step."""
    return [step * ratios[carry(code)] for code, step in enumerate(step_list)]


def half_unit_budget(step_list, limit):
    """Bounds on the lowest bit's step that keep every step within limit and above zero:
    the largest step of the upper bits alone (two steps a pair of codes) less the limit,
    up to their smallest step."""
    upper = [step_list[c] + step_list[c + 1] for c in range(0, len(step_list) - 1, 2)]
    return max(upper) - limit, min(upper)


def parse(text, names):
    """Figures `name = number` from a simulator's log, each exactly once; a bisection that
    ended at an end of its span is named in an `edge_NAME = 1` line and fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if name.startswith("edge_"):
            try:
                at_edge = float(value) != 0
            except ValueError:
                raise MeasureError(f"{name}: not a number: {value}")
            if at_edge:
                raise MeasureError(f"bisection {name[5:]} ended at an end of its span")
            continue
        if name in names:
            if name in found:
                raise MeasureError(f"{name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise MeasureError(f"{name}: not a number: {value}")
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return found
