"""Tests of the column's model (model/) and of the model bench's measurements
(benches/model.py): known answers tight enough to catch a factor of 2 or a swapped
sign, worsts picked in both orders, and missing or garbled simulation output refused.
"""
import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure as m  # noqa: E402
from model.column import Column  # noqa: E402
from model import noise as nz  # noqa: E402

# benches/model.py shares its name with the package: load it under another
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

KT300 = 1.380649e-23 * 300.15


def column(**kw):
    p = dict(vcm=0.72, vref=1.0, cu=5e-15, ctot=250e-15, injection=-0.4e-3, trim_step=3e-3,
             offset_sigma=3.5e-3, noise=240e-6, temp_c=27.0)
    p.update(kw)
    return Column(**p)


def write(path, cols):
    names = list(cols)
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for i in range(len(cols[names[0]])):
            fh.write(" ".join(f"{cols[k][i]:.12e}" for k in names) + "\n")


# ---- the model's equations --------------------------------------------------------------

def test_lsb():
    assert column().lsb() == pytest.approx(20e-3, rel=1e-12)


def test_half_lsb_at_count0():
    c = column()
    assert c.col(0) - c.vcm - c.injection == pytest.approx(c.lsb() / 2, rel=1e-12)


def test_col_slope_and_arrays():
    c = column()
    levels = c.col(np.arange(17))
    assert levels.shape == (17,)
    assert levels[16] - levels[0] == pytest.approx(16 * c.lsb(), rel=1e-12)
    assert np.all(np.diff(levels) > 0)
    assert float(c.col(5)) == pytest.approx(c.vcm + 5.5 * c.lsb() + c.injection, rel=1e-12)


def test_injection_sign():
    up, down = column(injection=1e-3), column(injection=-1e-3)
    assert up.col(8) - down.col(8) == pytest.approx(2e-3, rel=1e-9)


def test_ktc():
    c = column(ctot=270e-15)
    assert c.ktc_sigma() == pytest.approx(math.sqrt(KT300 / 270e-15), rel=1e-9)
    assert c.ktc_sigma() == pytest.approx(123.8e-6, rel=2e-3)
    assert column(ctot=270e-15, temp_c=-20).ktc_sigma() < c.ktc_sigma()


def test_cap_sigma():
    c = column()
    assert c.cap_sigma_rel(1) == pytest.approx(0.01 / 1.2, rel=1e-9)
    assert c.cap_sigma_rel(2) == pytest.approx(0.01 / math.sqrt(2.88), rel=1e-9)
    assert c.cap_sigma_rel(32) == pytest.approx(0.01 / math.sqrt(32 * 1.44), rel=1e-9)


def test_residual_offset():
    c = column(trim_step=3e-3)
    assert c.residual_mean() == pytest.approx(1.5e-3)
    assert c.residual_sigma() == pytest.approx(3e-3 / math.sqrt(12))


def test_search_outside():
    c = column(offset_sigma=10e-3)
    assert c.search_outside(20e-3) == pytest.approx(0.0455, rel=1e-2)   # 2 sigma, both sides
    assert c.search_outside(50e-3) < 1e-6


def test_decision_sigma():
    c = column(ctot=270e-15, noise=300e-6)
    assert c.decision_sigma() == pytest.approx(math.hypot(c.ktc_sigma(), 300e-6))


# ---- comparator noise integration -------------------------------------------------------

def test_white_spectrum():
    s0, t = (4e-9) ** 2, 128e-12
    f = np.logspace(3, 12, 181)
    var = nz.integrated_variance(f, np.full_like(f, s0), t)
    assert var == pytest.approx(s0 / (2 * t), rel=5e-3)      # delta-f = 1 / (2 T_int)


def test_white_spectrum_short_sweep():
    # the sweep ends at 100 GHz, where the sinc^2 tail is taken as white
    s0, t = (4e-9) ** 2, 128e-12
    f = np.logspace(3, 11, 161)
    assert nz.integrated_variance(f, np.full_like(f, s0), t) == pytest.approx(s0 / (2 * t), rel=5e-3)


