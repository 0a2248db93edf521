import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import detection as d  # noqa: E402


def tail(n, p, at_least):
    return sum(math.comb(n, k) * p ** k * (1 - p) ** (n - k) for k in range(at_least, n + 1))


# CLOSED FORM WITH THE COLUMN'S ERRORS OFF

@pytest.mark.parametrize("threshold", [12, 14])
@pytest.mark.parametrize("p", [1e-3, 0.02, 0.1])
def test_errors_off_is_binomial_tail(threshold, p):
    r = d.rates(d.Errors.off(), p, threshold)
    # a miss is more than 16 - threshold chip errors
    assert r["missed"] == pytest.approx(tail(16, p, 16 - threshold + 1), rel=1e-12)
    assert r["false_alarm"] == pytest.approx(tail(16, 0.5, threshold), rel=1e-12)
    assert r["missed_column"] == 0 and r["false_alarm_column"] == 0


def test_thresholds_in_both_orders():
    low, high = d.rates(d.Errors.off(), 0.05, 12), d.rates(d.Errors.off(), 0.05, 14)
    assert low["missed"] < high["missed"]
    assert low["false_alarm"] > high["false_alarm"]


# ONE CONVERSION

def test_code_is_count_with_small_errors():
    e = d.Errors(ktc=0.02, noise=0.03, residual_max=0.05, cap_rel_cm=0.008)
    for count in (0, 7, 16):
        p = d.code_probabilities(e, count)
        assert p.sum() == pytest.approx(1, abs=1e-9)
        assert p[count] > 1 - 1e-9


def test_residual_offset_pushes_codes_up():
    # level = count + 1/2 + r with r uniform on (0, 0.6]: code + 1 when r > 1/2, 1/6 of cases
    e = d.Errors(ktc=0, noise=0.005, residual_max=0.6, cap_rel_cm=0)
    p = d.code_probabilities(e, 9)
    assert p[10] == pytest.approx(1 / 6, abs=0.02)
    assert p[8] < 1e-6


def test_noise_of_half_an_lsb_splits_codes():
    # decisions half an LSB from their thresholds: about Q(1) to each neighbour at the last bit
    e = d.Errors(ktc=0, noise=0.5, residual_max=0, cap_rel_cm=0)
    p = d.code_probabilities(e, 8)
    assert 0.5 < p[8] < 0.8
    assert p[7] > 0.05 and p[9] > 0.05


# MONTE CARLO AGAINST THE CLOSED FORM

def test_monte_carlo_agrees_with_closed_form():
    # noise raised so that the channel's and the column's misses both pass 100 events
    e = d.Errors(ktc=0.2, noise=0.35, residual_max=0.09, cap_rel_cm=0.0083)
    words = 10 ** 6
    r = d.rates(e, 0.05, 14)
    events, caused = d.simulate(e, 0.05, 14, words, seed=1)
    assert caused >= 100 and events - caused >= 100
    for simulated, rate in ((events, r["missed"]), (caused, r["missed_column"])):
        expected = rate * words
        assert abs(simulated - expected) < 4 * math.sqrt(expected)

    fa, fa_caused = d.simulate(e, 0.05, 14, words, seed=2, preamble=False)
    expected = r["false_alarm"] * words
    assert abs(fa - expected) < 4 * math.sqrt(expected)
    assert abs(fa_caused - r["false_alarm_column"] * words) < 4 * math.sqrt(r["false_alarm_column"] * words)


# BAD INPUT

@pytest.mark.parametrize("args", [(-0.1, 0, 0, 0), (0, float("nan"), 0, 0), (0, 0, -1, 0)])
def test_bad_error_source_refused(args):
    with pytest.raises(ValueError):
        d.Errors(*args)


def test_bad_threshold_count_and_rate_refused():
    with pytest.raises(ValueError):
        d.rates(d.Errors.off(), 0.01, 0)
    with pytest.raises(ValueError):
        d.rates(d.Errors.off(), 1.5, 14)
    with pytest.raises(ValueError):
        d.code_probabilities(d.Errors.off(), 17)


def test_binomial_weights():
    w = d.binomial(16, 0.1)
    assert w.sum() == pytest.approx(1)
    assert w[0] == pytest.approx(0.9 ** 16)
    assert np.argmax(w) == 1


# THE MODEL BENCH'S FIGURES

from model import missed_detection as md  # noqa: E402

FIGURES = ("model.lsb_mv = 17.3\nmodel.ktc_uv = 130\nmodel.noise_uv = 400\n"
           "model.trim_step_mv = 1.73\n")


def test_figures_read_into_lsb(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("model bench\n" + FIGURES)
    e = md.errors_from(md.read_figures(path))
    assert e.noise == pytest.approx(400e-6 / 17.3e-3)
    assert e.residual_max == pytest.approx(0.1)
    assert e.cap_rel_cm == pytest.approx(0.01 / 1.2)


@pytest.mark.parametrize("text", [FIGURES.replace("model.noise_uv = 400\n", ""),
                                  FIGURES.replace("= 130", "= 1.3e2x"),
                                  FIGURES.replace("= 17.3", "= -17.3"), ""])
def test_missing_or_garbled_figures_refused(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        md.read_figures(path)


def test_missing_figures_file_refused(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        md.read_figures(tmp_path / "none.txt")
