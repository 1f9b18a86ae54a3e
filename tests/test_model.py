# ---------------------------------------------------------------------------
# test_model.py  model parameters from synthetic block runs
# ---------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model  # noqa: E402

TIMES = [0.1 * index for index in range(900)]
TAU = 2.3
DELAY = 1.0
SLEW = 0.12


def model_step(final, slew=SLEW, tau=TAU, delay=DELAY, cm=None, coupling=0.0):
    """A step as model.step returns it, settling as the model does."""
    error = model.settling({"delay_ns": delay, "slew_v_ns": slew, "tau_ns": tau})
    cm = cm or [0.0] * len(TIMES)
    values = [error(final, time) - coupling * final * common for time, common in zip(TIMES, cm)]
    return TIMES, values, cm, final


def exponential(final, tau=TAU, delay=DELAY):
    error = [final if time <= delay else final * math.exp(-(time - delay) / tau) for time in TIMES]
    return TIMES, error, [0.0] * len(TIMES), final


def cm_dip(dip, tau, at=10.0):
    return [0.0 if time < 2 else dip * math.exp(-(time - at) / tau) for time in TIMES]


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------
def phase(time):
    """phi2 high from 7.2 to 12.2 ns and again from 15.2 ns, 0.4 ns edges."""
    if time < 7.0:
        return 0.0
    if time < 7.4:
        return (time - 7.0) / 0.4
    if time < 12.0:
        return 1.0
    if time < 12.4:
        return (12.4 - time) / 0.4
    if time < 15.0:
        return 0.0
    return min(1.0, (time - 15.0) / 0.4)


def columns(time):
    return [0.1 * time, -1e-3 * time, 0.85 - 0.01 * time, 0.3, 0.6 + 1e-4 * time, phase(time)]


def wrdata_line(time, values):
    words = []
    for value in values:
        words += [f"{time * 1e-9:.10e}", f"{value:.10e}"]
    return " " + "  ".join(words) + " "