def test_white_rms_and_time():
    f = np.logspace(3, 12, 181)
    a = nz.integrated_rms(f, np.full_like(f, 4e-9), 100e-12)
    b = nz.integrated_rms(f, np.full_like(f, 4e-9), 200e-12)
    assert a == pytest.approx(4e-9 * math.sqrt(1 / 200e-12), rel=5e-3)
    assert a / b == pytest.approx(math.sqrt(2), rel=5e-3)


def test_band_limited_spectrum():
    # a steep low-pass far below 1/T: the integrator passes it whole
    s0, fc, t = 1e-16, 1e6, 128e-12
    f = np.logspace(2, 9, 701)
    psd = s0 / (1 + (f / fc) ** 8)
    exact = s0 * fc * (math.pi / 8) / math.sin(math.pi / 8)
    assert nz.integrated_variance(f, psd, t) == pytest.approx(exact, rel=1e-2)


@pytest.mark.parametrize("f, psd", [
    ([1e3, 1e4, 1e5], [1e-16, -1e-16, 1e-16]),
    ([1e3, 1e3, 1e5], [1e-16, 1e-16, 1e-16]),
    ([1e3, 1e4], [1e-16, 1e-16, 1e-16]),
    ([1e3, 1e4, 1e5], [1e-16, float("nan"), 1e-16]),
])
def test_integration_refuses(f, psd):
    with pytest.raises(ValueError):
        nz.integrated_variance(f, psd, 1e-10)


def test_thermal_bound():
    assert nz.thermal_bound(2e-3, 100e-12, 27.0) == pytest.approx(
        math.sqrt(4 * KT300 / (2e-3 * 100e-12)), rel=1e-9)


# ---- the bench's measurements -----------------------------------------------------------

def cu_data(q, step=1.0):
    t = np.linspace(0, 14e-9, 1401)
    x = np.where(t < 3e-9, 0.0, step)
    i = np.where((t >= 3e-9) & (t < 4e-9), q / 1e-9, 0.0)
    return {"time": t, "v(x0)": x, "i(vcol)": i}


def test_unit_cap():
    d = cu_data(16 * 5e-15 * 1.0)
    assert mb.unit_cap(d, 16, 2.5e-9, 12e-9) == pytest.approx(5e-15, rel=2e-3)
    d = cu_data(16 * 5e-15 * 0.95, step=0.95)
    assert mb.unit_cap(d, 16, 2.5e-9, 12e-9) == pytest.approx(5e-15, rel=2e-3)


def test_unit_cap_sign():
    with pytest.raises(m.MeasureError, match="sign"):
        mb.unit_cap(cu_data(-16 * 5e-15), 16, 2.5e-9, 12e-9)
    with pytest.raises(m.MeasureError, match="did not step"):
        mb.unit_cap(cu_data(16 * 5e-15, step=-1.0), 16, 2.5e-9, 12e-9)


def test_pwl_charge():
    pts = [(1e-9, 0.0), (1.05e-9, 2e-6), (2e-9, 2e-6), (2.05e-9, 0.0)]
    assert mb.pwl_charge(pts) == pytest.approx(2e-6 * 1e-9, rel=1e-12)


def col_data(v0, v1, t_step=25.1e-9):
    t = np.linspace(0, 55e-9, 5501)
    return {"time": t, "v(xcol.col)": np.where(t < t_step, v0, v1)}


def test_charge_cap():
    q = 0.28 * 285e-15
    assert mb.charge_cap(col_data(0.72, 1.0), q, 24.9e-9, 29.8e-9) == pytest.approx(285e-15, rel=1e-9)
    assert mb.charge_cap(col_data(0.72, 0.44), -q, 24.9e-9, 29.8e-9) == pytest.approx(285e-15, rel=1e-9)


def test_charge_cap_sign():
    with pytest.raises(m.MeasureError, match="against"):
        mb.charge_cap(col_data(0.72, 0.44), 0.28 * 285e-15, 24.9e-9, 29.8e-9)
    with pytest.raises(m.MeasureError):
        mb.charge_cap(col_data(0.72, 0.72), 1e-14, 24.9e-9, 29.8e-9)


