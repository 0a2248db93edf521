"""Tests of the TTC tool (ttc/).

Theory and the worked example: A. Hajimiri, "Generalized Time- and
Transfer-Constant Circuit Analysis", Sections IV-VI, and Section VII, example 5
(source follower with capacitive load).  The few figures used here are typed
in; the netlists are the project's own, in tests/cases/.
"""

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import ttc  # noqa: E402  (first: it limits BLAS to one thread before numpy loads)
from ttc import ExtraPort, TTCError, ac_bandwidth, analyse
from ttc import analysis as A
from ttc.netlist import parse_number

import numpy as np  # noqa: E402
import pytest  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def rel(a, b):
    return abs(a - b) / abs(b)


# ---------------------------------------------------------------------------
# Section VII, example 5: C_pi = C_L = 50 fF, gm = 20 mS, R1 = 2 kohm.
# b1 = tau_pi^0 + tau_L^0 = 5 ps, b2 = tau_L^0 tau_pi^L = 250 ps^2, Q = 3.16,
# omega_n = 2 pi 10 GHz (10.07 GHz exactly).  The exact -3 dB of
# (1 + s r_m C_pi) / (1 + b1 s + b2 s^2) is 15.5 GHz, which the paper's SPICE
# run shows; the paper prints 15.9 GHz for its eq. (42), which gives 63.7 GHz
# with H^pi = H^0 = 1 (that is what the zero-corrected estimate reports).


def test_source_follower():
    r = analyse(case("ttc_source_follower.sp"), "vin", "s")
    print(r.report())
    assert rel(r.b1, 5e-12) < 0.02
    assert rel(r.b2, 250e-24) < 0.02
    assert rel(r.q, 3.16) < 0.02
    assert rel(r.fn_hz, 10.1e9) < 0.02
    assert rel(r.f_pred_hz, 15.5e9) < 0.02
    assert r.kind == "low-pass"
    assert rel(r.h0, 1.0) < 1e-6
    # each capacitor sees r_m = 1/gm = 50 ohm with the other open
    for name in ("cpi", "cl"):
        assert rel(r.ports[r.index(name)].tau0, 2.5e-12) < 0.02
    assert rel(r.f_zvt_hz, 31.8e9) < 0.02     # "twice as large" as 15.9 GHz
    assert rel(r.f_zc_hz, 63.7e9) < 0.02      # eq. (42) with H^pi = H^0
    assert r.f_2nd_hz is None                 # peaking: the s^2 term of |H|^2 is positive
    assert r.q > 0.5 and "first-order estimates" in r.report()
    assert r.complex_poles
    # the paper's SPICE run: 10.2 dB of peaking at 9.8 GHz
    f = np.logspace(9, 11, 4001)
    mag = np.abs(r.transfer(f))
    k = int(np.argmax(mag))
    assert abs(20 * np.log10(mag[k]) - 10.2) < 0.2
    assert rel(f[k], 9.8e9) < 0.02


def test_source_follower_against_ac():
    r = analyse(case("ttc_source_follower.sp"), "vin", "s")
    ac = ac_bandwidth(case("ttc_source_follower.sp"), "vin", "s", fstart=1e6, fstop=1e12)
    print(f"source follower: all orders {r.f_pred_hz / 1e9:.3f} GHz, .ac {ac.f3db_hz / 1e9:.3f} GHz")
    assert ac.kind == "low-pass"
    assert rel(ac.f3db_hz, 15.5e9) < 0.02
    assert rel(r.f_pred_hz, ac.f3db_hz) < 0.005


# ---------------------------------------------------------------------------
# Unequal capacitors, labelled in both orders.  With C_pi = 30 fF, C_L = 70 fF:
# tau_pi^0 = 1.5 ps, tau_L^0 = 3.5 ps, tau_pi^L = R1 C_pi = 60 ps, so
# b2 = 210 ps^2 and b1 = 5 ps; with the values swapped tau_pi^0 = 3.5 ps leads.
# R is not symmetric: a unit current into the C_pi port (gate to source)
# raises the source by R1 - 1/gm = 1950 ohm; a unit current into C_L
# moves v_gs by -1/gm = -50 ohm.


