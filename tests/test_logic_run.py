import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import run as logic  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---- summaries --------------------------------------------------------------------------

def test_sar_summary_pass():
    r = logic.parse_sar(case("logic_sar_pass.log"))
    assert r == {"ncol": 1, "checks": 50848, "failures": 0, "cal_done_ns": 296.5,
                 "first_valid_ns": 346.5}


def test_sar_summary_failing_reads_the_total_not_a_kind():
    r = logic.parse_sar(case("logic_sar_failing.log"))
    assert r["ncol"] == 4
    assert r["failures"] == 19808
    assert r["checks"] == 127093


def test_sar_summary_missing_after_timeout():
    with pytest.raises(logic.BenchError, match="0 lines"):
        logic.parse_sar(case("logic_sar_timeout.log"))


def test_sar_summary_garbled():
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.parse_sar(case("logic_sar_garbled.log"))


def test_sar_summary_twice():
    text = case("logic_sar_pass.log")
    with pytest.raises(logic.BenchError, match="2 lines"):
        logic.parse_sar(text + text)


def test_reset_summary_pass():
    r = logic.parse_reset(case("logic_reset_pass.log"))
    assert r == {"ncol": 1, "seed": 20261, "resets": 29, "checks": 25464, "unknowns": 0,
                 "failures": 0}


def test_reset_summary_unknowns_and_failures_apart():
    r = logic.parse_reset(case("logic_reset_unknowns.log"))
    assert r["unknowns"] == 525
    assert r["failures"] == 2


def test_reset_summary_not_taken_from_the_sar_bench():
    with pytest.raises(logic.BenchError, match="0 lines"):
        logic.parse_reset(case("logic_sar_pass.log"))


# ---- lint -------------------------------------------------------------------------------

def test_lint_clean_text():
    assert logic.lint_clean(0, case("logic_lint_clean.log"))


def test_lint_warning_text_fails_even_with_exit_0():
    assert not logic.lint_clean(0, case("logic_lint_warning.log"))


def test_lint_exit_code_fails_with_clean_text():
    assert not logic.lint_clean(1, case("logic_lint_clean.log"))


def test_lint_real_verilator():
    bad = subprocess.run(["verilator", "--lint-only", "-Wall", CASES / "logic_lint_warning.sv"],
                         capture_output=True, text=True, cwd=CASES)
    assert not logic.lint_clean(bad.returncode, bad.stdout + bad.stderr)
    good = subprocess.run(["verilator", "--lint-only", "-Wall", ROOT / "rtl" / "roamac_sar.sv"],
                          capture_output=True, text=True, cwd=CASES)
    assert logic.lint_clean(good.returncode, good.stdout + good.stderr)


# ---- totals, with the tools replaced by their logs ---------------------------------------

def fake_tools(monkeypatch, sar_logs):
    def simulate(workdir, top, ncol, plusargs=()):
        if top == "tb_sar":
            return sar_logs[ncol]
        return case("logic_reset_pass.log").replace("ncol=1", f"ncol={ncol}")

    monkeypatch.setattr(logic, "simulate", simulate)
    monkeypatch.setattr(logic, "run", lambda cmd, cwd, log: (0, case("logic_lint_clean.log")))


def test_totals(monkeypatch, tmp_path):
    fake_tools(monkeypatch, {1: case("logic_sar_pass.log"), 4: case("logic_sar_failing.log")})
    checks, failures, unknowns, _ = logic.bench(tmp_path)
    assert checks == 50848 + 127093 + 1 + 2 * 25464
    assert failures == 19808
    assert unknowns == 0


@pytest.mark.parametrize("slow", [1, 4])
def test_calibration_time_grows_with_columns(monkeypatch, tmp_path, slow):
    logs = {n: case("logic_sar_pass.log").replace("ncol=1", f"ncol={n}") for n in (1, 4)}
    logs[slow] = logs[slow].replace("cal_done_ns=296.500", "cal_done_ns=346.500")
    fake_tools(monkeypatch, logs)
    _, failures, _, notes = logic.bench(tmp_path)
    assert failures == 1
    assert any("differs with the column count" in n for n in notes)


def test_wrong_column_count_reported(monkeypatch, tmp_path):
    fake_tools(monkeypatch, {1: case("logic_sar_pass.log"), 4: case("logic_sar_pass.log")})
    with pytest.raises(logic.BenchError, match="reports 1 columns"):
        logic.bench(tmp_path)


def test_missing_tool(tmp_path):
    with pytest.raises(logic.BenchError, match="tool missing"):
        logic.run(["no-such-simulator", "-V"], tmp_path, tmp_path / "x.log")


def test_lint_warning_stops_the_bench(monkeypatch, tmp_path):
    fake_tools(monkeypatch, {n: case("logic_sar_pass.log").replace("ncol=1", f"ncol={n}")
                             for n in (1, 4)})
    monkeypatch.setattr(logic, "run", lambda cmd, cwd, log: (0, case("logic_lint_warning.log")))
    with pytest.raises(logic.BenchError, match="lint not clean"):
        logic.bench(tmp_path)


def test_missing_summary_exits_non_zero(monkeypatch, tmp_path):
    fake_tools(monkeypatch, {1: case("logic_sar_timeout.log"), 4: case("logic_sar_pass.log")})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["run.py"])
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code == 1