def test_count_errors():
    errors, worst = mb.count_errors([1.0, 1.02, 1.04], [1.001, 1.02, 1.037], 0.02)
    assert errors == pytest.approx([-0.05, 0.0, 0.15])
    assert worst == pytest.approx(0.15)


@pytest.mark.parametrize("model_levels, levels", [
    ([0.0, 0.0], [0.002, -0.006]),
    ([0.0, 0.0], [-0.006, 0.002]),
    ([0.006, 0.0], [0.0, 0.002]),
    ([0.0, 0.006], [0.002, 0.0]),
])
def test_count_errors_worst_both_orders(model_levels, levels):
    _, worst = mb.count_errors(model_levels, levels, 0.02)
    assert worst == pytest.approx(0.3)


def test_count_errors_refuses():
    with pytest.raises(m.MeasureError):
        mb.count_errors([1.0, 1.1], [1.0], 0.02)
    with pytest.raises(m.MeasureError):
        mb.count_errors([], [], 0.02)
    with pytest.raises(m.MeasureError):
        mb.count_errors([1.0], [1.0], -0.02)


def firing(vdd=1.2, t_phi=7.7e-9, t_int=120e-12, v_on=0.7, falls=True):
    """phi rises through VDD/2 at t_phi; dia and dib fall linearly from VDD to v_on at
    t_phi + t_int, where the latch outputs, kicked 50 mV above VDD, fall through 0.99 VDD."""
    t = np.arange(7e-9, 9e-9, 1e-12)
    phi = np.clip((t - t_phi) / 40e-12 + 0.5, 0, 1) * vdd
    di = np.clip(vdd - (vdd - v_on) / t_int * np.clip(t - t_phi, 0, None), 0, vdd)
    t_fall, t_end = t_phi + t_int - 30e-12, t_phi + t_int
    rate = (0.05 + 0.01 * vdd) / (t_end - t_fall)
    lat = np.where(t < t_phi, vdd, vdd + 0.05)
    if falls:
        lat = np.where(t >= t_fall, np.clip(vdd + 0.05 - rate * (t - t_fall), 0, None), lat)
    return {"time": t, "v(xdut.phi)": phi, "v(xdut.dia)": di + 1e-3, "v(xdut.dib)": di - 1e-3,
            "v(xdut.lata)": lat + 2e-3, "v(xdut.latb)": lat - 2e-3}


def test_integration_window():
    t_int, v_on = mb.integration_window(firing(), 1.2, after=7e-9)
    assert t_int == pytest.approx(120e-12, abs=1.5e-12)
    assert v_on == pytest.approx(0.7, abs=3e-3)
    t_int, _ = mb.integration_window(firing(t_int=240e-12, v_on=0.5), 1.2, after=7e-9)
    assert t_int == pytest.approx(240e-12, abs=1.5e-12)


def test_integration_window_no_latch():
    with pytest.raises(m.MeasureError):
        mb.integration_window(firing(falls=False), 1.2, after=7e-9)


def test_read_spectrum():
    f, vin, vout = mb.read_spectrum(CASES / "model_noise.dat")
    assert len(f) == 25 and f[0] == pytest.approx(1e3)
    assert vin[-1] == pytest.approx(4e-9, rel=1e-3)
    assert vout[-1] / vin[-1] == pytest.approx(2e-3, rel=1e-6)


def test_read_spectrum_refuses(tmp_path):
    with pytest.raises(m.MeasureError, match="not a number"):
        mb.read_spectrum(CASES / "model_noise_garbled.dat")
    with pytest.raises(m.MeasureError, match="no such"):
        mb.read_spectrum(tmp_path / "none.dat")
    p = tmp_path / "header.dat"
    p.write_text(" time v(out)\n 0 1\n")
    with pytest.raises(m.MeasureError, match="header"):
        mb.read_spectrum(p)
    p = tmp_path / "short.dat"
    p.write_text("\n".join((CASES / "model_noise.dat").read_text().splitlines()[:5]) + "\n")
    with pytest.raises(m.MeasureError, match="fewer"):
        mb.read_spectrum(p)
    p = tmp_path / "zero.dat"
    lines = (CASES / "model_noise.dat").read_text().splitlines()
    lines[3] = " 1.0e+04  0.0  0.0 "
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(m.MeasureError, match="zero"):
        mb.read_spectrum(p)


