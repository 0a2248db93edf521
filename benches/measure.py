"""Measurements of the column benches, from the waveforms a deck writes.

The decks write their few saved vectors with ngspice's wrdata (one time column,
vector names on the first line); these functions turn them into figures. Every
function raises MeasureError on input it cannot judge (a missing file or column,
a garbled line, a time outside the record): a figure is never made up.
"""
import math
import pathlib

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, required=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first line is not a wrdata header with a time column")
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{k}: {len(parts)} fields where the header has {len(names)}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise MeasureError(f"{path}:{k}: not a number: {line.strip()[:60]}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time does not increase")
    out = {n: data[:, i] for i, n in enumerate(names)}
    for r in required:
        if r not in out:
            raise MeasureError(f"{path}: no column {r}")
    return out


def at(t, y, ts):
    """y at time ts, linearly interpolated; ts must lie inside the record."""
    if ts < t[0] or ts > t[-1]:
        raise MeasureError(f"time {ts:.4e} s outside the record {t[0]:.4e}..{t[-1]:.4e} s")
    return float(np.interp(ts, t, y))


def integral(t, y, ta, tb):
    """Trapezoidal integral of y from ta to tb (inside the record)."""
    if not (t[0] <= ta < tb <= t[-1]):
        raise MeasureError(f"integral {ta:.4e}..{tb:.4e} s outside the record")
    inside = (t > ta) & (t < tb)
    ts = np.concatenate(([ta], t[inside], [tb]))
    ys = np.concatenate(([at(t, y, ta)], y[inside], [at(t, y, tb)]))
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)))


def first_rise(t, y, level, after=None):
    """First time after `after` at which y rises through level (interpolated)."""
    start = 0 if after is None else int(np.searchsorted(t, after))
    for i in range(max(start, 1), len(t)):
        if y[i - 1] < level <= y[i]:
            return float(t[i - 1] + (level - y[i - 1]) * (t[i] - t[i - 1]) / (y[i] - y[i - 1]))
    raise MeasureError(f"no rise through {level:g} after {after}")


def word(bits, threshold):
    """Integer from a list of bit levels, LSB first."""
    return sum((1 << k) for k, b in enumerate(bits) if b > threshold)


def worst_code_error(codes, counts, missing=31):
    """Worst |code - count|; a missing code (None) counts as `missing` LSB."""
    if len(codes) != len(counts) or not codes:
        raise MeasureError("codes and counts differ in length or are empty")
    return max(missing if c is None else abs(c - n) for c, n in zip(codes, counts))


def settling_time(t, y, t_edge, final, band):
    """Time from t_edge until y stays within +-band of final for the rest of the record."""
    if band <= 0:
        raise MeasureError("settling band must be positive")
    if not (t[0] <= t_edge <= t[-1]):
        raise MeasureError("edge outside the record")
    outside = np.abs(y - final) > band
    idx = np.nonzero(outside & (t >= t_edge))[0]
    if len(idx) == 0:
        return 0.0
    i = idx[-1]
    if i == len(t) - 1:
        raise MeasureError("the waveform has not settled by the end of the record")
    # interpolate the last exit from the band between samples i and i + 1
    y0, y1 = y[i] - final, y[i + 1] - final
    edge = band if y0 > 0 else -band
    frac = (y0 - edge) / (y0 - y1) if y0 != y1 else 0.0
    return float(t[i] + frac * (t[i + 1] - t[i]) - t_edge)


def fmt(name, value):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        raise MeasureError(f"figure {name} has no value")
    return f"{name} = {value:.6g}"