@pytest.mark.parametrize("values,top", [("30_70", "cl"), ("70_30", "cpi")])
def test_label_order(values, top):
    hdr = case(f"ttc_sf_values_{values}.sp")
    ra = analyse(case("ttc_sf_order_a.sp"), "vin", "s", header=hdr)
    rb = analyse(case("ttc_sf_order_b.sp"), "vin", "s", header=hdr)
    for r in (ra, rb):
        assert rel(r.b2, 210e-24) < 0.01
        assert rel(r.b1, 5e-12) < 0.01
        assert r.ports[0].name == top
        assert rel(r.ports[0].tau0, 3.5e-12) < 0.01
        assert rel(r.ports[1].tau0, 1.5e-12) < 0.01
        i, j = r.index("cl"), r.index("cpi")
        assert rel(r.R[i, j], 1950.0) < 0.01
        assert rel(r.R[j, i], -50.0) < 0.01
    assert rel(ra.b2, rb.b2) < 1e-9
    assert rel(ra.a1, rb.a1) < 1e-9
    assert rel(ra.f_pred_hz, rb.f_pred_hz) < 1e-9


def test_extra_port_and_merge():
    # 20 fF more on C_L's node pair: merged it adds to C_L (70 fF): b1 = 6 ps,
    # b2 = tau_L^0 tau_pi^L = 3.5 ps * 100 ps = 350 ps^2; kept apart, the same.
    sf = case("ttc_source_follower.sp")
    m = analyse(sf, "vin", "s", ports=["cx:s:0:20f"])
    u = analyse(sf, "vin", "s", ports=[ExtraPort("cx", "0", "s", 20e-15)], merge=False)
    assert len(m.ports) == 2 and len(u.ports) == 3
    assert sorted(m.ports[m.index("cl")].members) == ["cl", "cx"]
    assert rel(m.ports[m.index("cl")].c, 70e-15) < 1e-6
    for r in (m, u):
        assert rel(r.b1, 6e-12) < 0.01
        assert rel(r.b2, 350e-24) < 0.01
    assert rel(m.f_pred_hz, u.f_pred_hz) < 1e-6


# ---------------------------------------------------------------------------
# Failures: a non-zero exit and a message naming the problem.


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "ttc", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_cli_prints_figures():
    p = run_cli(case("ttc_source_follower.sp"), "--input", "vin", "--output", "s")
    assert p.returncode == 0, p.stderr
    figs = {}
    for ln in p.stdout.splitlines():
        if " = " in ln:
            k, v = ln.split(" = ")
            figs[k.strip()] = float(v)
    assert rel(figs["b1_ps"], 5.0) < 0.02
    assert rel(figs["b2_ps2"], 250.0) < 0.02
    assert rel(figs["f_pred_mhz"], 15500.0) < 0.02
    table = [ln for ln in p.stdout.splitlines() if ln.lstrip().startswith(("1 ", "2 ", "rank"))]
    assert len(table) == 3 and not any("=" in ln for ln in table)


def test_cli_json_and_ac(tmp_path):
    out = tmp_path / "sf.json"
    p = run_cli(case("ttc_source_follower.sp"), "--input", "vin", "--output", "s", "--ac",
                "--fstart", "1e6", "--json", str(out), "--workdir", str(tmp_path / "run"))
    assert p.returncode == 0, p.stderr
    import json
    d = json.loads(out.read_text())
    assert rel(d["figures"]["f_pred_mhz"], 15500.0) < 0.02
    assert rel(d["ac"]["f3db_hz"], 15.5e9) < 0.02
    assert "err_pred_pct = " in p.stdout
    assert (tmp_path / "run" / "ttc_lf.sp").is_file() and (tmp_path / "run" / "ttc_ac.sp").is_file()


