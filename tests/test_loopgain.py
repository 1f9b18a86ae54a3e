# ---------------------------------------------------------------------------
# test_loopgain.py  double-injection loop gain on loops of known margin
# ---------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import loopgain  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
# Loops and breaks
# ---------------------------------------------------------------------------
def sweep(start=1e3, stop=1e10, per_decade=40):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (point / per_decade) for point in range(count + 1)]


def two_pole(frequency, crossover, first_pole, margin):
    """A / ((1 + jf/p1)(1 + jf/p2)) with its 0 dB crossing at crossover and the given phase margin."""
    second_pole = crossover / math.tan(math.radians(180 - margin) - math.atan(crossover / first_pole))
    gain = abs(complex(1, crossover / first_pole)) * abs(complex(1, crossover / second_pole))
    return [gain / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole)) for f in frequency]


def three_pole(frequency, gain, pole):
    """A / (1 + jf/p)^3, whose phase reaches -180 deg at sqrt(3) p, where the gain is A / 8."""
    return [gain / (1 + 1j * f / pole) ** 3 for f in frequency]


def table_loop(frequency, gain_knots, phase_knots):
    """A loop whose gain in dB and phase in degrees are straight lines in log f between knots."""
    def at(knots, f):
        x = math.log10(f)
        for (x0, y0), (x1, y1) in zip(knots, knots[1:]):
            if x0 <= x <= x1:
                return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
        raise ValueError(f"{f} Hz is outside the knots")
    return [10 ** (at(gain_knots, f) / 20) * complex(math.cos(math.radians(at(phase_knots, f))),
                                                     math.sin(math.radians(at(phase_knots, f))))
            for f in frequency]


def capacitive_break(frequency, return_side, forward_side, return_resistance=math.inf):
    """Z1 / Z2 for a return side of C1 (in parallel with R1) against a forward side of C2."""
    return [(1j * 2 * math.pi * f * forward_side) / (1 / return_resistance + 1j * 2 * math.pi * f * return_side)
            for f in frequency]


def injections(loop, ratio):
    """Tv and Ti that a break with Z1 / Z2 = ratio gives on a loop of gain T."""
    tv = [t * (1 + k) + k for t, k in zip(loop, ratio)]
    ti = [t * (1 + 1 / k) + 1 / k for t, k in zip(loop, ratio)]
    return tv, ti


def old_form(tv, ti):
    return [(v * i + 1) / (v + i) for v, i in zip(tv, ti)]


def deck_file(path, frequency, tv, ti):
    rows = [" frequency         tv                tv                ti                ti               "]
    for f, v, i in zip(frequency, tv, ti):
        rows.append(f" {f:.10e} {v.real: .10e} {v.imag: .10e} {i.real: .10e} {i.imag: .10e} ")
    path.write_text("\n".join(rows) + "\n")


FREQUENCY = sweep()
BREAKS = {
    "return side three times": capacitive_break(FREQUENCY, 1.2e-12, 0.4e-12),
    "forward side three times": capacitive_break(FREQUENCY, 0.4e-12, 1.2e-12),
    "lossy return side": capacitive_break(FREQUENCY, 1.2e-12, 0.4e-12, 2e3),
}


# ---------------------------------------------------------------------------
# Phase margin
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", BREAKS)
def test_two_pole_loop_reads_its_phase_margin(name):
    loop = two_pole(FREQUENCY, 50e6, 20e3, 73.0)
    tv, ti = injections(loop, BREAKS[name])
    crossover, margin = loopgain.phase_margin(FREQUENCY, loopgain.double_injection(tv, ti))
    assert margin == pytest.approx(73.0, abs=0.5)
    assert crossover == pytest.approx(50e6, rel=0.01)


@pytest.mark.parametrize("name", BREAKS)
def test_old_form_misreads_the_two_pole_loop(name):
    loop = two_pole(FREQUENCY, 50e6, 20e3, 73.0)
    tv, ti = injections(loop, BREAKS[name])
    _, margin = loopgain.phase_margin(FREQUENCY, old_form(tv, ti))
    assert abs(margin - 73.0) > 0.5


# ---------------------------------------------------------------------------
# Gain margin
# ---------------------------------------------------------------------------
def test_three_pole_loop_reads_its_gain_margin():
    loop = three_pole(FREQUENCY, 4.0, 10e6)
    tv, ti = injections(loop, BREAKS["lossy return side"])
    figures = loopgain.figures(FREQUENCY, tv, ti, "cm_")
    assert figures["cm_gm_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert figures["cm_phase_crossover_mhz"] == pytest.approx(math.sqrt(3) * 10, rel=0.01)
    assert figures["cm_gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert figures["cm_pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(4 ** (2 / 3) - 1))), abs=0.1)


FIRST_WORSE = [(3, 40), (7, 0), (7.7, -10), (8.3, -10), (8.4, -30), (8.6, -30), (8.7, -20), (10, -20)]
SECOND_WORSE = [(3, 40), (7, 0), (7.7, -20), (8.3, -20), (8.4, -30), (8.6, -30), (8.7, -10), (10, -10)]
THREE_CROSSINGS = [(3, 0), (5, -90), (7, -100), (7.8, -170), (8.2, -190), (8.4, -190), (8.6, -170),
                   (8.8, -170), (9.2, -190), (10, -200)]


