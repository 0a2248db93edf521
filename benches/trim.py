#!/usr/bin/env python3
"""trim bench: the comparator's trim code measured by its bit weights (R27).

A command bench, run by signoff once a corner. Its decks are the comparator's surroundings
(benches/comparator_io.sp) with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The offset is
bisected at code 0 and at the full code, then at each single-bit code about the offset that
a binary bank would give there; every step follows from the bit weights and the bank's
curvature (benches/trim_weights.py). For each carry, the pair of codes with the largest
step is bisected again and that carry's steps are scaled by it. A trial fires the
comparator twice and keeps the second decision.

Figures (mV unless named otherwise)
  step_mv         the largest step
  min_step_mv     the smallest step (above zero: monotonic)
  range_mv        half the span of offset from code 0 to the full code
  weight<k>_mv    bit k's weight; curvature_per_mv, the bank's q
  linear_sum_error_pct    the single-bit weights' plain sum against the span
  carry<k>_error_pct      bisected against predicted step, largest step of carry k
  half_unit_low_mv, half_unit_high_mv   the bounds on bit 0's step that would keep every
                  step within 4 mV and above zero, beside half_unit_mv, bit 0's largest step
"""
import math
import os
import pathlib
import re
import subprocess
import sys

import trim_weights as tw
from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
BITS = 6
FULL = (1 << BITS) - 1
STEP_LIMIT = 4.0          # mV, the trim_step row
RESOLUTION = 0.025        # mV, the bisections' last interval at most
WIDE_SPAN = 200.0         # mV either way, codes 0 and FULL
CONFIRM_SPAN = 4.0        # mV either way about the weights' prediction
# Two firings with a 50 ps bound on the time step: the step 31 to 32 at ff_pass_wcs came
# out 0.03 mV above three firings at 10 ps, in a third of the time (design notes)
TRIAL = "tran 50p 10.2n"


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"trim: environment variable {name} is not set (run through signoff)")
    return value


def bisection_steps(span):
    return max(1, math.ceil(math.log2(2 * span / RESOLUTION)))


def deck(header, netlist, jobs):
    """A deck that bisects the offset at each job's code: (name, code, centre mV, span mV)."""
    lines = ["trim bench: offset by bisection at chosen trim codes",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'benches' / 'comparator_io.sp'}",
             ".save v(out)", ".control", "set noaskquit",
             "let vd = @vsup[dc]", "let hv = vd/2", "let vc0 = @vvcm[dc]"]
    # vectors made before the first analysis outlive every transient's plot
    lines += [f"let {name} = 0" for name in "xlo xhi xlo0 xhi0 xm vx o e res s".split()]
    for name, code, centre, span in jobs:
        for k in range(BITS):
            # the pin is the inverse of its source
            lines += [f"let s = vd*{1 - ((code >> k) & 1)}", f"alter vt{k} dc = $&s"]
        # x = inp - inn; the offset is -x at the trip point
        lines += [f"let xlo0 = {-(centre + span) / 1000:.9g}", f"let xhi0 = {-(centre - span) / 1000:.9g}",
                  "let xlo = xlo0", "let xhi = xhi0", f"repeat {bisection_steps(span)}",
                  "let xm = (xlo + xhi)/2", "let vx = vc0 + xm", "alter vcol dc = $&vx",
                  TRIAL, "let o = v(out)[length(v(out))-1]",
                  "if o gt hv", "let xhi = xm", "else", "let xlo = xm", "end", "end",
                  "let e = (xlo le xlo0) + (xhi ge xhi0)", f"echo \"edge_{name} = $&e\"",
                  "let res = -1000*(xlo + xhi)/2", f"echo \"{name} = $&res\""]
    lines += ["rusage all", "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def run(workdir, tag, header, netlist, jobs):
    """Bisect the offsets of jobs in one ngspice run; {name: offset in mV}."""
    path = workdir / f"trim_{tag}.sp"
    path.write_text(deck(header, netlist, jobs))
    log = workdir / f"trim_{tag}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT, timeout=3600)
    text = log.read_text()
    errors = [l for l in text.splitlines() if re.search(r"\berror\b|failed", l, re.I)]
    if result.returncode != 0 or errors:
        detail = "\n  ".join(errors[:10])
        raise MeasureError(f"ngspice failed (exit {result.returncode}); see {log}\n  {detail}")
    return tw.parse(text, [job[0] for job in jobs])


def name(code):
    return f"offset_code{code}_mv"


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    workdir = pathlib.Path(env("SIGNOFF_DIR"))
    figures = {}

    # CODE 0 AND THE FULL CODE
    ends = run(workdir, "ends", header, netlist,
               [(name(0), 0, 0.0, WIDE_SPAN), (name(FULL), FULL, 0.0, WIDE_SPAN)])
    off_zero, off_full = ends[name(0)], ends[name(FULL)]
    figures.update(ends)

    # SINGLE-BIT CODES, about a binary bank's offset
    unit = (off_zero - off_full) / FULL
    jobs = []
    for k in range(BITS):
        weight = unit * (1 << k)
        jobs.append((name(1 << k), 1 << k, off_zero - weight, 3.0 + 0.25 * abs(weight)))
    single = run(workdir, "bits", header, netlist, jobs)
    figures.update(single)
    bit_weights, curvature, sum_error = tw.weights(
        off_zero, [single[name(1 << k)] for k in range(BITS)], off_full)

    # EVERY STEP FROM THE WEIGHTS, EACH CARRY'S LARGEST BISECTED
    code_offsets = tw.offsets(off_zero, bit_weights, curvature)
    predicted = tw.steps(code_offsets)
    confirm = tw.pairs_to_confirm(predicted)
    bisected = {0: off_zero, FULL: off_full, **{1 << k: single[name(1 << k)] for k in range(BITS)}}
    codes = sorted({c + d for c in confirm.values() for d in (0, 1)} - set(bisected))
    if codes:
        again = run(workdir, "pairs", header, netlist,
                    [(name(c), c, code_offsets[c], CONFIRM_SPAN) for c in codes])
        figures.update(again)
        bisected.update({c: again[name(c)] for c in codes})
    ratios = {}
    for bit, code in confirm.items():
        ratios[bit] = (bisected[code] - bisected[code + 1]) / predicted[code]
        figures[f"carry{bit}_error_pct"] = 100 * (ratios[bit] - 1)
    step_list = tw.corrected(predicted, ratios)
    largest, smallest = tw.worst(step_list)

    low, high = tw.half_unit_budget(step_list, STEP_LIMIT)
    for k, w in enumerate(bit_weights):
        figures[f"weight{k}_mv"] = w
    figures.update({
        "curvature_per_mv": curvature, "linear_sum_error_pct": sum_error,
        "step_max_code": largest, "step_min_code": smallest,
        "step_mv": step_list[largest], "min_step_mv": step_list[smallest],
        "range_mv": (off_zero - off_full) / 2,
        "half_unit_mv": max(step_list[0::2]), "half_unit_low_mv": low, "half_unit_high_mv": high,
    })
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"trim: {error}")