@pytest.mark.parametrize("args,words", [
    (["tests/cases/ttc_missing.sp", "--input", "vin", "--output", "a"], ["not found", "ttc_missing.sp"]),
    (["tests/cases/ttc_garbled.sp", "--input", "vin", "--output", "a"], ["ttc_garbled.sp:4", "r2"]),
    (["tests/cases/ttc_nokit.sp", "--input", "vin", "--output", "a"], ["ngspice", "nokit_cap"]),
    (["tests/cases/ttc_source_follower.sp", "--input", "vin", "--output", "s", "--port", "cx:nonode:0:10f"],
     ["nonode"]),
    (["tests/cases/ttc_source_follower.sp", "--input", "vnone", "--output", "s"], ["vnone"]),
    (["tests/cases/ttc_source_follower.sp", "--input", "vin", "--output", "nonode"], ["nonode"]),
    (["tests/cases/ttc_source_follower.sp", "--input", "vin", "--output", "s", "--port", "cx:s:0:lots"],
     ["lots"]),
    (["tests/cases/ttc_lc_ladder.sp", "--input", "vin", "--output", "out"],
     ["ttc_lc_ladder.sp:4", "inductor l1", "not supported"]),
    (["tests/cases/ttc_lc_sections.sp", "--input", "vin", "--output", "out", "--ac"],
     ["ttc_lc_sections.sp:5", "inductor x1.l1", "not supported"]),
    (["tests/cases/ttc_garbled_cap.sp", "--input", "vin", "--output", "a"],
     ["capacitor c2", "ttc_garbled_cap.sp:6"]),
])
def test_cli_failures(args, words):
    p = run_cli(*args)
    assert p.returncode != 0
    msg = p.stderr.strip().splitlines()
    assert len(msg) == 1 and msg[0].startswith("ttc: error:"), p.stderr
    for w in words:
        assert w in msg[0], msg[0]
    assert "Traceback" not in p.stderr


def test_cli_without_ngspice():
    env = dict(os.environ, PATH=os.path.join(ROOT, "nonexistent"))
    p = subprocess.run([sys.executable, "-m", "ttc", case("ttc_source_follower.sp"), "--input", "vin",
                        "--output", "s"], cwd=ROOT, capture_output=True, text=True, timeout=120, env=env)
    assert p.returncode != 0 and "ngspice not found" in p.stderr


def test_floating_node_fails_then_band_pass():
    # no DC path on col: the operating point fails and the tool says so
    with pytest.raises(TTCError, match="singular matrix.*col"):
        analyse(case("ttc_floating_col.sp"), "vin", "col")
    # with a shunt the response is band-pass: its upper -3 dB is that of
    # rd (cu series ct) = 10 kohm * 9.524 fF, 1.671 GHz
    r = analyse(case("ttc_floating_col.sp"), "vin", "col", rshunt=1e12)
    ac = ac_bandwidth(case("ttc_floating_col.sp"), "vin", "col", rshunt=1e12, fstart=1e-2, fstop=1e12)
    assert r.kind == "band-pass" and ac.kind == "band-pass"
    assert rel(r.f_pred_hz, 1.671e9) < 0.01
    assert rel(ac.f3db_hz, 1.671e9) < 0.01
    assert r.f_zc_hz is None and r.f_2nd_hz is None


# ---------------------------------------------------------------------------
# 16 identical R-C branches on one node behind a two-pole RC source.  The
# identical branches add near-cancelling pole-zero pairs that inflate b2: the
# plain second-order truncation of the whole network reads far low there,
# while the all-orders prediction stays with .ac.


def test_sixteen_branches():
    net = case("ttc_branches16.sp")
    r = analyse(net, "vin", "col")
    ac = ac_bandwidth(net, "vin", "col", fstart=1e5, fstop=1e11)
    err = lambda f: 100.0 * (f - ac.f3db_hz) / ac.f3db_hz
    print(f"16 branches: .ac {ac.f3db_hz / 1e6:.1f} MHz; all orders {r.f_pred_hz / 1e6:.1f} MHz "
          f"({err(r.f_pred_hz):+.2f}%); second-order truncation {r.f_trunc2_hz / 1e6:.1f} MHz "
          f"({err(r.f_trunc2_hz):+.1f}%); second-order estimate {r.f_2nd_hz / 1e6:.1f} MHz "
          f"({err(r.f_2nd_hz):+.1f}%); ZVT {r.f_zvt_hz / 1e6:.1f} MHz ({err(r.f_zvt_hz):+.1f}%)")
    assert len(r.ports) == 18
    branch = [p for p in r.ports if p.name.startswith("c.xq")]
    assert len(branch) == 16
    for p in branch:  # the value passed through two levels of subcircuit parameters
        assert rel(p.c, 4.7e-15) < 1e-6
        assert p.n1 == "col" and p.n2.endswith(".bp")
    assert abs(err(r.f_pred_hz)) < 5.0
    assert err(r.f_trunc2_hz) < -25.0
    assert abs(err(r.f_2nd_hz)) < 5.0
    assert not r.near_floating
    assert r.q > 0.5 and not r.complex_poles  # an RC network: real poles, b2 raised by doublets


