# ---------------------------------------------------------------------------
# test_trim.py  trim search on known linear jumps
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import trim  # noqa: E402

LSB = 0.1


def linear(crossing):
    """Jump error in % that rises by one LSB a code and is zero at crossing."""
    return lambda code: (code - crossing) * LSB


@pytest.mark.parametrize("crossing, expected", [(17.3, 17), (17.7, 18), (9.2, 9), (9.8, 10), (16.0, 16), (1.4, 1), (29.4, 29)])
def test_search_keeps_the_closer_code(crossing, expected):
    code, _ = trim.search(linear(crossing))
    assert code == expected


def test_search_error_is_within_half_an_lsb():
    for tenths in range(12, 296, 7):
        crossing = tenths / 10
        code, seen = trim.search(linear(crossing))
        assert abs(seen[code]) <= LSB / 2 + 1e-12


def test_search_costs_at_most_six_measurements():
    calls = []

    def error(code):
        calls.append(code)
        return linear(20.4)(code)

    trim.search(error)
    assert len(calls) <= 6


def test_search_sign_matters():
    # an error that falls with code walks to code 0
    with pytest.raises(trim.TrimFailed):
        trim.search(lambda code: (17.3 - code) * LSB)


@pytest.mark.parametrize("crossing", [-3.0, 40.0])
def test_search_at_the_end_of_the_range_fails(crossing):
    with pytest.raises(trim.TrimFailed):
        trim.search(linear(crossing))


def test_main_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(KeyError):
        trim.main()


# ---------------------------------------------------------------------------
# reltol of the decks
# ---------------------------------------------------------------------------
def test_reltol_defaults_to_1e_4(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RELTOL", raising=False)
    assert trim.reltol() == 1e-4
    monkeypatch.setenv("SIGNOFF_RELTOL", "")
    assert trim.reltol() == 1e-4


def test_reltol_of_a_control_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_RELTOL", "1e-05")
    assert trim.reltol() == 1e-5
    deck = trim.deck("* header\n.temp 27\n.param vdd=1.8\n.param vddd=1.8\n", "cells.spice", tmp_path,
                     19, 1.8, 1.8, 27)
    assert ".options reltol=1e-05 klu\n" in deck


@pytest.mark.parametrize("text", ["1e-4x", "fine", "1e-2", "0", "-1e-5"])
def test_reltol_refuses_a_garbled_or_loose_value(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RELTOL", text)
    with pytest.raises(trim.TrimFailed):
        trim.reltol()
