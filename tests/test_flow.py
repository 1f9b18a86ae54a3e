# ---------------------------------------------------------------------------
# test_flow.py  flow report reading on known excerpts
# ---------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------
def test_clean_route_has_no_violations():
    assert flow.route_violations(case("flow_drc_clean.rpt")) == 0


def test_each_entry_counts_once():
    assert flow.route_violations(case("flow_drc_three.rpt")) == 3


@pytest.mark.parametrize("text", [
    case("flow_drc_cut.rpt"),
    case("flow_drc_three.rpt").replace("bbox = ", "box: "),
    case("flow_drc_three.rpt").replace("srcs:", "sources:"),
    "Number of violations = 0\n",
])
def test_garbled_violation_report_fails(text):
    with pytest.raises(flow.BadReport):
        flow.route_violations(text)


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
def test_known_slacks():
    # setup is worst in the slow corner's second group, hold at the fast corner
    worst = flow.worst_slacks(case("flow_timing_5ns.rpt"), 5.0)
    assert worst == {"setup": 0.5005, "hold": 0.1374}


def test_worst_picked_in_the_other_order():
    # setup is worst in the fast corner's second group, hold at the slow corner
    worst = flow.worst_slacks(case("flow_timing_2p5ns.rpt"), 2.5)
    assert worst == {"setup": -2.1, "hold": 0.062}


def test_worst_group_in_either_order():
    table = "Group Slack\n-----\n{}\n{}\n"
    first, second = "path delay   0.4246", "clk   -1.8800"
    assert flow.group_slack(table.format(first, second), "setup slow") == -1.88
    assert flow.group_slack(table.format(second, first), "setup slow") == -1.88


def test_report_of_the_other_period_fails():
    with pytest.raises(flow.BadReport):
        flow.worst_slacks(case("flow_timing_5ns.rpt"), 2.5)


def drop_section(text, title):
    start = text.index(f"\n{title}\n")
    start = text.rindex("\n=", 0, start)
    end = text.find("\n=", start + 2)
    return text[:start] + (text[end:] if end > 0 else "\n")


KNOWN = case("flow_timing_5ns.rpt")


@pytest.mark.parametrize("text", [
    "",
    KNOWN.replace("clock period 5.0 ns", "clock period five ns"),
    KNOWN.replace("clock period 5.0 ns\n", ""),
    drop_section(KNOWN, "hold fast"),
    drop_section(KNOWN, "setup slow"),
    KNOWN.replace("0.1374", "INF"),
    KNOWN.replace("0.5251", "1e+30"),
    KNOWN.replace("clk                                     0.5251", "No paths found."),
    KNOWN.replace("hold fast", "hold slow"),
])
def test_garbled_slack_report_fails(text):
    with pytest.raises(flow.BadReport):
        flow.worst_slacks(text, 5.0)


# ---------------------------------------------------------------------------
# Reports in a run folder
# ---------------------------------------------------------------------------
def run_folder(root):
    reports = root / flow.REPORTS
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_drc_three.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_timing_5ns.rpt", root / flow.timing_report(5.0))
    shutil.copy(CASES / "flow_timing_2p5ns.rpt", root / flow.timing_report(2.5))
    return reports


def test_figures_of_a_run(tmp_path):
    run_folder(tmp_path)
    assert flow.figures(tmp_path) == [
        "route_violations = 3",
        "setup_slack_ns = 0.5005",
        "hold_slack_ns = 0.1374",
        "setup_slack_400mhz_ns = -2.1000",
        "hold_slack_400mhz_ns = 0.0620",
    ]


@pytest.mark.parametrize("missing", ["5_route_drc.rpt", "timing_5.0ns.rpt", "timing_2.5ns.rpt"])
def test_missing_report_fails(tmp_path, missing):
    reports = run_folder(tmp_path)
    (reports / missing).unlink()
    with pytest.raises(flow.BadReport):
        flow.figures(tmp_path)


# ---------------------------------------------------------------------------
# Bench exit
# ---------------------------------------------------------------------------
def bench(monkeypatch, tmp_path, script_text):
    script = tmp_path / "run.sh"
    script.write_text(script_text)
    work = tmp_path / "work"
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    return work


def test_failed_flow_exits_non_zero(monkeypatch, tmp_path, capsys):
    bench(monkeypatch, tmp_path, "echo route = 0\nexit 3\n")
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code not in (0, None)
    assert capsys.readouterr().out == ""


def test_flow_without_reports_exits_non_zero(monkeypatch, tmp_path, capsys):
    bench(monkeypatch, tmp_path, "exit 0\n")
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code not in (0, None)
    assert capsys.readouterr().out == ""


def test_bench_prints_the_figures(monkeypatch, tmp_path, capsys):
    work = bench(monkeypatch, tmp_path, "echo setup_slack_ns = 9\n")
    run_folder(work)
    flow.main()
    assert capsys.readouterr().out.splitlines() == flow.figures(work)