def test_hierarchical_output():
    # node col seen from inside instance x0 of instance xq0 is the top-level col
    net = case("ttc_branches16.sp")
    top = analyse(net, "vin", "col")
    deep = analyse(net, "vin", "xq0.x0.col")
    assert rel(deep.f_pred_hz, top.f_pred_hz) < 1e-9
    with pytest.raises(TTCError, match="xq0.x9.col"):
        analyse(net, "vin", "xq0.x9.col")


def test_lumped_block():
    # a block lumped as one port: its own capacitors stay in the circuit, not ports
    net = case("ttc_branches16.sp")
    r = analyse(net, "vin", "col", lumped=["xq0"], ports=["cq0:col:0:18.8f"])
    names = [p.name for p in r.ports]
    assert not any(n.startswith("c.xq0.") for n in names)
    assert len([n for n in names if n.startswith("c.xq")]) == 12
    assert any("cq0" in p.members for p in r.ports)
    with pytest.raises(TTCError, match="lumped block 'xq9'"):
        analyse(net, "vin", "col", lumped=["xq9"])


def test_near_floating_port():
    base = analyse(case("ttc_branches16.sp"), "vin", "col")
    fl = analyse(case("ttc_branches16_floating.sp"), "vin", "col")
    print(f"near-floating: prediction {base.f_pred_hz / 1e6:.3f} -> {fl.f_pred_hz / 1e6:.3f} MHz, "
          f"b1 with it at its real value {fl.b1_all * 1e12:.4g} ps")
    assert fl.near_floating == ["cfl"]
    assert fl.ports[0].name == "cfl" and fl.ports[0].near_floating
    assert rel(fl.ports[0].tau0, 10e-6) < 0.01       # 10 fF on 1 Gohm
    assert rel(fl.f_pred_hz, base.f_pred_hz) < 0.01
    assert rel(fl.b1, base.b1) < 0.01                 # estimates with it shorted
    assert rel(fl.b2, base.b2) < 0.01
    assert fl.b1_all > 1000 * base.b1                 # raw b1 is swamped by it
    assert "near-floating" in fl.report()


@pytest.mark.parametrize("tau,flag", [
    ([1e-5, 1e-9, 2e-10, 1e-10], [0]),
    ([1e-10, 2e-10, 1e-9, 1e-5], [3]),
    ([1e-9, 1.2e-9, 1e-9, 1e-15], []),       # a gap at the bottom flags nothing
    ([3e-6, 2e-6, 1e-10, 1e-10, 2e-10], [0, 1]),
])
def test_near_floating_rule(tau, flag):
    assert sorted(A.near_floating(np.array(tau))) == flag


# ---------------------------------------------------------------------------
# Inductors, capacitor loops, capacitor values and a pole-zero doublet.


def test_inductor_refused():
    # the ladder's .ac is fine, its TTC analysis would short l1 and l3
    ac = ac_bandwidth(case("ttc_lc_ladder.sp"), "vin", "out", fstart=1e6, fstop=1e11)
    assert rel(ac.f3db_hz, 1.0e9) < 0.01
    with pytest.raises(TTCError, match=r"inductor l1 is not supported"):
        analyse(case("ttc_lc_ladder.sp"), "vin", "out")
    with pytest.raises(TTCError, match=r"inductor x1\.l1 is not supported"):
        analyse(case("ttc_lc_sections.sp"), "vin", "out")


def test_capacitor_loop_has_no_complex_poles():
    net = case("ttc_cap_loop.sp")
    r = analyse(net, "vin", "a")
    ac = ac_bandwidth(net, "vin", "a", fstart=1e5, fstop=1e12)
    lam = np.linalg.eigvals(r.R * r.c[None, :])
    small = np.abs(lam) < 1e-9 * np.abs(lam).max()
    assert small.sum() == 3                 # three independent capacitor loops
    assert np.all(np.abs(lam[small]) < 1e-20)
    assert not r.complex_poles
    assert "complex poles" not in r.report()
    assert rel(r.f_pred_hz, ac.f3db_hz) < 0.01


