import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rule_margins.py")

ACTIV, PSD, NWELL, NSD_BLOCK = (1, 0), (14, 0), (31, 0), (7, 21)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def gds(tmp_path, shapes, name="t.gds", top="top"):
    """Write one cell holding boxes given in um: {layer: [(x1, y1, x2, y2), ...]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def run(*args):
    p = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in p.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            key, value = line.split(" = ")
            figures[key] = None if value == "none" else float(value)
    return p, figures


def tie_and_nplus(far_edge_um):
    """A tie at x 0..1 um and an N+ area whose far edge is far_edge_um from it."""
    return {
        ACTIV: [(0, 0, 1, 10), (6, 2, 1 + far_edge_um, 8)],
        PSD: [(-0.5, -0.5, 1.5, 10.5)],
    }


# LATCH-UP


def test_lu_b_exact_distance(tmp_path):
    p, f = run(gds(tmp_path, tie_and_nplus(12.0)))
    assert p.returncode == 0, p.stderr
    assert f["lu_b_distance_um"] == pytest.approx(12.0, abs=0.002)
    assert f["lu_b_margin_um"] == pytest.approx(8.0, abs=0.002)


def test_lu_b_half_and_double(tmp_path):
    _, half = run(gds(tmp_path, tie_and_nplus(6.0), "half.gds"))
    assert half["lu_b_distance_um"] == pytest.approx(6.0, abs=0.002)
    p, double = run(gds(tmp_path, tie_and_nplus(24.0), "double.gds"))
    assert double["lu_b_distance_um"] == pytest.approx(24.0, abs=0.002)
    assert double["lu_b_margin_um"] == pytest.approx(-4.0, abs=0.002)
    assert p.returncode == 1 and "LU.b" in p.stderr


def test_lu_b_diagonal(tmp_path):
    # N+ square beside the tie's corner: the far corner is at (3, 4) um from it
    shapes = {ACTIV: [(0, 0, 1, 1), (2, 2, 4, 5)], PSD: [(0, 0, 1, 1)]}
    _, f = run(gds(tmp_path, shapes))
    assert f["lu_b_distance_um"] == pytest.approx(5.0, abs=0.002)


def test_nplus_inside_well_not_counted(tmp_path):
    shapes = tie_and_nplus(12.0)
    shapes[ACTIV] = shapes[ACTIV] + [(50, 2, 52, 8)]
    shapes[NWELL] = [(49, 0, 53, 10)]
    p, f = run(gds(tmp_path, shapes))
    assert p.returncode == 0, p.stderr
    assert f["lu_b_distance_um"] == pytest.approx(12.0, abs=0.002)


def test_tie_inside_well_is_no_substrate_tie(tmp_path):
    # a p+ area at 5 um from the N+ but inside NWell: the real tie is 12 um away
    shapes = tie_and_nplus(12.0)
    shapes[ACTIV] = shapes[ACTIV] + [(18, 0, 19, 10)]
    shapes[PSD] = shapes[PSD] + [(17.5, -0.5, 19.5, 10.5)]
    shapes[NWELL] = [(17, -1, 20, 11)]
    _, f = run(gds(tmp_path, shapes))
    assert f["lu_b_distance_um"] == pytest.approx(12.0, abs=0.002)


def test_nsd_block_is_no_nplus(tmp_path):
    shapes = tie_and_nplus(12.0)
    shapes[ACTIV] = shapes[ACTIV] + [(40, 2, 42, 8)]
    shapes[NSD_BLOCK] = [(39, 1, 43, 9)]
    _, f = run(gds(tmp_path, shapes))
    assert f["lu_b_distance_um"] == pytest.approx(12.0, abs=0.002)


def test_hierarchy(tmp_path):
    # the tie and the N+ area in a subcell, placed twice 30 um apart
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    row = layout.create_cell("row")
    for layer, boxes in tie_and_nplus(12.0).items():
        for box in boxes:
            row.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for y in (0, 30):
        top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(0, y)))
    layout.write(str(tmp_path / "hier.gds"))
    p, f = run(str(tmp_path / "hier.gds"))
    assert p.returncode == 0, p.stderr
    assert f["lu_b_distance_um"] == pytest.approx(12.0, abs=0.002)


def test_nplus_without_tie_fails(tmp_path):
    p, f = run(gds(tmp_path, {ACTIV: [(0, 0, 2, 2)], METAL1: [(0, 0, 1, 1)]}))
    assert p.returncode == 1
    assert f["lu_b_distance_um"] == float("inf")


# WIDE-METAL SPACE


def test_metal2_wide_space(tmp_path):
    shapes = {METAL2: [(0, 0, 10, 1), (0, 1.5, 10, 2.5)]}
    p, f = run(gds(tmp_path, shapes))
    assert p.returncode == 0, p.stderr
    assert f["metal2_wide_space_um"] == pytest.approx(0.5, abs=1e-6)
    assert f["metal2_wide_margin_um"] == pytest.approx(0.26, abs=1e-6)
    assert f["lu_b_distance_um"] is None
    for name in ("metal1", "metal3", "metal4", "metal5"):
        assert f[f"{name}_wide_space_um"] is None
    assert "metal3_wide_space_um = none" in p.stdout


def test_metal2_double_space(tmp_path):
    _, f = run(gds(tmp_path, {METAL2: [(0, 0, 10, 1), (0, 2.0, 10, 3.0)]}))
    assert f["metal2_wide_space_um"] == pytest.approx(1.0, abs=1e-6)


def test_metal3_not_reported_as_metal2(tmp_path):
    _, f = run(gds(tmp_path, {METAL3: [(0, 0, 10, 1), (0, 1.5, 10, 2.5)]}))
    assert f["metal2_wide_space_um"] is None
    assert f["metal3_wide_space_um"] == pytest.approx(0.5, abs=1e-6)


def test_metal2_too_close(tmp_path):
    p, f = run(gds(tmp_path, {METAL2: [(0, 0, 10, 1), (0, 1.22, 10, 2.22)]}))
    assert f["metal2_wide_space_um"] == pytest.approx(0.22, abs=1e-6)
    assert p.returncode == 1 and "metal2_wide" in p.stderr


@pytest.mark.parametrize("width,wide", [(0.3, False), (0.31, True)])
def test_metal1_width_threshold(tmp_path, width, wide):
    # two lines 0.2 um apart: a space only the wide-line rule forbids
    p, f = run(gds(tmp_path, {METAL1: [(0, 0, 5, width), (0, width + 0.2, 5, 2 * width + 0.2)]}))
    if wide:
        assert f["metal1_wide_space_um"] == pytest.approx(0.2, abs=1e-6)
        assert p.returncode == 1
    else:
        assert f["metal1_wide_space_um"] is None
        assert p.returncode == 0, p.stderr


@pytest.mark.parametrize("length,checked", [(1.0, False), (1.1, True)])
def test_metal2_run_threshold(tmp_path, length, checked):
    # a wide line and a narrow neighbour 0.22 um away, side by side over 'length'
    p, f = run(gds(tmp_path, {METAL2: [(0, 0, 10, 1), (2, 1.22, 2 + length, 1.42)]}))
    if checked:
        assert f["metal2_wide_space_um"] == pytest.approx(0.22, abs=1e-6)
        assert p.returncode == 1
    else:
        assert f["metal2_wide_space_um"] is None
        assert p.returncode == 0, p.stderr
    assert "metal2_wide_space_um = none" in p.stdout or checked


def test_metal2_ten_micron_class(tmp_path):
    # 11 um wide lines over a 20 um run, 0.5 um apart: passes 0.24, breaks 0.6
    p, f = run(gds(tmp_path, {METAL2: [(0, 0, 20, 11), (0, 11.5, 20, 22.5)]}))
    assert f["metal2_wide_space_um"] == pytest.approx(0.5, abs=1e-6)
    assert f["metal2_wide10_space_um"] == pytest.approx(0.5, abs=1e-6)
    assert f["metal2_wide10_margin_um"] == pytest.approx(-0.1, abs=1e-6)
    assert p.returncode == 1 and "metal2_wide10" in p.stderr


@pytest.mark.parametrize("gap,code", [(6.0, 0), (4.0, 1)])
def test_topmetal2(tmp_path, gap, code):
    p, f = run(gds(tmp_path, {TOPMETAL2: [(0, 0, 60, 6), (0, 6 + gap, 60, 12 + gap)]}))
    assert f["topmetal2_wide_space_um"] == pytest.approx(gap, abs=1e-6)
    assert f["topmetal2_wide_margin_um"] == pytest.approx(gap - 5.0, abs=1e-6)
    assert p.returncode == code


# FAILURES


def check_error(p, words):
    assert p.returncode == 2
    assert p.stderr.startswith("rule_margins: error:"), p.stderr
    assert "Traceback" not in p.stderr
    for word in words:
        assert word in p.stderr
    assert " = " not in p.stdout


def test_missing_gds(tmp_path):
    p, _ = run(str(tmp_path / "absent.gds"))
    check_error(p, ["not found", "absent.gds"])


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 20)
    p, _ = run(str(path))
    check_error(p, ["cannot read", "garbled.gds"])


def test_truncated_gds(tmp_path):
    path = gds(tmp_path, {METAL2: [(0, 0, 10, 1)]})
    data = open(path, "rb").read()
    with open(path, "wb") as fh:
        fh.write(data[: len(data) // 2])
    p, _ = run(path)
    check_error(p, ["cannot read"])


def test_empty_gds(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    p, _ = run(str(path))
    check_error(p, ["empty"])
    layout = db.Layout()
    layout.create_cell("top")
    layout.write(str(tmp_path / "blank.gds"))
    p, _ = run(str(tmp_path / "blank.gds"))
    check_error(p, ["no shapes"])


def test_top_cell(tmp_path):
    path = gds(tmp_path, tie_and_nplus(12.0), top="array")
    p, f = run(path, "--top", "array")
    assert p.returncode == 0 and f["lu_b_distance_um"] == pytest.approx(12.0, abs=0.002)
    p, _ = run(path, "--top", "nocell")
    check_error(p, ["nocell"])
    layout = db.Layout()
    layout.read(path)
    layout.create_cell("other").shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "two.gds"))
    p, _ = run(str(tmp_path / "two.gds"))
    check_error(p, ["2 top cells", "--top"])
