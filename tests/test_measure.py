"""Tests of the bench measurements (benches/measure.py, column_post.py, settle_post.py).

Each uses a signal with a known answer, tight enough to catch a factor of 2 or a
swapped edge or sign; where a function picks a worst, unequal values in both
orders; and missing or garbled input, which must fail.
"""
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure as m  # noqa: E402
import column_post  # noqa: E402
import settle_post  # noqa: E402
from gen_stimuli import N_FRAMES, N_ROWS, T0, T_FRAME, T_REL, WEIGHTS  # noqa: E402


def write(path, cols):
    names = list(cols)
    n = len(cols[names[0]])
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for i in range(n):
            fh.write(" ".join(f"{cols[k][i]:.12e}" for k in names) + "\n")


# ---- measure.py ---------------------------------------------------------------------

def test_read_missing_file(tmp_path):
    with pytest.raises(m.MeasureError, match="no such"):
        m.read_wrdata(tmp_path / "none.dat")


def test_read_garbled_line(tmp_path):
    p = tmp_path / "g.dat"
    p.write_text("time v(a)\n0 1\n1e-9 x1\n2e-9 3\n")
    with pytest.raises(m.MeasureError, match="not a number"):
        m.read_wrdata(p)


def test_read_missing_column(tmp_path):
    p = tmp_path / "c.dat"
    write(p, {"time": [0, 1, 2], "v(a)": [0, 1, 2]})
    with pytest.raises(m.MeasureError, match="no column v\\(b\\)"):
        m.read_wrdata(p, ["v(a)", "v(b)"])


def test_read_short_row(tmp_path):
    p = tmp_path / "s.dat"
    p.write_text("time v(a)\n0 1\n1e-9\n2e-9 3\n")
    with pytest.raises(m.MeasureError, match="fields"):
        m.read_wrdata(p)


def test_at_and_outside():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 10.0, 30.0])
    assert m.at(t, y, 1.5) == pytest.approx(20.0)
    with pytest.raises(m.MeasureError):
        m.at(t, y, 2.5)


def test_integral_known():
    t = np.linspace(0, 3, 31)
    assert m.integral(t, 2.0 * np.ones_like(t), 0.0, 3.0) == pytest.approx(6.0)
    assert m.integral(t, t, 1.0, 2.0) == pytest.approx(1.5)    # (4 - 1) / 2
    with pytest.raises(m.MeasureError):
        m.integral(t, t, 2.0, 1.0)


def test_first_rise_edge_and_sign():
    t = np.linspace(0, 10, 101)
    y = np.where(t < 3, 0.0, 1.0) - np.where(t < 7, 0.0, 1.0)     # rises at 3, falls at 7
    assert m.first_rise(t, y, 0.5) == pytest.approx(2.95, abs=0.06)
    with pytest.raises(m.MeasureError):
        m.first_rise(t, y, 0.5, after=4.0)                        # only a fall after 4


def test_worst_code_error_both_orders():
    counts = list(range(5))
    a = [0, 1, 4, 3, 4]        # error 2 at count 2, 1 at count 4... (4 vs 4 is 0)
    assert m.worst_code_error(a, counts) == 2
    assert m.worst_code_error(list(reversed(a)), list(reversed(counts))) == 2
    assert m.worst_code_error([0, 1, 2, 3, 5], counts) == 1
    assert m.worst_code_error([0, None, 2, 3, 4], counts) == 31
    with pytest.raises(m.MeasureError):
        m.worst_code_error([], [])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_exponential(sign):
    tau = 1e-9
    t = np.linspace(0, 20e-9, 20001)
    y = sign * (1 - np.exp(-np.maximum(t - 1e-9, 0) / tau))
    ts = m.settling_time(t, y, 1e-9, sign * 1.0, 0.01)
    assert ts == pytest.approx(tau * math.log(100), rel=2e-3)   # 4.605 ns


def test_settling_not_settled():
    t = np.linspace(0, 1, 11)
    with pytest.raises(m.MeasureError, match="not settled"):
        m.settling_time(t, t, 0.0, 0.0, 0.01)


# ---- column_post ----------------------------------------------------------------------