def test_complex_pole_floor():
    # the loop case's eigenvalues as one rounding gave them: its numerical
    # zeros include a complex pair, which a test without a floor calls poles
    loop = np.array([3.849e-10, 1.468e-10, 4.830e-11, -1.183e-26,
                     -3.333e-27 + 5.287e-27j, -3.333e-27 - 5.287e-27j])
    assert np.any(np.abs(loop.imag) > 1e-6 * np.abs(loop))
    assert not A.complex_poles(loop)
    assert A.complex_poles(np.array([1e-9 + 5e-10j, 1e-9 - 5e-10j, 2e-11]))
    assert A.complex_poles(np.array([1e-9, 2e-12 + 1e-12j, 2e-12 - 1e-12j]))  # small, but above the floor
    assert not A.complex_poles(np.array([]))


def test_capacitor_errors_name_the_element(tmp_path):
    with pytest.raises(TTCError) as exc:
        analyse(case("ttc_garbled_cap.sp"), "vin", "a")
    assert "capacitor c2 (ttc_garbled_cap.sp:6)" in str(exc.value)
    net = tmp_path / "negative.sp"
    net.write_text("* a negative capacitor in a subcircuit\nvin in 0 dc 0\nr1 in a 1k\n"
                   ".subckt unit top\nc1 top 0 -1p\n.ends\nxu a unit\n.end\n")
    with pytest.raises(TTCError, match=r"capacitor c\.xu\.c1 \(negative\.sp:5\) measures .* not a positive"):
        analyse(str(net), "vin", "a")


def test_doublet():
    # the second-order estimate is the w^2 term of |H|^2, where a doublet
    # below the bandwidth weighs as 1/p^2: it reads far low, the all-orders
    # prediction does not
    net = case("ttc_doublet.sp")
    r = analyse(net, "vin", "col")
    ac = ac_bandwidth(net, "vin", "col", fstart=1e4, fstop=1e11)
    err = lambda f: 100.0 * (f - ac.f3db_hz) / ac.f3db_hz
    print(f"doublet: .ac {ac.f3db_hz / 1e6:.2f} MHz; all orders {r.f_pred_hz / 1e6:.2f} MHz "
          f"({err(r.f_pred_hz):+.2f}%); second-order estimate {r.f_2nd_hz / 1e6:.2f} MHz "
          f"({err(r.f_2nd_hz):+.1f}%); zero-corrected {err(r.f_zc_hz):+.1f}%")
    assert rel(ac.f3db_hz, 87.2e6) < 0.01
    assert abs(err(r.f_pred_hz)) < 2.0
    assert -75.0 < err(r.f_2nd_hz) < -65.0
    assert err(r.f_zc_hz) < -25.0
    assert not r.complex_poles and r.kind == "low-pass"
    # X is the sum of 1/p^2 less that of 1/z^2: the doublet's share dominates it
    x = (r.b1 ** 2 - 2 * r.b2) - (r.a1 ** 2 - 2 * r.h0 * r.a2) / r.h0 ** 2
    assert rel(r.f_2nd_hz, 1 / (2 * np.pi * np.sqrt(x))) < 1e-9
    p = np.sort(1 / np.abs(np.linalg.eigvals(r.R * r.c[None, :])))
    z = 1 / (10e3 * 1.2e-12)
    assert rel(x, np.sum(1 / p ** 2) - 1 / z ** 2) < 1e-6


# ---------------------------------------------------------------------------
# The algebra against a direct expansion of H(s) = N(s)/D(s) (no ngspice).


def test_coefficients_and_response():
    rng = np.random.default_rng(7)
    n = 6
    R = rng.normal(size=(n, n)) * 1e3 + np.eye(n) * 4e3
    C = rng.uniform(1, 5, n) * 1e-15
    h = rng.normal(size=n)
    ro = rng.normal(size=n) * 1e3
    H0 = 0.8
    co = A.coefficients(R, C, h, ro, H0)
    # polynomial coefficients of D and N = H D from values on a circle
    m = n + 1
    r0 = 1e10  # rad/s, about 1/tau
    z = r0 * np.exp(2j * np.pi * np.arange(m) / m)
    M = R * C[None, :]
    D = np.array([np.linalg.det(np.eye(n) + x * M) for x in z])
    H = np.array([H0 - x * (ro * C) @ np.linalg.solve(np.eye(n) + x * M, h) for x in z])
    coef = lambda vals, k: (np.sum(vals * np.exp(-2j * np.pi * k * np.arange(m) / m)) / m / r0 ** k).real
    b = [coef(D, k) for k in range(3)]
    a = [coef(H * D, k) for k in range(3)]
    assert rel(a[0], H0) < 1e-9 and rel(b[0], 1.0) < 1e-9
    assert rel(co["b1"], b[1]) < 1e-9 and rel(co["b2"], b[2]) < 1e-9
    assert rel(co["a1"], a[1]) < 1e-9 and rel(co["a2"], a[2]) < 1e-9
    f = np.logspace(6, 12, 25)
    assert np.allclose(A.Response(R, C, h, ro, H0)(f), A.response_direct(R, C, h, ro, H0, f),
                       rtol=1e-9, atol=1e-12)
    # shorting ports = the limit of very large capacitors there
    R2, h2, ro2, H02 = A.short_ports(R, h, ro, H0, [1, 4])
    big = C.copy()
    big[[1, 4]] = 1e-3
    keep = [0, 2, 3, 5]
    exact = A.response_direct(R, big, h, ro, H0, [1e9])[0]
    reduced = A.response_direct(R2, C[keep], h2, ro2, H02, [1e9])[0]
    assert abs(exact - reduced) < 1e-6 * abs(reduced)


