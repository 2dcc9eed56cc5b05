"""The flow bench's reading of the stock flow's reports (skacq.flow): known answers from a run
written by hand (tests/cases/flow_run), the worst of unequal values in both orders, and missing
or garbled reports, which must fail."""
import shutil
from pathlib import Path

import pytest

from skacq import flow

CASE = Path(__file__).parent / "cases" / "flow_run"


def test_known_run():
    fig = flow.figures(CASE / "reports", CASE / "logs")
    assert fig["route_violations"] == 2
    assert fig["clock_period_ns"] == pytest.approx(2.0)
    assert fig["derate_pct"] == pytest.approx(5.0)
    assert fig["setup_slack_slow_ns"] == pytest.approx(0.1234)
    assert fig["hold_slack_slow_ns"] == pytest.approx(0.0375)
    assert fig["setup_slack_fast_ns"] == pytest.approx(0.718)
    assert fig["hold_slack_fast_ns"] == pytest.approx(0.0095)
    assert fig["cells"] == 2115
    assert fig["area_um2"] == pytest.approx(238.427)
    assert fig["die_um2"] == pytest.approx(620.11)
    assert fig["utilisation_pct"] == pytest.approx(46.0233)
    assert fig["power_slow_uw"] == pytest.approx(1310.0)
    assert fig["power_fast_uw"] == pytest.approx(1910.0)


def test_worst_slack_lines():
    text = "worst slack max -12.5000\nworst slack min 3.2500\n"
    assert flow.worst_slack_ps(text, "max") == -12.5
    assert flow.worst_slack_ps(text, "min") == 3.25
    for bad in ("worst slack max abc\n", "worst slack max INF\n", "worst slack max\n",
                "worst slack max 1.0\nworst slack max 2.0\n", "slack max 1.0\n", ""):
        with pytest.raises(flow.FlowError):
            flow.worst_slack_ps(bad, "max")


def test_clock_period():
    rpt = (CASE / "reports" / "7_sta_slow.rpt").read_text()
    assert flow.clock_period_ps(rpt) == 2000.0
    with pytest.raises(flow.FlowError):
        flow.clock_period_ps(rpt, "nokit_clock")
    with pytest.raises(flow.FlowError):
        flow.clock_period_ps(rpt.replace("2000.00", "2.0ns"))


def test_derate_least_of_early_and_late_both_orders():
    assert flow.derate_pct("set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n") == pytest.approx(3.0)
    assert flow.derate_pct("set_timing_derate -late 1.05\nset_timing_derate -early 0.97\n") == pytest.approx(3.0)
    assert flow.derate_pct("set_timing_derate -early 0.95\nset_timing_derate -late 1.02\n") == pytest.approx(2.0)
    assert flow.derate_pct("set_timing_derate -late 1.02\nset_timing_derate -early 0.95\n") == pytest.approx(2.0)
    # nets derated less than cells: the nets' figure counts
    sdc = ("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
           "set_timing_derate -net_delay -early 0.99\n")
    assert flow.derate_pct(sdc) == pytest.approx(1.0)


def test_derate_missing_or_garbled_fails():
    for bad in ("set_timing_derate -early 0.95\n", "set_timing_derate -late 1.05\n", "",
                "set_timing_derate -early x\nset_timing_derate -late 1.05\n",
                "set_timing_derate -early\nset_timing_derate -late 1.05\n",
                "set_timing_derate -cell_delay -early 0.95\nset_timing_derate -late 1.05\n"):
        with pytest.raises(flow.FlowError):
            flow.derate_pct(bad)


def test_check_setup_names_each_unconstrained_port_and_nothing_when_clean():
    rpt = (CASE / "reports" / "7_sta_slow.rpt").read_text()
    assert flow.unconstrained(rpt) == []
    loose = rpt.replace("check_setup begin\n", "check_setup begin\n"
                        "Warning: There are 2 input ports missing set_input_delay.\n  init_band[0]\n  init_band[1]\n"
                        "Warning: There is 1 unconstrained endpoint.\n  band[1]\n")
    assert flow.unconstrained(loose) == ["init_band[0]", "init_band[1]", "band[1]"]


