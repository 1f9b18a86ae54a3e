# ---------------------------------------------------------------------------
# test_coupling.py  coupling figures of small hand-written netlists
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "coupling.py"

sys.path.insert(0, str(ROOT / "layout"))
import coupling  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_known_answers():
    found = coupling.figures(CASES / "coupling_known.spice")
    assert found["outp_inn_ff"] == pytest.approx(0.015)
    assert found["outn_inp_ff"] == pytest.approx(0.004)
    assert found["outp_inp_ff"] == pytest.approx(0.2)
    assert found["outn_inn_ff"] == pytest.approx(0.05)
    assert found["xp_total_ff"] == pytest.approx(27.5)
    assert found["xn_total_ff"] == pytest.approx(15.5)


def test_printed_lines():
    result = run(CASES / "coupling_known.spice")
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["outp_inn_ff"]) == pytest.approx(0.015, abs=1e-4)
    assert float(printed["xn_total_ff"]) == pytest.approx(15.5, abs=1e-4)


@pytest.mark.parametrize("case, side, other", [("coupling_over_p", "OUTP to INN", "OUTN to INP"),
                                               ("coupling_over_n", "OUTN to INP", "OUTP to INN")])
def test_feedback_coupling_over_limit_fails(case, side, other):
    result = run(CASES / f"{case}.spice")
    assert result.returncode != 0
    assert side in result.stderr
    assert other not in result.stderr


def test_missing_net_fails():
    result = run(CASES / "coupling_missing_net.spice")
    assert result.returncode != 0
    assert "XN" in result.stderr


def test_garbled_line_fails():
    result = run(CASES / "coupling_garbled.spice")
    assert result.returncode != 0
    assert "line 4" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.spice")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


@pytest.mark.parametrize("text, farads", [("2.5f", 2.5e-15), ("1.5e-17", 1.5e-17), ("0.012p", 1.2e-14),
                                          ("3meg", 3e6), ("4m", 4e-3), ("5fF", 5e-15)])
def test_values(text, farads):
    assert coupling.value(text) == pytest.approx(farads)
