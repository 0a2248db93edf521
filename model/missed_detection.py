#!/usr/bin/env python3
"""Missed-detection and false-alarm rates of the preamble correlator against the chip
error rate, from the model bench's figures at one corner (make missed-detection).

Usage: missed_detection.py FIGURES [--out DIR] [--words N]
  FIGURES  the model bench's printed figures (lines `model.NAME = value` or `NAME = value`)
"""
import argparse
import csv
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import detection as d  # noqa: E402
from model import column  # noqa: E402

THRESHOLDS = (12, 13, 14)
CHIP_ERROR_RATES = (1e-3, 2e-3, 5e-3, 1e-2, 2e-2, 5e-2, 0.1, 0.2)
NEEDED = ("lsb_mv", "ktc_uv", "noise_uv", "trim_step_mv")
FIGURE_LINE = re.compile(r"^\s*(?:model\.)?([a-z0-9_]+)\s*=\s*(\S+)")


def read_figures(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file (run the model bench first: make bench B=model C=tt)")
    found = {}
    for line in path.read_text().splitlines():
        m = FIGURE_LINE.match(line)
        if m and m.group(1) in NEEDED:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"{path}: figure {m.group(1)} is not a number: {m.group(2)!r}")
    missing = [n for n in NEEDED if n not in found]
    if missing:
        raise ValueError(f"{path}: missing figures {', '.join(missing)}")
    if found["lsb_mv"] <= 0:
        raise ValueError(f"{path}: lsb_mv must be positive, got {found['lsb_mv']}")
    return found


def cm_sigma_rel():
    """sigma(dC/C) of one Cm, from the kit's figure that the model types in."""
    return column.CMIM_SIGMA_UM / math.sqrt(column.Column.cm_area_um2)


def errors_from(figures):
    lsb = figures["lsb_mv"] * 1e-3
    return d.Errors(ktc=figures["ktc_uv"] * 1e-6 / lsb, noise=figures["noise_uv"] * 1e-6 / lsb,
                    residual_max=figures["trim_step_mv"] * 1e-3 / lsb,
                    cap_rel_cm=cm_sigma_rel())


def raised(errors, p, threshold, words):
    """The error sources scaled up until the column causes 150 or more misses in `words`."""
    factor = 1.0
    while d.rates(errors.scaled(factor), p, threshold)["missed_column"] * words < 150:
        factor *= 1.25
        if factor > 1e4:
            raise ValueError("the column's errors cannot be raised to 100 events")
    return errors.scaled(factor), factor


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("figures")
    ap.add_argument("--out", default="build/missed-detection")
    ap.add_argument("--words", type=int, default=10 ** 6)
    args = ap.parse_args(argv)
    try:
        errors = errors_from(read_figures(args.figures))
    except ValueError as e:
        sys.exit(f"missed_detection: {e}")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # closed form, errors on and off
    with open(out / "rates.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["threshold", "chip_error_rate", "errors", "missed", "missed_channel",
                    "missed_column", "false_alarm", "false_alarm_channel", "false_alarm_column"])
        for threshold in THRESHOLDS:
            for p in CHIP_ERROR_RATES:
                for label, e in (("on", errors), ("off", d.Errors.off())):
                    r = d.rates(e, p, threshold)
                    w.writerow([threshold, p, label] + [f"{r[k]:.6e}" for k in
                               ("missed", "missed_channel", "missed_column", "false_alarm",
                                "false_alarm_channel", "false_alarm_column")])

    # Monte Carlo check with raised errors
    worst = 0.0
    with open(out / "check.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["threshold", "chip_error_rate", "error_factor", "words", "seed",
                    "channel_mc", "channel_closed", "column_mc", "column_closed", "worst_sigma"])
        seed = 1
        for threshold in THRESHOLDS:
            # where the channel's own misses reach 150 in the record
            checked = [p for p in CHIP_ERROR_RATES
                       if d.rates(d.Errors.off(), p, threshold)["missed"] * args.words >= 150]
            for p in checked[:3]:
                e, factor = raised(errors, p, threshold, args.words)
                r = d.rates(e, p, threshold)
                events, caused = d.simulate(e, p, threshold, args.words, seed)
                channel = r["missed"] - r["missed_column"]
                pairs = ((events - caused, channel * args.words),
                         (caused, r["missed_column"] * args.words))
                sig = max(abs(n - x) / math.sqrt(x) for n, x in pairs)
                worst = max(worst, sig)
                w.writerow([threshold, p, f"{factor:.4g}", args.words, seed, events - caused,
                            f"{pairs[0][1]:.1f}", caused, f"{pairs[1][1]:.1f}", f"{sig:.2f}"])
                seed += 1

    print(f"missed_detection: errors in LSB: kT/C {errors.ktc:.4g}, comparator noise "
          f"{errors.noise:.4g} (estimate), residual up to {errors.residual_max:.4g}, "
          f"Cm mismatch {errors.cap_rel_cm:.4g}")
    print(f"missed_detection: wrote {out / 'rates.csv'} and {out / 'check.csv'}; "
          f"Monte Carlo against the closed form, worst {worst:.2f} sigma")
    if worst > 4:
        sys.exit("missed_detection: the Monte Carlo disagrees with the closed form by over 4 sigma")


if __name__ == "__main__":
    main()
