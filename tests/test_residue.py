# ---------------------------------------------------------------------------
# test_residue.py  residue figures on signals with known answers
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import residue  # noqa: E402

VREF = residue.VREF
LSB = residue.LSB


def ideal_stage(vin, gain=2.0, jump=VREF, offset=0.0):
    code = 1 if vin > 0.15 else -1 if vin < -0.15 else 0
    return code, gain * vin - code * jump + offset


def conversion_lines(inputs, stage=ideal_stage, vddd=1.8):
    lines = [f"vddd {vddd}"]
    for index, vin in enumerate(inputs):
        code, vres = stage(vin)
        high, low = {1: (vddd, 0), 0: (0, vddd), -1: (0, 0)}[code]
        lines.append(f"conversion {index} {vin} {vres} {high} {low}")
    return "\n".join(lines)


INPUTS = [x / 100 for x in range(-60, 61, 6)] + [-0.155, -0.145, 0.145, 0.155]


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def test_samples_reads_rows():
    assert residue.samples("noise\nconversion 1 2 3\n", "conversion", 3) == [[1, 2, 3]]


@pytest.mark.parametrize("text", ["", "conversion 1 2\n", "conversion 1 x 3\n", "conversion 1 nan 3\n"])
def test_samples_refuses_missing_or_garbled(text):
    with pytest.raises(residue.BadData):
        residue.samples(text, "conversion", 3)


def test_decision_levels():
    assert residue.decision(1.8, 0, 1.8) == 1
    assert residue.decision(0, 1.8, 1.8) == 0
    assert residue.decision(0, 0, 1.8) == -1
    with pytest.raises(residue.BadData):
        residue.decision(1.8, 1.8, 1.8)
    with pytest.raises(residue.BadData):
        residue.decision(0.9, 0, 1.8)


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------
def test_ideal_stage_is_linear():
    assert residue.convert(conversion_lines(INPUTS))["error_lsb"] == pytest.approx(0, abs=1e-9)


def test_gain_and_offset_are_fitted_out():
    text = conversion_lines(INPUTS, lambda v: ideal_stage(v, gain=2.02, offset=0.003))
    assert residue.convert(text)["error_lsb"] < 0.05


def test_jump_error_shows_as_a_step():
    # a jump 1 % short steps the rebuilt input by 3 mV at each threshold
    text = conversion_lines(INPUTS, lambda v: ideal_stage(v, jump=VREF * 0.99))
    error = residue.convert(text)["error_lsb"]
    assert 0.8 < error < 2.6


def test_one_wrong_point_counts_once():
    def stage(vin):
        code, vres = ideal_stage(vin)
        return code, vres + (2 * LSB * 2 if vin == 0.0 else 0)

    error = residue.convert(conversion_lines(INPUTS, stage))["error_lsb"]
    assert 1.7 < error < 2.1


def test_swapped_decision_sign_fails_the_fit():
    def stage(vin):
        code, vres = ideal_stage(vin)
        return -code, vres

    with pytest.raises(residue.BadData):
        residue.convert(conversion_lines(INPUTS, stage))


def test_too_few_conversions():
    with pytest.raises(residue.BadData):
        residue.convert(conversion_lines(INPUTS[:10]))


# ---------------------------------------------------------------------------
# Settling and wake
# ---------------------------------------------------------------------------
def test_settle_figures_of_known_lines():
    figures = residue.settle("settle 1 0.04 3.0 -4.1 0.5\nsettle -1 -0.11 -12.5 9.1 -0.2")
    assert figures["error_mv"] == pytest.approx(0.11)
    assert figures["reset_mv"] == pytest.approx(12.5)
    assert figures["cm_20ns_mv"] == pytest.approx(9.1)
    assert figures["cm_40ns_mv"] == pytest.approx(0.5)


def test_settle_takes_worst_of_both_orders():
    assert residue.settle("settle 1 -1.0 0 0 0\nsettle -1 0.2 0 0 0")["error_mv"] == pytest.approx(1.0)
    assert residue.settle("settle -1 0.2 0 0 0\nsettle 1 -1.0 0 0 0")["error_mv"] == pytest.approx(1.0)
    assert residue.settle("settle 1 0.2 0 0 0\nsettle -1 -0.7 0 0 0")["error_mv"] == pytest.approx(0.7)


