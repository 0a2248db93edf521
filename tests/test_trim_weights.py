"""Tests of the trim bench's arithmetic (benches/trim_weights.py).

Known bit weights give known steps; a weight off by a factor of 2 or of the wrong sign
shows in the steps; a garbled or missing simulator output fails.
"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_weights as tw  # noqa: E402
from measure import MeasureError  # noqa: E402

BINARY = [1.5, 3.0, 6.0, 12.0, 24.0, 48.0]      # mV, an ideal six-bit bank


def single_offsets(offset_zero, bit_weights):
    return [offset_zero - w for w in bit_weights]


def test_binary_weights_give_equal_steps():
    weights, curvature, error = tw.weights(50.0, single_offsets(50.0, BINARY), 50.0 - sum(BINARY))
    assert weights == pytest.approx(BINARY)
    assert curvature == pytest.approx(0.0, abs=1e-9)
    assert error == pytest.approx(0.0)
    offsets = tw.offsets(50.0, weights, curvature)
    assert len(offsets) == 64
    assert offsets[0] == pytest.approx(50.0)
    assert offsets[63] == pytest.approx(50.0 - 94.5)
    assert tw.steps(offsets) == pytest.approx([1.5] * 63, abs=1e-6)


def quadratic_bank(bit_weights, curvature, offset_zero=50.0):
    """Bisected offsets of a bank whose offset is off(0) - x - q x^2."""
    def offset(x):
        return offset_zero - x - curvature * x * x
    return offset_zero, [offset(w) for w in bit_weights], offset(sum(bit_weights))


def test_quadratic_bank_recovered():
    zero, single, full = quadratic_bank(BINARY, 2e-3)
    weights, curvature, error = tw.weights(zero, single, full)
    assert weights == pytest.approx(BINARY, rel=1e-6)
    assert curvature == pytest.approx(2e-3, rel=1e-6)
    assert error < 0                        # the plain sum falls short of the span
    step_list = tw.steps(tw.offsets(zero, weights, curvature))
    # each step is 1.5 mV times the slope 1 + 2 q x at its middle
    assert step_list[0] == pytest.approx(1.5 + 2e-3 * 1.5 ** 2)
    assert step_list[62] == pytest.approx(1.5 * (1 + 2e-3 * (93.0 + 94.5)))
    assert tw.worst(step_list) == (62, 0)


def test_heavy_lowest_bit_alternates():
    heavy = [3.0] + BINARY[1:]              # bit 0 twice its weight
    weights, _, _ = tw.weights(*quadratic_bank(heavy, 0.0))
    step_list = tw.steps(tw.offsets(50.0, weights))
    assert step_list[0] == pytest.approx(3.0)
    assert step_list[1] == pytest.approx(0.0, abs=1e-6)
    assert max(step_list) == pytest.approx(3.0)
    assert min(step_list) == pytest.approx(0.0, abs=1e-6)


def test_light_top_bit_gives_one_short_step():
    light = BINARY[:5] + [24.0]             # bit 5 at half its weight
    weights, _, _ = tw.weights(*quadratic_bank(light, 0.0))
    step_list = tw.steps(tw.offsets(50.0, weights))
    assert step_list[31] == pytest.approx(24.0 - 46.5, abs=1e-6)
    largest, smallest = tw.worst(step_list)
    assert smallest == 31
    assert step_list[largest] == pytest.approx(1.5, abs=1e-6)


def test_wrong_sign_weight_refused():
    with pytest.raises(MeasureError, match="does not lower"):
        tw.weights(50.0, single_offsets(50.0, [-1.5] + BINARY[1:]), 50.0 - 91.5)


def test_weights_refuse_a_span_that_does_not_fall():
    with pytest.raises(MeasureError, match="does not fall"):
        tw.weights(-50.0, single_offsets(-50.0, [-w for w in BINARY]), 44.5)


def test_carry():
    assert [tw.carry(c) for c in (0, 1, 2, 3, 7, 31, 47, 62)] == [0, 1, 0, 2, 3, 5, 4, 0]


def test_pairs_to_confirm_pick_each_carrys_largest():
    step_list = [1.0] * 63
    step_list[31] = 4.0                     # carry 5
    step_list[47] = 3.0                     # carry 4, above its twin at 15
    step_list[2] = 2.0                      # carry 0
    pairs = tw.pairs_to_confirm(step_list)
    assert pairs == {0: 2, 1: 1, 2: 3, 3: 7, 4: 47, 5: 31}


def test_corrected_scales_by_carry():
    step_list = [1.0] * 63
    ratios = {0: 1.0, 1: 1.0, 2: 1.0, 3: 1.0, 4: 2.0, 5: 0.5}
    fixed = tw.corrected(step_list, ratios)
    assert fixed[15] == 2.0 and fixed[47] == 2.0
    assert fixed[31] == 0.5
    assert fixed[30] == 1.0


def test_worst_picks_either_order():
    assert tw.worst([1.0, 3.0, 2.0, 0.5]) == (1, 3)
    assert tw.worst([0.5, 2.0, 3.0, 1.0]) == (2, 0)


def test_half_unit_budget():
    low, high = tw.half_unit_budget([1.5] * 63, 4.0)
    assert low == pytest.approx(3.0 - 4.0)
    assert high == pytest.approx(3.0)
    step_list = [1.5] * 63
    step_list[31] = 5.5                     # a heavy top bit: one long step of the upper bits
    low, high = tw.half_unit_budget(step_list, 4.0)
    assert low == pytest.approx(7.0 - 4.0)
    assert high == pytest.approx(3.0)


LOG = """ngspice banner
edge_offset_code0_mv = 0
offset_code0_mv = 80.481
edge_offset_code63_mv = 0
offset_code63_mv = -91.25
"""


def test_parse():
    found = tw.parse(LOG, ["offset_code0_mv", "offset_code63_mv"])
    assert found == {"offset_code0_mv": 80.481, "offset_code63_mv": -91.25}


def test_parse_missing_value():
    with pytest.raises(MeasureError, match="no value for offset_code63_mv"):
        tw.parse(LOG.replace("offset_code63_mv = -91.25", ""), ["offset_code0_mv", "offset_code63_mv"])


def test_parse_garbled_value():
    with pytest.raises(MeasureError, match="not a number"):
        tw.parse(LOG.replace("-91.25", "-91.2.5"), ["offset_code63_mv"])


def test_parse_edge_fails():
    with pytest.raises(MeasureError, match="offset_code0_mv ended at an end"):
        tw.parse(LOG.replace("edge_offset_code0_mv = 0", "edge_offset_code0_mv = 1"), ["offset_code0_mv"])


def test_parse_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        tw.parse(LOG + "offset_code0_mv = 80.5\n", ["offset_code0_mv"])


def test_parse_empty_log_fails():
    with pytest.raises(MeasureError, match="no value"):
        tw.parse("", ["offset_code0_mv"])


def test_bench_refuses_to_run_outside_signoff():
    import os
    import subprocess
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