def write_wave(path, count=200, edit=None):
    lines = [wrdata_line(0.1 * index, columns(0.1 * index)) for index in range(count)]
    if edit:
        edit(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_wave_reads_every_column(tmp_path):
    wave = model.waveforms(write_wave(tmp_path / "block.txt"))
    assert wave.time[-1] == pytest.approx(19.9)
    assert wave.at("residue", 5.05) == pytest.approx(0.505)
    assert wave.at("summing", 5.0) == pytest.approx(-5e-3)
    assert wave.at("common", 10.0) == pytest.approx(0.75)
    assert wave.at("input", 3.3) == pytest.approx(0.3)
    assert wave.at("reference", 10.0) == pytest.approx(0.601)
    assert wave.at("phase", 7.25) == pytest.approx(0.625)


def test_wave_at_refuses_times_outside_the_run(tmp_path):
    wave = model.waveforms(write_wave(tmp_path / "block.txt"))
    with pytest.raises(model.ModelFailed):
        wave.at("residue", 20.0)
    with pytest.raises(model.ModelFailed):
        wave.at("residue", -0.1)


def test_wave_rise_takes_the_rising_edge(tmp_path):
    wave = model.waveforms(write_wave(tmp_path / "block.txt"))
    assert wave.rise("phase", 0.0, 20.0) == pytest.approx(7.2)
    assert wave.rise("phase", 8.0, 20.0) == pytest.approx(15.2)
    with pytest.raises(model.ModelFailed):
        wave.rise("phase", 8.0, 14.0)


def garble(lines):
    lines[50] = lines[50].replace("e-01", "e-O1", 1)


def narrow(lines):
    lines[120] = " ".join(lines[120].split()[:10])


def wide(lines):
    lines[120] += " 1.0e-09 0.0"


def not_a_number(lines):
    words = lines[80].split()
    words[3] = "nan"
    lines[80] = " ".join(words)


@pytest.mark.parametrize("count, edit", [(99, None), (0, None), (200, garble), (200, narrow), (200, wide)])
def test_waveforms_refuse_short_or_garbled(tmp_path, count, edit):
    with pytest.raises(model.ModelFailed):
        model.waveforms(write_wave(tmp_path / "block.txt", count, edit))


def test_waveforms_refuse_nan(tmp_path):
    with pytest.raises(model.ModelFailed):
        model.waveforms(write_wave(tmp_path / "block.txt", 200, not_a_number))


def test_waveforms_of_a_missing_file_fail(tmp_path):
    with pytest.raises(OSError):
        model.waveforms(tmp_path / "none.txt")


# ---------------------------------------------------------------------------
# Charge fit
# ---------------------------------------------------------------------------
CORNER = model.CORNER


def static_points(ratio, beta, offset, cases=CORNER, vref=0.598, gain=2400.0, vx0=1.5e-4):
    """(vin, D, vref, vout, vx) on the charge equation, vx from a finite gain."""
    points = []
    for vin, d in cases:
        vx = vx0 - (2 * vin - d * vref) / gain * (1 + 0.4 * vin)
        vout = vin + ratio * (vin - d * vref) + vx / beta + offset
        points.append((vin, d, vref, vout, vx))
    return points


def test_solve_known_system():
    rows = [[1, 0, 1], [0, 1, 1], [1, 1, 1], [2, 1, 1], [0.5, -3, 1]]
    answer = [1.5, -2.0, 0.25]
    right = [sum(a * x for a, x in zip(row, answer)) for row in rows]
    assert model.solve(rows, right) == pytest.approx(answer, abs=1e-12)


def test_solve_refuses_a_singular_system():
    with pytest.raises(model.ModelFailed):
        model.solve([[1, 2, 1], [2, 4, 1], [3, 6, 1]], [1, 2, 3])


@pytest.mark.parametrize("cases", [CORNER, model.STATIC])
@pytest.mark.parametrize("ratio, beta, offset", [(1.0035, 0.392, -1.7e-6), (0.985, 0.25, 3e-3), (1.02, 0.46, -2e-3)])
def test_charge_fit_returns_known_parameters(cases, ratio, beta, offset):
    found = model.charge_fit(static_points(ratio, beta, offset, cases))
    assert found == pytest.approx((ratio, beta, offset), abs=1e-9)


@pytest.mark.parametrize("cases", [CORNER, model.STATIC])
def test_charge_fit_refuses_a_point_off_the_equation(cases):
    points = static_points(1.0, 0.39, 0.0, cases)
    vin, d, vref, vout, vx = points[1]
    points[1] = (vin, d, vref, vout + 1e-3, vx)
    with pytest.raises(model.ModelFailed):
        model.charge_fit(points)


@pytest.mark.parametrize("beta", [0.15, 0.55, 1.0])
def test_charge_fit_refuses_a_foreign_beta(beta):
    with pytest.raises(model.ModelFailed):
        model.charge_fit(static_points(1.0, beta, 0.0))


def test_charge_fit_needs_four_points():
    with pytest.raises(model.ModelFailed):
        model.charge_fit(static_points(1.0, 0.39, 0.0)[:3])


# ---------------------------------------------------------------------------
# Gain table
# ---------------------------------------------------------------------------
def gain_point(vout, gain, vx0=2e-4):
    return (0.0, 0, 0.6, vout, vx0 - vout / gain)


ZERO = (0.0, 0, 0.6, 0.0, 2e-4)
GAINS = [gain_point(0.2, 2400.0), gain_point(-0.2, 2450.0), gain_point(0.6, 2100.0), gain_point(-0.6, 2150.0)]


def test_gain_table_of_known_levels():
    table = model.gain_table([ZERO] + GAINS)
    assert [level for level, _ in table] == pytest.approx([-0.6, -0.2, 0.2, 0.6])
    assert [gain for _, gain in table] == pytest.approx([2150.0, 2450.0, 2400.0, 2100.0], rel=1e-9)


def test_gain_table_takes_the_offset_at_zero_residue():
    shifted = dict(model.gain_table([(0.0, 0, 0.6, 0.0, 2.5e-4)] + GAINS))
    assert shifted[0.2] == pytest.approx(0.2 / (0.2 / 2400.0 + 5e-5), rel=1e-9)
    assert shifted[-0.2] == pytest.approx(0.2 / (0.2 / 2450.0 - 5e-5), rel=1e-9)


def test_gain_table_averages_a_level_in_both_orders():
    pair = [gain_point(0.31, 2000.0), gain_point(0.29, 3000.0)]
    for points in ([ZERO] + pair, [ZERO] + pair[::-1]):
        assert dict(model.gain_table(points))[0.3] == pytest.approx(2500.0, rel=1e-3)


def test_gain_table_needs_a_zero_point():
    with pytest.raises(model.ModelFailed):
        model.gain_table(GAINS)


@pytest.mark.parametrize("gain", [50.0, -2400.0, 5e6])
def test_gain_table_refuses_an_absurd_gain(gain):
    with pytest.raises(model.ModelFailed):
        model.gain_table([ZERO] + GAINS + [gain_point(0.3, gain)])


def test_table_of_two_to_eight_levels():
    assert model.table([(-0.2, 2450.0), (0.2, 2400.0)]) == {
        "gain_levels": 2, "gain_level0": -0.2, "gain0": 2450.0, "gain_level1": 0.2, "gain1": 2400.0}
    for count in (0, 1, 9):
        with pytest.raises(model.ModelFailed):
            model.table([(0.1 * index, 2400.0) for index in range(count)])


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("final", [0.2, -0.2])
@pytest.mark.parametrize("tau, delay", [(TAU, DELAY), (2 * TAU, DELAY), (TAU, 0.4)])
def test_time_constant_of_an_exponential(final, tau, delay):
    found = model.time_constant([exponential(final, tau, delay)])
    assert found == pytest.approx((tau, delay), rel=1e-6)


def test_time_constant_averages_both_signs_in_both_orders():
    steps = [exponential(0.2, 2.0, 1.0), exponential(-0.2, 3.0, 1.4)]
    assert model.time_constant(steps) == pytest.approx((2.5, 1.2), rel=1e-6)
    assert model.time_constant(steps[::-1]) == pytest.approx((2.5, 1.2), rel=1e-6)


def test_time_constant_leaves_out_ringing_of_the_other_sign():
    for final in (0.2, -0.2):
        times, error, cm, _ = exponential(final)
        ringing = [value if time < 20 else -0.1 * final for time, value in zip(times, error)]
        assert model.time_constant([(times, ringing, cm, final)]) == pytest.approx((TAU, DELAY), rel=1e-6)


def growing():
    error = [0.2] + [0.002 * math.exp(time / 20) for time in TIMES[1:]]
    return TIMES, error, [0.0] * len(TIMES), 0.2


@pytest.mark.parametrize("bad", [
    (TIMES, [0.2] * len(TIMES), [0.0] * len(TIMES), 0.2),
    growing(),
    exponential(0.03),
    exponential(-0.04),
    ([], [], [], 0.2),
])
def test_time_constant_refuses_a_bad_step(bad):
    with pytest.raises(model.ModelFailed):
        model.time_constant([exponential(0.2), bad])


@pytest.mark.parametrize("final", [0.6, -0.6, 0.45])
@pytest.mark.parametrize("slew", [SLEW, SLEW / 2])
def test_slew_rate_of_a_model_step(final, slew):
    assert model.slew_rate([model_step(final, slew)], TAU, DELAY) == pytest.approx(slew, rel=0.03)


def test_slew_rate_averages_both_signs_in_both_orders():
    steps = [model_step(0.6, 0.10), model_step(-0.6, 0.15)]
    assert model.slew_rate(steps, TAU, DELAY) == pytest.approx(0.125, rel=0.03)
    assert model.slew_rate(steps[::-1], TAU, DELAY) == pytest.approx(0.125, rel=0.03)


@pytest.mark.parametrize("final", [0.6, -0.6])
def test_slew_rate_of_a_step_that_does_not_slew(final):
    # settling as fast as the small steps: the smallest rate with no slewing
    linear = exponential(final)
    assert model.slew_rate([linear], TAU, DELAY) == pytest.approx(0.6 / TAU, rel=1e-9)
    assert model.slew_rate([linear, model_step(final, 0.10)], TAU, DELAY) == \
        pytest.approx((0.6 / TAU + 0.10) / 2, rel=0.03)


def test_slew_rate_refuses_a_step_that_never_settles():
    stuck = (TIMES, [0.6] * len(TIMES), [0.0] * len(TIMES), 0.6)
    with pytest.raises(model.ModelFailed):
        model.slew_rate([model_step(-0.6), stuck], TAU, DELAY)


def test_slew_rate_refuses_a_step_faster_than_any_rate():
    instant = (TIMES, [-0.6] + [0.0] * (len(TIMES) - 1), [0.0] * len(TIMES), -0.6)
    with pytest.raises(model.ModelFailed):
        model.slew_rate([instant], TAU, DELAY)


def test_cm_recovery_of_a_known_dip():
    assert model.cm_recovery([model_step(0.6, cm=cm_dip(-0.02, 4.0))]) == pytest.approx((-0.02, 10.0, 4.0), rel=1e-6)
    assert model.cm_recovery([model_step(-0.6, cm=cm_dip(0.01, 8.0))]) == pytest.approx((0.01, 10.0, 8.0), rel=1e-6)


def test_cm_recovery_averages_both_step_signs_in_both_orders():
    steps = [model_step(0.6, cm=cm_dip(-0.02, 4.0)), model_step(-0.6, cm=cm_dip(-0.03, 6.0))]
    assert model.cm_recovery(steps) == pytest.approx((-0.025, 10.0, 5.0), rel=1e-6)
    assert model.cm_recovery(steps[::-1]) == pytest.approx((-0.025, 10.0, 5.0), rel=1e-6)


def test_cm_recovery_fits_up_to_25_ns():
    cm = cm_dip(-0.02, 4.0)
    stuck = [value if time <= 25 else cm[250] for time, value in zip(TIMES, cm)]
    assert model.cm_recovery([model_step(0.6, cm=stuck)]) == pytest.approx((-0.02, 10.0, 4.0), rel=1e-6)


@pytest.mark.parametrize("cm", [[0.0] * len(TIMES), cm_dip(-0.02, -6.0), cm_dip(1e-7, 4.0)])
def test_cm_recovery_refuses_a_flat_or_growing_dip(cm):
    with pytest.raises(model.ModelFailed):
        model.cm_recovery([model_step(0.6, cm=cm_dip(-0.02, 4.0)), model_step(-0.6, cm=cm)])


SETTLE = model.settling({"delay_ns": DELAY, "slew_v_ns": SLEW, "tau_ns": TAU})


@pytest.mark.parametrize("coupling", [0.05, -0.02])
def test_cm_coupling_of_both_signs(coupling):
    cm = cm_dip(-0.02, 8.0)
    steps = [model_step(0.6, cm=cm, coupling=coupling), model_step(-0.6, cm=cm, coupling=coupling)]
    assert model.cm_coupling(steps, SETTLE) == pytest.approx(coupling, rel=1e-6)
    assert model.cm_coupling(steps[:1], SETTLE) == pytest.approx(coupling, rel=1e-6)
    assert model.cm_coupling(steps[1:], SETTLE) == pytest.approx(coupling, rel=1e-6)


def test_cm_coupling_pools_both_orders():
    cm = cm_dip(-0.02, 8.0)
    steps = [model_step(0.6, cm=cm, coupling=0.03), model_step(-0.6, cm=cm, coupling=0.07)]
    assert model.cm_coupling(steps, SETTLE) == pytest.approx(0.05, rel=1e-6)
    assert model.cm_coupling(steps[::-1], SETTLE) == pytest.approx(0.05, rel=1e-6)


def test_cm_coupling_needs_a_late_cm_error():
    early = [-0.02 if time < 30 else 0.0 for time in TIMES]
    for cm in ([0.0] * len(TIMES), early):
        with pytest.raises(model.ModelFailed):
            model.cm_coupling([model_step(0.6, cm=cm, coupling=0.05)], SETTLE)


# ---------------------------------------------------------------------------
# Model settling
# ---------------------------------------------------------------------------
def test_settling_slews_then_decays():
    linear = SLEW * TAU
    span = (0.6 - linear) / SLEW
    for sign in (1, -1):
        final = sign * 0.6
        assert SETTLE(final, 0.0) == final
        assert SETTLE(final, DELAY) == final
        assert SETTLE(final, DELAY + 1.0) == pytest.approx(sign * (0.6 - SLEW))
        assert SETTLE(final, DELAY + span - 1e-9) == pytest.approx(sign * linear)
        assert SETTLE(final, DELAY + span) == pytest.approx(sign * linear)
        assert SETTLE(final, DELAY + span + TAU) == pytest.approx(sign * linear / math.e)
        assert SETTLE(final, DELAY + span + 3 * TAU) == pytest.approx(sign * linear * math.exp(-3))


def test_settling_of_a_small_step_is_exponential():
    for final in (0.2, -0.2, SLEW * TAU):
        assert SETTLE(final, DELAY) == final
        assert SETTLE(final, DELAY + TAU) == pytest.approx(final / math.e)
        assert SETTLE(final, DELAY + 2 * TAU) == pytest.approx(final * math.exp(-2))


def test_settling_rate_and_tau_are_not_swapped():
    slow = model.settling({"delay_ns": DELAY, "slew_v_ns": SLEW / 2, "tau_ns": TAU})
    long = model.settling({"delay_ns": DELAY, "slew_v_ns": SLEW, "tau_ns": 2 * TAU})
    assert slow(0.6, DELAY + 1.0) == pytest.approx(0.6 - SLEW / 2)
    assert long(0.1, DELAY + 2 * TAU) == pytest.approx(0.1 / math.e)


# ---------------------------------------------------------------------------
# Block deck timing
# ---------------------------------------------------------------------------
CONVERSIONS = [(8, 0.0, 0, False), (8, 0.1, 0, True), (24, -0.1, 0, True), (24, 0.25, 1, False)]


def test_timeline_adds_the_hold_of_held_conversions():
    starts, end = model.timeline(CONVERSIONS)
    assert starts == pytest.approx([-2.5, 97.5, 297.5, 497.5])
    assert end == pytest.approx(597.5)
    starts, end = model.timeline([(8, 0.0, 0, True), (8, 0.0, 0, False), (8, 0.0, 0, False)])
    assert starts == pytest.approx([-2.5, 197.5, 297.5])
    assert end == pytest.approx(397.5)
    starts, end = model.timeline([(8, 0.0, 0, False), (8, 0.0, 0, False), (8, 0.0, 0, True)])
    assert starts == pytest.approx([-2.5, 97.5, 197.5])
    assert end == pytest.approx(397.5)


def test_step_pwl_steps_each_level_into_its_conversion():
    starts, _ = model.timeline(CONVERSIONS[:3])
    assert model.step_pwl([0.0, 0.1, -0.1], starts) == "0 0.0 99.500n 0.0 99.600n 0.1 299.500n 0.1 299.600n -0.1"
    assert model.step_pwl([1.8, 0, 1.8], starts, -50.0) == "0 1.8 47.500n 1.8 47.600n 0 247.500n 0 247.600n 1.8"
    assert model.step_pwl([0.3], [-2.5]) == "0 0.3"


def pwl(deck, name):
    found = re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+pwl\((.*)\)$", deck)
    assert found, name
    words = found.group(1).split()
    return [(float(time.rstrip("n")), float(value)) for time, value in zip(words[::2], words[1::2])]


def level(points, time):
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low + (high - low) * (time - start) / (stop - start)
    return points[-1][1]


def test_block_deck_holds_inside_each_held_conversion(tmp_path):
    conversions = CONVERSIONS + [(24, -0.25, -1, False)]
    deck = model.block_deck(".temp 27\n.param vdd=1.8\n.param vddd=1.8\n", "cells.spice", tmp_path, "block",
                            conversions, 1.8, 1.8, 27, 5.0)
    starts, end = model.timeline(conversions)
    assert re.search(rf"(?m)^\.tran 0\.1n {end:.3f}n 0 5\.0n$", deck)

    # CLK stopped low in the last phi2 slot of a held conversion only, with
    # no edge while it is stopped
    clock = pwl(deck, "VCLK")
    rises = [time for (time, low), (_, high) in zip(clock, clock[1:]) if low == 0 and high == 1.8]
    for (_, _, _, held), start in zip(conversions, starts):
        stop = start + model.TCLK / 2 + 18.2 * model.TCLK
        assert stop == pytest.approx(start + 93.5)
        assert level(clock, stop - 2.0) == 1.8
        if held:
            assert [level(clock, time) for time in (stop, stop + 2.5, stop + 50, stop + model.HOLD - 1)] == [0] * 4
            assert not [time for time in rises if stop <= time < stop + model.HOLD]
            assert level(clock, stop + model.HOLD + 2.0) == 1.8
        else:
            assert level(clock, stop + 2.0) == 1.8
    assert all((rise - model.TCLK / 2) % model.TCLK == pytest.approx(0, abs=1e-6) for rise in rises)
    free = len([index for index in range(1000) if model.TCLK / 2 + index * model.TCLK < end])
    assert len(rises) == free - 20 * sum(held for *_, held in conversions)

    vind = pwl(deck, "VIND")
    assert [value for _, value in vind] == [0.0, 0.0, 0.1, 0.1, -0.1, -0.1, 0.25, 0.25, -0.25]
    assert [time for time, _ in vind[1::2]] == pytest.approx([start + 2.0 for start in starts[1:]])

    assert [value for _, value in pwl(deck, "VHIGH")] == [0, 0, 0, 0, 0, 0, 1.8, 1.8, 0]
    assert [value for _, value in pwl(deck, "VLOW")] == [1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 0]

    trim3 = pwl(deck, "VTRIM3")
    assert [value for _, value in trim3] == [1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8]
    trim4 = pwl(deck, "VTRIM4")
    assert [value for _, value in trim4] == [0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 1.8]
    assert trim4[3][0] == pytest.approx(starts[2] - model.CONVERSION / 2)