@pytest.mark.parametrize("figure, column", [("reset_mv", 2), ("cm_20ns_mv", 3), ("cm_40ns_mv", 4)])
def test_settle_columns_take_worst_of_both_orders(figure, column):
    def line(sign, value):
        values = [sign, 0.1, 0.0, 0.0, 0.0]
        values[column] = value
        return "settle " + " ".join(str(v) for v in values)

    low, high = line(1, 2.0), line(-1, -30.0)
    assert residue.settle(f"{low}\n{high}")[figure] == pytest.approx(30.0)
    assert residue.settle(f"{high}\n{low}")[figure] == pytest.approx(30.0)
    low, high = line(1, -30.0), line(-1, 2.0)
    assert residue.settle(f"{low}\n{high}")[figure] == pytest.approx(30.0)
    assert residue.settle(f"{high}\n{low}")[figure] == pytest.approx(30.0)


def test_settle_needs_both_polarities():
    with pytest.raises(residue.BadData):
        residue.settle("settle 1 0.1 0 0 0\nsettle 1 0.2 0 0 0")


@pytest.mark.parametrize("text", [
    "",
    "settle 1 0.1 2.0 3.0 4.0\n",
    "settle 1 0.1\nsettle -1 0.2\n",
    "settle 1 0.1 2.0 3.0\nsettle -1 0.2 2.0 3.0\n",
    "settle 1 0.1 2.0 3.0 4.0\nsettle -1 0.2 x 3.0 4.0\n",
    "settle 1 0.1 2.0 3.0 4.0\nsettle -1 0.2 2.0 nan 4.0\n",
])
def test_settle_refuses_missing_or_garbled(text):
    with pytest.raises(residue.BadData):
        residue.settle(text)


ASLEEP = "asleep 0 0.85 0.01\nasleep 1 0.0 -0.3\n"


def test_wake_takes_worst_case_and_needs_all():
    assert residue.wake(ASLEEP + "wake 0 0.2\nwake 1 -1.0\nwake 2 0.5")["error_mv"] == pytest.approx(1.0)
    assert residue.wake(ASLEEP + "wake 2 0.5\nwake 1 -1.0\nwake 0 0.2")["error_mv"] == pytest.approx(1.0)
    assert residue.wake(ASLEEP + "wake 0 0.2\nwake 1 0.1\nwake 2 -2.5")["error_mv"] == pytest.approx(2.5)
    with pytest.raises(residue.BadData):
        residue.wake(ASLEEP + "wake 0 0.2\nwake 1 -1.0")


def test_wake_takes_worst_sleep_drift():
    wakes = "wake 0 0.2\nwake 1 0.1\nwake 2 0.3\n"
    assert residue.wake(wakes + ASLEEP)["sleep_drift_mv"] == pytest.approx(0.3)
    assert residue.wake(wakes + "asleep 1 0.0 -0.3\nasleep 0 0.85 0.01")["sleep_drift_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("asleep", ["", "asleep 0 0.85 2.0\n", "asleep 0 0.85\n", "asleep 0 0.85 nan\n"])
def test_wake_refuses_a_short_or_missing_sleep(asleep):
    with pytest.raises(residue.BadData):
        residue.wake("wake 0 0.2\nwake 1 0.1\nwake 2 0.3\n" + asleep)


# ---------------------------------------------------------------------------
# Jumps
# ---------------------------------------------------------------------------
def jump_points(gain=2.0, jump=VREF, offset=0.0):
    return [(v, *ideal_stage(v, gain, jump, offset)) for v in (-0.2, -0.1, 0.1, 0.2)]


def test_jumps_of_an_ideal_stage():
    slope, low, high = residue.jumps(jump_points())
    assert slope == pytest.approx(2.0)
    assert low == pytest.approx(VREF)
    assert high == pytest.approx(VREF)


def test_jump_error_sign():
    _, low, high = residue.jumps(jump_points(gain=2.004, jump=VREF * 1.002, offset=0.01))
    assert residue.jump_error_pct(low) == pytest.approx(0.2, abs=1e-6)
    assert residue.jump_error_pct(high) == pytest.approx(0.2, abs=1e-6)
    _, low, _ = residue.jumps(jump_points(jump=VREF * 0.997))
    assert residue.jump_error_pct(low) == pytest.approx(-0.3, abs=1e-6)


def test_jumps_refuse_wrong_decisions():
    points = jump_points()
    points[1] = (points[1][0], -1, points[1][2])
    with pytest.raises(residue.BadData):
        residue.jumps(points)


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------
def test_power_needs_a_right_residue():
    assert residue.power("residue 0.2 0.4 0.401\npower 0.0021")["total_mw"] == pytest.approx(2.1)
    with pytest.raises(residue.BadData):
        residue.power("residue 0.2 0.4 0.2\npower 0.0021")
    with pytest.raises(residue.BadData):
        residue.power("residue 0.2 0.4 0.401\n")


def test_main_fails_on_a_missing_log(tmp_path, capsys):
    assert residue.main(["residue.py", "convert", str(tmp_path / "none.log")]) == 1
    assert "Error" in capsys.readouterr().err