def column_record(codes, power, vdd=1.2, lsb=0.0174, q_ok=True):
    """Synthetic column.dat: valid strobes at each c0, the given codes, a power per frame."""
    t = [0.0]
    tt = np.arange(0.0, T0 + (N_FRAMES + 1) * T_FRAME + 5e-9, 0.1e-9)
    t = tt
    valid = np.zeros_like(t)
    over = np.zeros_like(t)
    bits = [np.zeros_like(t) for _ in range(5)]
    col = np.full_like(t, 0.72)
    vcm = np.full_like(t, 0.72)
    p = np.zeros_like(t)
    for n in range(N_FRAMES):
        a = T0 + (n + 1) * T_FRAME + 0.2e-9
        sel = (t >= a) & (t < a + 5e-9)
        valid[sel] = 1.0
        c = codes[n]
        if c is None:
            valid[sel] = 0.0
        else:
            for k in range(5):
                bits[k][(t >= a) & (t < a + T_FRAME)] = (c >> k) & 1
        fa = T0 + n * T_FRAME
        p[(t >= fa) & (t < fa + T_FRAME)] = power[n]
        ce = (t >= fa + 20e-9) & (t < fa + 25e-9)
        col[ce] = 0.72 + (n + 0.5) * lsb
    cols = {"time": t, "v(xcol.col)": col, "v(vcm)": vcm, "v(valid)": valid, "v(over)": over,
            "v(cal_fail)": np.zeros_like(t), "v(vdd)": np.full_like(t, vdd), "p_tot": p}
    for k in range(5):
        cols[f"v(code{k})"] = bits[k]
    for k in range(6):
        cols[f"v(trim{k})"] = np.full_like(t, vdd * ((45 >> k) & 1))
    for i in range(N_ROWS):
        stored = (WEIGHTS >> i) & 1
        if not q_ok and i == 3:
            stored = 1 - stored
        cols[f"v(xcol.xarr.xc{i}_q)"] = np.full_like(t, vdd * stored)
    return cols


def figs(tmp_path, cols):
    p = tmp_path / "column.dat"
    write(p, cols)
    out = column_post.figures(m.read_wrdata(p, column_post.REQUIRED))
    return {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in out}


def test_column_post_known(tmp_path):
    codes = list(range(N_FRAMES))
    codes[5] = 7                     # 2 LSB off
    power = [1e-3] * N_FRAMES
    power[11] = 3e-3                 # worst frame
    f = figs(tmp_path, column_record(codes, power))
    assert f["code_error_lsb"] == 2
    assert f["codes_returned"] == 17
    assert f["energy_pj"] == pytest.approx(3e-3 * T_FRAME * 1e12, rel=0.01)   # 150 pJ
    assert f["col_minus_vcm_count0_lsb"] == pytest.approx(0.5, abs=0.01)
    assert f["lsb_mv"] == pytest.approx(17.4, rel=0.01)
    assert f["first_code_us"] == pytest.approx((T0 + T_FRAME + 0.2e-9 - T_REL) * 1e6, rel=0.01)
    assert f["trim_code"] == 45
    assert f["weights_written"] == 16
    assert f["code_05"] == 7


def test_column_post_reversed_order(tmp_path):
    codes = list(range(N_FRAMES))
    codes[14] = 11                   # 3 LSB off, late
    codes[1] = 0                     # 1 LSB off, early
    power = [1e-3] * N_FRAMES
    power[0] = 2e-3                  # worst frame first
    f = figs(tmp_path, column_record(codes, power))
    assert f["code_error_lsb"] == 3
    assert f["energy_pj"] == pytest.approx(100.0, rel=0.01)


def test_column_post_missing_code_and_bad_cell(tmp_path):
    codes = list(range(N_FRAMES))
    codes[9] = None
    f = figs(tmp_path, column_record(codes, [1e-3] * N_FRAMES, q_ok=False))
    assert f["codes_returned"] == 16
    assert f["code_error_lsb"] == 31
    assert f["weights_written"] == 15


def test_column_post_cli_fails_on_missing(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "column_post.py"),
                        str(tmp_path / "none.dat")], capture_output=True, text=True)
    assert r.returncode != 0 and "no such waveform file" in r.stderr


# ---- settle_post ----------------------------------------------------------------------

@pytest.mark.parametrize("tau", [0.3e-9, 0.6e-9])
def test_settle_post_known(tmp_path, tau):
    t = np.arange(0, 130e-9, 5e-12)
    vdd = 1.2
    t_edge = 105.2e-9
    comp = np.where(t < t_edge, 0.0, vdd)
    step = 16.5 * 0.0174
    col = 0.72 + step * (1 - np.exp(-np.maximum(t - t_edge, 0) / tau))
    p = tmp_path / "settle.dat"
    write(p, {"time": t, "v(xcol.col)": col, "v(xcol.comp_i)": comp, "v(vdd)": np.full_like(t, vdd)})
    out = settle_post.figures(m.read_wrdata(p))
    f = {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in out}
    # within 1/4 LSB of a 16.5 LSB step: tau * ln(66)
    assert f["settling_ns"] == pytest.approx(tau * math.log(66) * 1e9, rel=0.01)
    assert f["step_lsb_mv"] == pytest.approx(17.4, rel=0.01)


def test_settle_post_falling_col_fails(tmp_path):
    t = np.arange(0, 130e-9, 5e-12)
    comp = np.where(t < 105e-9, 0.0, 1.2)
    col = 0.72 - 0.2 * (t > 105e-9)
    p = tmp_path / "settle.dat"
    write(p, {"time": t, "v(xcol.col)": col, "v(xcol.comp_i)": comp, "v(vdd)": np.full_like(t, 1.2)})
    with pytest.raises(m.MeasureError, match="did not rise"):
        settle_post.figures(m.read_wrdata(p))