def test_trim_step():
    assert mb.trim_step({0: 65e-3, 31: 0.7e-3, 32: -1.1e-3, 63: -71e-3}) == pytest.approx(136e-3 / 63)
    assert mb.trim_step({0: 50e-3, 31: 1.5e-3, 32: -1.5e-3, 63: -50e-3}) == pytest.approx(3e-3)


def test_trim_step_refuses_wrong_polarity():
    with pytest.raises(m.MeasureError, match="falling"):
        mb.trim_step({0: -65e-3, 31: -0.7e-3, 32: 1.1e-3, 63: 71e-3})


def test_spread_sigma():
    diffs = [2e-6, -2e-6] * 20
    sigma = mb.spread_sigma(diffs, 2e-3)
    assert sigma == pytest.approx(1e-3 * math.sqrt(40 / 39), rel=1e-9)
    with pytest.raises(m.MeasureError):
        mb.spread_sigma(diffs[:10], 2e-3)
    with pytest.raises(m.MeasureError):
        mb.spread_sigma(diffs, -2e-3)


def test_read_spread():
    assert mb.read_spread(CASES / "model_spread.txt", 4) == pytest.approx([2e-6, -2e-6, 4e-6, -4e-6])
    with pytest.raises(m.MeasureError, match="3 pairs"):
        mb.read_spread(CASES / "model_spread_short.txt", 4)
    with pytest.raises(m.MeasureError, match="no such"):
        mb.read_spread(CASES / "none.txt", 4)


def test_kit_pair_sigma():
    # W L = 2.4 um^2: sqrt(2) 3.9 mV / sqrt(2.4) with a small beta part
    assert mb.kit_pair_sigma(2.4, 0.0) == pytest.approx(math.sqrt(2) * 3.9e-3 / math.sqrt(2.4))
    assert mb.kit_pair_sigma(2.4, 0.15) > mb.kit_pair_sigma(2.4, 0.0)


NETLIST = """* cells
.subckt comparator inp inn clk out vdd vss
XMt   tail phi vss vss sg13_lv_nmos w=4u l=0.13u ng=2    $ tail
XM1   dia inp tail vss sg13_lv_nmos w=8u l=0.3u ng=4     $ pair
XM2   dib inn tail vss sg13_lv_nmos w=8u l=0.3u ng=4
XM3   lata latb dia vss sg13_lv_nmos w=2u l=0.2u ng=1
.ends comparator
"""


def test_subckt_devices():
    devices = mb.subckt_devices(NETLIST, "comparator", ("XMt", "XM1", "XM2"))
    assert devices[1] == (["dia", "inp", "tail", "vss"], "sg13_lv_nmos w=8u l=0.3u ng=4")
    lines = mb.pair_lines(devices, mb.PAIR_RENAME, suffix="_3")
    assert lines[0] == "XMt_3 tail_3 vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2"
    assert lines[1] == "XM1_3 dia_3 inp tail_3 0 sg13_lv_nmos w=8u l=0.3u ng=4"
    assert mb.pair_area_um2(devices[1][1]) == pytest.approx(2.4)


def test_subckt_devices_refuses():
    with pytest.raises(mb.BenchError, match="no XM9"):
        mb.subckt_devices(NETLIST, "comparator", ("XMt", "XM9"))
    with pytest.raises(mb.BenchError, match="no subcircuit"):
        mb.subckt_devices(NETLIST, "capdac", ("XMt",))


def test_mismatch_header():
    h = ("* tt\n.lib /k/models/cornerMOSlv.lib mos_tt\n.lib /k/models/cornerMOShv.lib mos_tt\n"
         ".lib /k/models/cornerCAP.lib cap_typ\n")
    out = mb.mismatch_header(h)
    assert ".lib /k/models/cornerMOSlv.lib mos_tt_mismatch\n" in out
    assert ".lib /k/models/cornerCAP.lib cap_typ_mismatch\n" in out
    assert ".lib /k/models/cornerMOShv.lib mos_tt\n" in out
    assert mb.mismatch_header(out) == out
    with pytest.raises(mb.BenchError):
        mb.mismatch_header("* tt\n.lib /k/models/cornerMOSlv.lib mos_tt\n.temp 27\n")


