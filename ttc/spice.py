"""Running ngspice for the TTC tool: one batch run in a work folder, with its
errors read from the log (ngspice often exits 0 after an error)."""

from __future__ import annotations

import os
import re
import shutil
import subprocess

import numpy as np


class SpiceError(Exception):
    """ngspice failed, stopped early or wrote no usable output."""

    def __init__(self, msg: str, log: str | None = None):
        super().__init__(msg)
        self.msg = msg
        self.log = log


# Lines of the ngspice log that mean the run cannot be trusted.
_FATAL = [
    re.compile(p, re.I)
    for p in (
        r"^\s*error\b",
        r"\berror:",
        r"fatal error",
        r"can't find model",
        r"could not find",
        r"unknown subckt",
        r"unknown model",
        r"unknown parameter",
        r"no such vector",
        r"no such device",
        r"gmin stepping failed",
        r"source stepping failed",
        r"transient op started",
        r"singular matrix",
        r"iteration limit reached",
        r"timestep too small",
        r"simulation interrupted",
        r"undefined parameter",
        r"unable to",
        r"bad syntax",
        r"syntax error",
        r"matrix is singular",
        r"aborted",
        r"not available",
    )
]
# Messages that contain a fatal word but are harmless.
_HARMLESS = [re.compile(p, re.I) for p in (r"^\s*note:", r"no compatibility mode")]

DONE_MARK = "ttc_done"

_LINE_NO = re.compile(r"netlist line no\.\s*(\d+)", re.I)


def _first_fatal(text: str, deck: str = "") -> str | None:
    lines = text.splitlines()
    for k, ln in enumerate(lines):
        if any(p.search(ln) for p in _HARMLESS):
            continue
        if any(p.search(ln) for p in _FATAL):
            msg = ln.strip()
            # ngspice puts the offending line on the next line, indented, or
            # names its number in the deck a few lines before
            if k + 1 < len(lines) and lines[k + 1].startswith(" ") and lines[k + 1].strip():
                return msg + " | " + lines[k + 1].strip()
            cards = deck.splitlines()
            before = [b.strip() for b in lines[max(0, k - 8):k] if b.strip()][-4:]
            for j in range(len(before) - 1, -1, -1):
                m = _LINE_NO.search(before[j])
                if m and 0 < int(m.group(1)) <= len(cards):
                    if re.search(r"fatal error", msg, re.I) and j + 1 < len(before):
                        msg = before[j + 1]  # ngspice's own complaint beats its exit line
                    return msg + " | " + cards[int(m.group(1)) - 1].strip()
            return msg
    return None


def ngspice_path() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice not found on PATH")
    return exe


def run(deck: str, workdir: str, name: str, timeout_s: float = 600.0) -> str:
    """Write deck to workdir/name.sp, run ngspice -b there; return its log."""
    exe = ngspice_path()
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as fh:
        fh.write(deck)
    try:
        proc = subprocess.run(
            [exe, "-b", name + ".sp"], cwd=workdir, capture_output=True, text=True,
            timeout=timeout_s, stdin=subprocess.DEVNULL,
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish within {timeout_s:.0f} s ({path})") from None
    log = proc.stdout + "\n" + proc.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as fh:
        fh.write(log)
    logpath = os.path.join(workdir, name + ".log")
    fatal = _first_fatal(log, deck)
    if fatal is not None:
        if re.search(r"singular matrix|gmin stepping|source stepping|transient op", fatal, re.I):
            fatal += " (a node without a DC path? see --rshunt)"
        raise SpiceError(f"ngspice: {fatal}", logpath)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited with code {proc.returncode} (a crash?)", logpath)
    if DONE_MARK not in proc.stdout:
        raise SpiceError("ngspice stopped before the end of its control script (a crash?)", logpath)
    return log


def read_rows(path: str, nvec_per_row: list[int]) -> list[np.ndarray]:
    """Read a wrdata file written with appendwrite: one row per wrdata call,
    each vector as (scale, real, imag).  Returns complex arrays, one per row."""
    if not os.path.isfile(path):
        raise SpiceError(f"ngspice wrote no output file {path}")
    with open(path) as fh:
        raw = [ln for ln in fh.read().splitlines() if ln.strip()]
    if len(raw) != len(nvec_per_row):
        raise SpiceError(f"{path}: {len(raw)} rows where {len(nvec_per_row)} were expected")
    out = []
    for k, (ln, n) in enumerate(zip(raw, nvec_per_row)):
        try:
            vals = np.array([float(x) for x in ln.split()])
        except ValueError:
            raise SpiceError(f"{path}: row {k + 1} is not numeric") from None
        if vals.size != 3 * n:
            raise SpiceError(f"{path}: row {k + 1} has {vals.size} numbers where {3 * n} were expected")
        if not np.all(np.isfinite(vals)):
            raise SpiceError(f"{path}: row {k + 1} holds a non-finite value")
        v = vals.reshape(n, 3)
        out.append(v[:, 1] + 1j * v[:, 2])
    return out


def read_sweep(path: str, nvec: int = 1) -> tuple[np.ndarray, np.ndarray]:
    """Read a wrdata file of an .ac sweep: frequency and complex values."""
    if not os.path.isfile(path):
        raise SpiceError(f"ngspice wrote no output file {path}")
    data = []
    with open(path) as fh:
        for k, ln in enumerate(fh):
            if not ln.strip():
                continue
            try:
                vals = [float(x) for x in ln.split()]
            except ValueError:
                raise SpiceError(f"{path}: line {k + 1} is not numeric") from None
            if len(vals) != 3 * nvec:
                raise SpiceError(f"{path}: line {k + 1} has {len(vals)} numbers where {3 * nvec} were expected")
            data.append(vals)
    if not data:
        raise SpiceError(f"{path} is empty")
    a = np.array(data)
    if not np.all(np.isfinite(a)):
        raise SpiceError(f"{path} holds a non-finite value")
    f = a[:, 0]
    vals = a[:, 1::3] + 1j * a[:, 2::3]
    return f, vals


def chunks(seq: list, n: int = 40) -> list[list]:
    return [seq[i : i + n] for i in range(0, len(seq), n)] or [[]]