@pytest.mark.parametrize("bad", [
    "Warning: There are 2 input ports missing set_input_delay.\n  init_band[0]\n",   # one name short
    "Warning: There are two unconstrained endpoints.\n  band[0]\n  band[1]\n",       # count garbled
    "band[0]\n",                                                                     # a name with no warning
])
def test_a_garbled_check_setup_section_fails(bad):
    rpt = (CASE / "reports" / "7_sta_slow.rpt").read_text().replace("check_setup begin\n", "check_setup begin\n" + bad)
    with pytest.raises(flow.FlowError):
        flow.unconstrained(rpt)


def test_a_report_without_its_check_setup_section_fails_and_one_that_is_loose_stops_the_figures(tmp_path):
    rpt = (CASE / "reports" / "7_sta_fast.rpt").read_text()
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.unconstrained(rpt.replace("check_setup end\n", ""))
    shutil.copytree(CASE, tmp_path / "run")
    p = tmp_path / "run" / "reports" / "7_sta_fast.rpt"
    p.write_text(rpt.replace("check_setup begin\n", "check_setup begin\nWarning: There is 1 unconstrained endpoint.\n  band[1]\n"))
    with pytest.raises(flow.FlowError, match=r"fast corner.*band\[1\]"):
        flow.figures(tmp_path / "run" / "reports", tmp_path / "run" / "logs")


def test_route_violations():
    log = (CASE / "logs" / "5_2_route.log").read_text()
    drc = (CASE / "reports" / "5_route_drc.rpt").read_text()
    assert flow.route_violations(log, drc) == 2
    clean = log.replace("violations = 2.", "violations = 0.")
    assert flow.route_violations(clean, "") == 0
    with pytest.raises(flow.FlowError):
        flow.route_violations(clean, drc)            # the log and the report disagree
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError):
        flow.route_violations("Number of violations = many.\n", "")


def test_power_by_corner_in_either_order():
    rpt = (CASE / "reports" / "6_finish.rpt").read_text()
    p = flow.power_w(rpt)
    assert p == {"slow": pytest.approx(1.31e-3), "fast": pytest.approx(1.91e-3)}
    head, rest = rpt.split("Corner: slow", 1)
    slow, fast = rest.split("Corner: fast", 1)
    fast, tail = fast.split("\n\n", 1)
    swapped = head + "Corner: fast" + fast + "\nCorner: slow" + slow + "\n" + tail
    assert flow.power_w(swapped) == {"slow": pytest.approx(1.31e-3), "fast": pytest.approx(1.91e-3)}
    with pytest.raises(flow.FlowError):
        flow.power_w(rpt.replace("Corner: fast", "Corner: typ"))
    with pytest.raises(flow.FlowError):
        flow.power_w(rpt.replace("1.31e-03", "n/a"))
    with pytest.raises(flow.FlowError):
        flow.power_w(rpt.replace("finish report_power", "finish report_area"))


@pytest.mark.parametrize("missing", ["reports/7_sta_fast.rpt", "reports/7_sta_slow.sdc",
                                     "reports/5_route_drc.rpt", "logs/5_2_route.log",
                                     "logs/6_report.json", "reports/6_finish.rpt"])
def test_missing_report_fails(tmp_path, missing):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / missing).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path / "run" / "reports", tmp_path / "run" / "logs")


def test_metric_missing_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    p = tmp_path / "run" / "logs" / "6_report.json"
    p.write_text(p.read_text().replace("finish__design__die__area", "finish__design__die"))
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path / "run" / "reports", tmp_path / "run" / "logs")


def test_no_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(flow.FlowError):
        flow.run(tmp_path / "work")


def test_the_flow_fault_says_it_is_deliberate_and_applies_to_a_copy(tmp_path):
    import subprocess
    from skacq import ROOT
    patch = ROOT / "tests" / "faults" / "flow_hold_repair.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    shutil.copytree(ROOT / "flow", tmp_path / "flow")
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "repair_timing_helper -setup" in (tmp_path / "flow" / "post_cts.tcl").read_text()
    assert "export SKIP_INCREMENTAL_REPAIR = 1" in (tmp_path / "flow" / "config.mk").read_text()
    for f in ("post_cts.tcl", "config.mk"):
        assert "SKIP_INCREMENTAL_REPAIR" not in (ROOT / "flow" / f).read_text()
