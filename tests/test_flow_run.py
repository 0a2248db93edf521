import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def swap_corners(text):
    return text.replace(" slow ", " @ ").replace(" fast ", " slow ").replace(" @ ", " fast ")


# ---- SLACK AND COUNTS FROM figures.tcl -----------------------------------------------

def test_figures_of_a_clean_run():
    figures = flow.parse_figures(case("flow_figures_pass.log"))
    assert figures["setup"] == pytest.approx(0.007578, abs=1e-6)   # slow is worst
    assert figures["hold"] == pytest.approx(0.102037, abs=1e-6)    # fast is worst
    assert (figures["antenna"], figures["check_setup"]) == (0, 0)
    assert figures["unconstrained"] == [] and figures["unrouted"] == []


def test_worst_is_taken_whichever_corner_holds_it():
    figures = flow.parse_figures(swap_corners(case("flow_figures_pass.log")))
    assert figures["setup"] == pytest.approx(0.007578, abs=1e-6)   # now at fast
    assert figures["hold"] == pytest.approx(0.102037, abs=1e-6)    # now at slow


def test_negative_slack_keeps_its_sign():
    text = case("flow_figures_pass.log").replace("setup fast 0.54", "setup fast -0.54")
    assert flow.parse_figures(text)["setup"] == pytest.approx(-0.540053, abs=1e-6)


def test_unconstrained_outputs_are_counted():
    figures = flow.parse_figures(case("flow_figures_unconstrained.log"))
    assert len(figures["unconstrained"]) == 23       # 9 results max and min, 5 dac min
    assert "output dac[4] min" in figures["unconstrained"]
    assert figures["check_setup"] == 18              # 9 missing delays, 9 endpoints


@pytest.mark.parametrize("edit, message", [
    (("roamac_flow hold fast 0.10203710387657694\n", ""), "no hold slack at fast"),
    (("roamac_flow setup slow 0.007578382580422615", "roamac_flow setup slow 1e+30"),
     "out of range"),
    (("roamac_flow setup slow 0.007578382580422615", "roamac_flow setup slow inf"),
     "out of range"),
    (("roamac_flow setup slow 0.007578382580422615", "roamac_flow setup slow 0.0O7"),
     "not a number"),
    (("roamac_flow hold fast", "roamac_flow hold slow"), "printed twice"),
    (("roamac_flow end\n", ""), "did not reach its end"),
    (("roamac_flow antenna 0\n", ""), "no antenna count"),
    (("roamac_flow antenna 0", "roamac_flow antenna many"), "unreadable figure line"),
    (("roamac_flow check_setup end\n", ""), "no end"),
    (("roamac_flow check_setup begin\n", "roamac_flow check_setup begin\nWarning: odd\n"),
     "no count"),
    (("roamac_flow check_setup begin\n", "roamac_flow check_setup begin\nclk\n"),
     "unreadable check_setup"),
])
def test_garbled_or_missing_figures_fail(edit, message):
    text = case("flow_figures_pass.log")
    assert edit[0] in text
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_figures(text.replace(edit[0], edit[1]))


def test_empty_log_fails():
    with pytest.raises(flow.FlowError, match="did not reach its end"):
        flow.parse_figures("")


# ---- DETAILED ROUTING DRC ------------------------------------------------------------

def test_drc_entries_agree_with_the_route_log():
    assert flow.route_drc(case("flow_drc_32.rpt"), case("flow_route_32.log")) == 32
    assert flow.route_drc("", case("flow_route_clean.log")) == 0


@pytest.mark.parametrize("report, log, message", [
    ("", "flow_route_32.log", "counts 32 violations, its report 0"),
    ("flow_drc_32.rpt", "flow_route_clean.log", "counts 0 violations, its report 32"),
    ("flow_drc_32.rpt", "", "no final violation count"),
])
def test_drc_disagreement_or_missing_count_fails(report, log, message):
    report = case(report) if report else ""
    log = case(log) if log else ""
    with pytest.raises(flow.FlowError, match=message):
        flow.route_drc(report, log)


def test_garbled_drc_report_fails():
    report = case("flow_drc_32.rpt").replace("violation type: Short", "Short", 1)
    with pytest.raises(flow.FlowError, match="unreadable DRC report"):
        flow.route_drc(report, case("flow_route_32.log"))


# ---- OPENS IN THE EXTRACTION ---------------------------------------------------------

def test_connected_nets_have_no_open():
    assert flow.open_nets(case("flow_nets.spef")) == []


def test_a_missing_resistor_opens_its_net():
    line = "2 *5:8 *5:10 1.7776 \n"
    assert line in case("flow_nets.spef")
    text = case("flow_nets.spef").replace(line, "")
    assert flow.open_nets(text) == ["_004_"]


def test_a_port_net_with_no_resistors_is_open():
    text = case("flow_nets.spef")
    for line in ("1 *315:X *3:10 42.3936 \n", "2 *3:10 cal_done 28.1752 \n"):
        assert line in text
        text = text.replace(line, "")
    assert flow.open_nets(text) == ["cal_done"]


def test_garbled_or_empty_extraction_fails():
    with pytest.raises(flow.FlowError, match="unreadable SPEF resistor"):
        flow.open_nets(case("flow_nets.spef").replace("2 *5:8 *5:10 1.7776", "2 *5:8 1.7776"))
    with pytest.raises(flow.FlowError, match="no nets"):
        flow.open_nets("")


# ---- THE SCRIPT ----------------------------------------------------------------------

def test_a_failing_or_stalled_step_fails(tmp_path):
    env = dict(os.environ)
    with pytest.raises(flow.FlowError, match=r"failed \(exit 3\)"):
        flow.run(["sh", "-c", "exit 3"], tmp_path / "failing.log", env, 1)
    with pytest.raises(flow.FlowError, match="ran past"):
        flow.run(["sh", "-c", "sleep 30 & sleep 30"], tmp_path / "stalled.log", env, 0.01)


def test_script_fails_without_the_flow(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], cwd=tmp_path,
                          env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "FLOW_HOME is not set" in done.stderr
    assert "=" not in done.stdout