def regeneration(t_cross=2.9e-9, n=0, offsets=(), tau=20e-12):
    """Probe copies at +-1 mV and n comparators with given offsets: the latch differential
    per volt of input grows as exp((t - t0) / tau), reaching 4 at t_cross."""
    t = np.arange(2e-9, 3.2e-9, 1e-12)
    g = -4.0 * np.exp((t - t_cross) / tau)
    d = {"time": t}
    for name, v in [("gp", 1e-3), ("gn", -1e-3)] + [(f"m{k}", o) for k, o in enumerate(offsets)]:
        d[f"v(x{name}.lata)"] = 1.2 + 0.5 * g * v
        d[f"v(x{name}.latb)"] = 1.2 - 0.5 * g * v
    return d


def test_regeneration_gain():
    t_r, gain = mb.regeneration_gain(regeneration(), after=2.5e-9, before=5e-9)
    assert t_r == pytest.approx(2.9e-9, abs=1.5e-12)
    assert gain == -4.0
    with pytest.raises(m.MeasureError):
        mb.regeneration_gain(regeneration(), after=2.5e-9, before=2.8e-9)


def test_mismatch_sigma():
    offsets = [3e-3, -3e-3, 6e-3, -6e-3] * 10
    d = regeneration(offsets=offsets)
    exact = float(np.std(offsets, ddof=1))
    assert mb.mismatch_sigma(d, 40, 2.9e-9, -4.0, 1.2) == pytest.approx(exact, rel=1e-3)
    # the gain's sign does not matter, its size does
    assert mb.mismatch_sigma(d, 40, 2.9e-9, 4.0, 1.2) == pytest.approx(exact, rel=1e-3)
    assert mb.mismatch_sigma(d, 40, 2.9e-9, -8.0, 1.2) == pytest.approx(exact / 2, rel=1e-3)


def test_mismatch_sigma_refuses():
    d = regeneration(offsets=[3e-3, -3e-3] * 10 + [60e-3])
    with pytest.raises(m.MeasureError, match="linear"):
        mb.mismatch_sigma(d, 21, 2.9e-9, -4.0, 1.2)
    with pytest.raises(m.MeasureError):
        mb.mismatch_sigma(regeneration(offsets=[1e-3] * 10), 10, 2.9e-9, -4.0, 1.2)
    with pytest.raises(m.MeasureError, match="no latch"):
        mb.mismatch_sigma(regeneration(offsets=[1e-3] * 20), 30, 2.9e-9, -4.0, 1.2)


def test_figure_value():
    assert mb.figure_value("pair_gm = 1.98e-03\nother = 2\n", "pair_gm") == pytest.approx(1.98e-3)
    with pytest.raises(m.MeasureError):
        mb.figure_value("other = 2\n", "pair_gm")
    with pytest.raises(m.MeasureError):
        mb.figure_value("pair_gm = 1\npair_gm = 2\n", "pair_gm")
    with pytest.raises(ValueError):
        mb.figure_value("pair_gm = nope\n", "pair_gm")


def test_count_frames():
    # colsw opens a full cycle before compute, and col is read before the next frame's c0
    for n in (0, 7, 16):
        tm = mb.count_times(n)
        assert tm["compute"] - tm["open"] == pytest.approx(5e-9)
        assert tm["rst"] < tm["word"] * 1e-12 < tm["open"]
        assert tm["end"] - mb.T_READ > tm["compute"]
    assert mb.count_times(1)["c0"] == pytest.approx(mb.count_times(0)["end"])


def test_ngspice_failure_refused(tmp_path):
    with pytest.raises(mb.BenchError, match="failed"):
        mb.ngspice(tmp_path, "bad", "bad deck\nR1 a 0\nV1 a 0 1\nQ9 a b\n.op\n.end\n")


def test_bench_needs_signoff(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env=env,
                       cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "SIGNOFF_" in r.stderr
