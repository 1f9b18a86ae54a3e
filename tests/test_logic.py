# ---------------------------------------------------------------------------
# test_logic.py  reading and running the logic command bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def test_clean_bench_reads_zero():
    assert logic.read_log(case("logic_bench_clean.log"), "failures") == 0


def test_failing_bench_counts_each_fail_line():
    assert logic.read_log(case("logic_bench_failing.log"), "failures") == 3


def test_reset_test_reads_its_own_figure():
    assert logic.read_log(case("logic_reset_unknown.log"), "unknown_outputs") == 2


def test_last_line_of_the_other_bench_is_refused():
    with pytest.raises(logic.BenchFailed):
        logic.read_log(case("logic_reset_unknown.log"), "failures")


@pytest.mark.parametrize("name", [
    "logic_bench_truncated.log",
    "logic_bench_miscount.log",
    "logic_bench_stray.log",
    "logic_bench_garbled.log",
])
def test_broken_logs_fail(name):
    with pytest.raises(logic.BenchFailed):
        logic.read_log(case(name), "failures")


@pytest.mark.parametrize("text", [
    "",
    "logic checks 0\nlogic failures 0\n",
    "logic failures 0\n",
    "FAIL 5.000 ns: phi1\nlogic checks 10\nlogic failures 2\n",
    "FAIL 5.000 ns: phi1\nFAIL 10.000 ns: phi2\nlogic checks 10\nlogic failures 1\n",
    "logic checks 10\nlogic checks 10\nlogic failures 0\n",
    "logic failures 0\nlogic checks 10\n",
    "FAIL 5.000 ns: phi1\nFAIL 10.000 ns: phi2\nlogic checks 1\nlogic failures 2\n",
])
def test_inconsistent_counts_fail(text):
    with pytest.raises(logic.BenchFailed):
        logic.read_log(text, "failures")


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------
def fake_tools(outputs):
    """Stands in for iverilog and vvp: vvp prints the log of the bench named
    by its image, iverilog prints nothing."""
    def run(command, log):
        if command[0] == logic.VVP:
            return outputs[Path(command[-1]).stem]
        return ""
    return run


def test_main_prints_exactly_both_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "run", fake_tools({
        "tb_stage1_logic": case("logic_bench_failing.log"),
        "tb_stage1_reset": case("logic_reset_unknown.log"),
    }))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) == 0
    assert capsys.readouterr().out == "failures = 3\nunknown_outputs = 2\n"
    assert logic.main(["--strict"]) == 1


def test_main_refuses_a_truncated_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "run", fake_tools({
        "tb_stage1_logic": case("logic_bench_clean.log"),
        "tb_stage1_reset": case("logic_bench_truncated.log"),
    }))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("compiler, simulator", [
    ("false", "vvp"),
    ("true", "false"),
    ("/nonexistent/iverilog", "vvp"),
])
def test_main_fails_when_a_tool_fails(monkeypatch, tmp_path, capsys, compiler, simulator):
    monkeypatch.setattr(logic, "IVERILOG", compiler)
    monkeypatch.setattr(logic, "VVP", simulator)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) != 0
    assert capsys.readouterr().out == ""