@pytest.mark.parametrize("gain, at_mhz", [(FIRST_WORSE, 100), (SECOND_WORSE, 1000)], ids=["first", "last"])
def test_gain_margin_is_the_worst_phase_crossing(gain, at_mhz):
    margin, at = loopgain.gain_margin(FREQUENCY, table_loop(FREQUENCY, gain, THREE_CROSSINGS))
    assert margin == pytest.approx(10, abs=0.01)
    assert at == pytest.approx(at_mhz * 1e6, rel=0.01)


def test_loop_that_never_reaches_180_has_no_gain_margin():
    with pytest.raises(loopgain.BadData):
        loopgain.gain_margin(FREQUENCY, two_pole(FREQUENCY, 50e6, 20e3, 73.0))


# ---------------------------------------------------------------------------
# Loops that have no single crossover
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("loop", [
    [0.5 / (1 + 1j * f / 1e5) for f in FREQUENCY],
    [1e9 / (1 + 1j * f / 1e3) for f in FREQUENCY],
    table_loop(FREQUENCY, [(3, 40), (7, 0), (8, -3), (9, -1), (10, 1)], [(3, 0), (7, -90), (10, -100)]),
    [-100 / (1 + 1j * f / 1e5) for f in FREQUENCY],
], ids=["below 0 dB", "above 0 dB to the end", "second crossing", "positive loop"])
def test_loop_without_one_crossover_fails(loop):
    with pytest.raises(loopgain.BadData):
        loopgain.phase_margin(FREQUENCY, loop)


def test_old_form_flattens_on_the_recorded_deck_sweep():
    frequency, tv, ti = loopgain.read_sweep((CASES / "loopgain_tt" / "loop_differential.txt").read_text())
    loopgain.phase_margin(frequency, loopgain.double_injection(tv, ti))
    with pytest.raises(loopgain.BadData, match="again"):
        loopgain.phase_margin(frequency, old_form(tv, ti))


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
@pytest.fixture
def run_folder(tmp_path):
    for name, gain, pole in (("loop_differential.txt", 1000, 20e6), ("loop_common_mode.txt", 100, 5e6)):
        loop = three_pole(FREQUENCY, gain, pole)
        deck_file(tmp_path / name, FREQUENCY, *injections(loop, BREAKS["return side three times"]))
    return tmp_path


def test_main_prints_both_loops(run_folder, capsys):
    assert loopgain.main(["loopgain.py", str(run_folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for prefix in ("", "cm_"):
        for name in ("gain_db", "crossover_mhz", "pm_deg", "gm_db", "phase_crossover_mhz"):
            assert prefix + name in printed
    assert float(printed["gm_db"]) == pytest.approx(20 * math.log10(8 / 1000), abs=0.05)
    assert float(printed["cm_gm_db"]) == pytest.approx(20 * math.log10(8 / 100), abs=0.05)


def test_main_reads_the_recorded_deck_sweep(tmp_path, capsys):
    shutil.copytree(CASES / "loopgain_tt", tmp_path / "run")
    assert loopgain.main(["loopgain.py", str(tmp_path / "run")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cm_crossover_mhz"]) < float(printed["crossover_mhz"])


@pytest.mark.parametrize("name", ["loop_differential.txt", "loop_common_mode.txt"])
def test_missing_file_fails_and_prints_no_figure(run_folder, capsys, name):
    (run_folder / name).unlink()
    assert loopgain.main(["loopgain.py", str(run_folder)]) != 0
    assert capsys.readouterr().out == ""


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loopgain.main(["loopgain.py"]) != 0


GOOD = " frequency tv tv ti ti\n 1e3 10 0 20 0\n 2e3 9 -1 19 -2\n"


@pytest.mark.parametrize("text", [
    "",
    " frequency tv tv ti ti\n",
    " frequency tv ti\n 1e3 10 0\n 2e3 9 -1\n",
    GOOD.replace(" 2e3 9 -1 19 -2", " 2e3 9 -1 19"),
    GOOD.replace(" 2e3 9 -1 19 -2", " 2e3 9 -1 19 x"),
    GOOD.replace(" 2e3 9 -1 19 -2", " 2e3 9 -1 19 nan"),
    GOOD.replace(" 2e3 9 -1 19 -2", " 1e3 9 -1 19 -2"),
    GOOD.replace(" 2e3 9 -1 19 -2", " 5e2 9 -1 19 -2"),
], ids=["empty", "header only", "wrong header", "short row", "word", "nan", "repeated frequency", "falling frequency"])
def test_garbled_sweep_fails(text):
    with pytest.raises(loopgain.BadData):
        loopgain.read_sweep(text)


def test_garbled_file_fails_in_main(run_folder, capsys):
    path = run_folder / "loop_common_mode.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert loopgain.main(["loopgain.py", str(run_folder)]) != 0
    assert capsys.readouterr().out == ""