def test_spice_numbers():
    assert parse_number("4.7f") == pytest.approx(4.7e-15)
    assert parse_number("10fF") == pytest.approx(10e-15)
    assert parse_number("1.2meg") == pytest.approx(1.2e6)
    assert parse_number("1.2M") == pytest.approx(1.2e-3)
    assert parse_number("3e-15") == pytest.approx(3e-15)
    assert parse_number("20k") == pytest.approx(2e4)
    assert parse_number("2.5pF") == pytest.approx(2.5e-12)
    for bad in ("abc", "", "f10", "1..2"):
        with pytest.raises(ValueError):
            parse_number(bad)


# ---------------------------------------------------------------------------
# A transmission gate of kit devices charging a cap_cmim and a cparasitic wire
# load.  Runs only with the kit's models; if they cannot be loaded it FAILS.
# Kit typical MIM: 1.5 fF/um^2 plus 0.04 fF/um of perimeter, so 10 um x 10 um
# is 151.6 fF; the wire load is 5 fF (cap_cpara = 1 at typical); both sit on
# (out, 0) and merge into one port of 156.6 fF.


def kit_setup(tmp_path, monkeypatch):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set: the kit models cannot be loaded")
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    need = [os.path.join(models, "cornerMOSlv.lib"), os.path.join(models, "cornerCAP.lib")]
    need += [os.path.join(osdi, f) for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    for f in need:
        if not os.path.isfile(f):
            pytest.fail(f"kit file missing: {f}")
    init = tmp_path / "spinit"
    init.mkdir()
    (init / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {f}\n" for f in need[2:]))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    hdr = tmp_path / "kit_tt.sp"
    hdr.write_text(f".lib {need[0]} mos_tt\n.lib {need[1]} cap_typ\n")
    return str(hdr)


def test_kit_transmission_gate(tmp_path, monkeypatch):
    hdr = kit_setup(tmp_path, monkeypatch)
    net = case("ttc_kit_tg.sp")
    try:
        r = analyse(net, "vin", "out", header=hdr, workdir=str(tmp_path / "run"))
        u = analyse(net, "vin", "out", header=hdr, merge=False)
        ac = ac_bandwidth(net, "vin", "out", header=hdr, fstart=1e5, fstop=1e11)
    except TTCError as exc:
        pytest.fail(f"kit netlist did not run: {exc}")
    err = 100.0 * (r.f_pred_hz - ac.f3db_hz) / ac.f3db_hz
    print(f"kit TG: R0 {r.ports[0].r0:.0f} ohm, C {r.ports[0].c * 1e15:.2f} fF, "
          f"prediction {r.f_pred_hz / 1e6:.1f} MHz, .ac {ac.f3db_hz / 1e6:.1f} MHz ({err:+.2f}%)")
    assert len(r.ports) == 1 and sorted(r.ports[0].members) == ["xc", "xw"]
    assert rel(r.ports[0].c, 156.6e-15) < 0.01
    assert len(u.ports) == 2
    assert rel(u.ports[u.index("xc")].c, 151.6e-15) < 0.01
    assert rel(u.ports[u.index("xw")].c, 5.0e-15) < 0.01
    assert rel(u.b1, r.b1) < 1e-6
    # the devices' own capacitance is no port here, so the prediction reads
    # a little above .ac
    assert 0.0 < err < 5.0
    assert r.lf_reactive_ratio < 1e-6
    assert os.path.isfile(tmp_path / "run" / "ttc_lf.sp")
