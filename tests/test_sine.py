# ---------------------------------------------------------------------------
# test_sine.py  distortion and SNDR of known stage records
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sine  # noqa: E402
import spectrum  # noqa: E402

VREF = 0.6
CYCLES = 31
COUNT = 64
AMPLITUDE = 0.6 * 10 ** (-1 / 20)
LEVELS = {1: (1.8, 0.0), 0: (0.0, 1.8), -1: (0.0, 0.0)}

# a phase step of 2 pi / 64 only rotates a 31-cycle record, so these span one step
PHASES = [0.3 + m * 2 * math.pi / COUNT / 8 for m in range(8)]


def ideal_stage(x):
    code = 1 if x > 0.15 else -1 if x < -0.15 else 0
    return code, 2 * x - code * VREF


def tone_input(cycles=CYCLES, phase=0.3, harmonics=None, count=COUNT):
    angle = 2 * numpy.pi * cycles * numpy.arange(count) / count + phase
    x = AMPLITUDE * numpy.sin(angle)
    for order, dbc in (harmonics or {}).items():
        x = x + AMPLITUDE * 10 ** (dbc / 20) * numpy.sin(order * angle)
    return x


def sample_lines(vin, x=None, error=None, stage=ideal_stage, levels=LEVELS):
    """The deck's sample lines for input vin, the stage converting x with an
    error added to the rebuilt input (twice that on the residue)."""
    x = vin if x is None else x
    error = numpy.zeros(len(vin)) if error is None else error
    lines = []
    for index, (value, converted, extra) in enumerate(zip(vin, x, error)):
        code, vres = stage(converted)
        high, low = levels[code]
        lines.append(f"sample {index} {value:.6e} {vres + 2 * extra:.6e} {high:.6e} {low:.6e}")
    return lines


def log_text(lines, cycles=CYCLES, count=COUNT, peak=AMPLITUDE, vddd="1.8"):
    return "\n".join([f"tone {cycles} {count} {peak:.6e}", "trim_code = 19", *lines, f"vddd {vddd}"]) + "\n"


def ideal_log(**tone):
    return log_text(sample_lines(tone_input(**tone)))


def figures(text):
    return sine.figures(sine.record(text))


def white(rms, seed=1):
    error = numpy.random.default_rng(seed).standard_normal(COUNT)
    error = error - error.mean()
    return error * rms / numpy.sqrt(numpy.mean(error ** 2))


def expected_sndr_db(rms):
    return 10 * math.log10(AMPLITUDE ** 2 / 2 / ((1.2 / 1024) ** 2 / 12 + rms ** 2))


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def test_record_reads_the_tone_and_samples_in_index_order():
    lines = sample_lines(tone_input())
    found = sine.record(log_text(lines[::-1]))
    assert (found.cycles, found.count, found.peak) == (CYCLES, COUNT, pytest.approx(AMPLITUDE, rel=1e-6))
    assert found.vin == pytest.approx(list(tone_input()), abs=1e-6)
    assert found.code == [ideal_stage(x)[0] for x in tone_input()]
    assert {-1, 0, 1} <= set(found.code)


def test_record_reads_counts_echoed_as_reals():
    text = ideal_log().replace(f"tone {CYCLES} {COUNT} ", f"tone {CYCLES:.6e} {COUNT:.6e} ")
    assert sine.record(text).cycles == CYCLES


def test_record_reads_levels_against_the_echoed_supply():
    lines = sample_lines(tone_input())
    assert sine.record(log_text(lines, vddd="1.89")).code == sine.record(log_text(lines)).code
    with pytest.raises(sine.BadData):
        sine.record(log_text(lines, vddd="3.3"))


def replace_line(text, index, line):
    lines = text.splitlines()
    lines[index + 2] = line
    return "\n".join(lines) + "\n"


def swap_index(text, index, new):
    return replace_line(text, index, text.splitlines()[index + 2].replace(f"sample {index} ", f"sample {new} "))


GOOD = ideal_log()


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace(f"tone {CYCLES}", "tones 31"),
    f"tone {CYCLES} {COUNT} {AMPLITUDE}\n" + GOOD,
    GOOD.replace(f"tone {CYCLES} {COUNT} ", f"tone {CYCLES} {COUNT} 1 "),
    GOOD.replace(f"tone {CYCLES} {COUNT} ", f"tone {CYCLES} x{COUNT} "),
    GOOD.replace(f"tone {CYCLES} {COUNT} ", f"tone {CYCLES} 64.5 "),
    GOOD.replace(f"tone {CYCLES} {COUNT} ", f"tone {CYCLES} 60 "),
    GOOD.replace(f"tone {CYCLES} {COUNT} ", f"tone {CYCLES} 65 "),
    GOOD.replace(f"tone {CYCLES} {COUNT} ", f"tone 30 {COUNT} "),
    GOOD.replace(f"tone {CYCLES} {COUNT} ", f"tone 32 {COUNT} "),
    GOOD.replace(f"tone {CYCLES} {COUNT} ", f"tone 0 {COUNT} "),
    GOOD.replace(f"tone {CYCLES} {COUNT} {AMPLITUDE:.6e}", f"tone {CYCLES} {COUNT} -{AMPLITUDE:.6e}"),
    replace_line(GOOD, 5, "sample 5 1.2.3e-01 0 0 0"),
    replace_line(GOOD, 5, "sample 5 nan 0 0 0"),
    replace_line(GOOD, 5, "sample 5 0.1 0.2 1.8"),
    replace_line(GOOD, 5, "sample 5 0.1 0.2 1.8 0 0"),
    replace_line(GOOD, 63, ""),
    swap_index(GOOD, 5, 4),
    swap_index(GOOD, 63, 64),
    swap_index(GOOD, 5, -5),
    swap_index(GOOD, 5, 5.5),
    log_text(sample_lines(tone_input(15, count=32)), 15, 32),
    log_text(sample_lines(tone_input(count=65)), count=64),
])
def test_record_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(sine.BadData):
        sine.record(text)


@pytest.mark.parametrize("high, low", [(1.8, 1.8), (0.9, 0.0), (0.0, 0.9)])
def test_record_refuses_a_level_that_is_no_decision(high, low):
    text = replace_line(GOOD, 5, f"sample 5 0.1 0.2 {high} {low}")
    with pytest.raises(sine.BadData):
        sine.record(text)


def test_dout_that_never_rises_fails():
    # every decision reads -1, so the rebuild cannot follow the input
    with pytest.raises(sine.BadData):
        figures(log_text(sample_lines(tone_input(), levels={1: (0, 0), 0: (0, 0), -1: (0, 0)})))


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------
def test_harmonics_fold_into_the_first_zone():
    assert spectrum.harmonic_bins(31, 64) == {2: 2, 3: 29, 4: 4, 5: 27}
    assert spectrum.harmonic_bins(7, 64) == {2: 14, 3: 21, 4: 28, 5: 29}


@pytest.mark.parametrize("cycles, count, place", [
    (16, 64, "Nyquist"), (8, 64, "Nyquist"), (1, 6, "Nyquist"),
    (20, 60, "fundamental"), (1, 3, "fundamental"),
    (1, 5, "another harmonic"), (2, 14, "another harmonic"),
])
def test_harmonics_refuse_a_bin_they_share(cycles, count, place):
    with pytest.raises(sine.BadData, match=place):
        spectrum.harmonic_bins(cycles, count)


def test_fundamental_amplitude_and_phase():
    angle = 2 * numpy.pi * CYCLES * numpy.arange(COUNT) / COUNT
    amplitude, phase = spectrum.fundamental(0.2 * numpy.cos(angle + 0.5) + 0.1, CYCLES)
    assert amplitude == pytest.approx(0.2, rel=1e-12)
    assert phase == pytest.approx(math.degrees(0.5), abs=1e-9)


def test_bin_powers_hold_the_mean_square():
    values = tone_input(phase=1.0) + 0.1 * (-1) ** numpy.arange(COUNT) + 0.05
    power = spectrum.bin_powers(values)
    assert power.sum() == pytest.approx(numpy.mean(values ** 2), rel=1e-12)
    assert power[CYCLES] == pytest.approx(AMPLITUDE ** 2 / 2, rel=1e-12)
    assert power[COUNT // 2] == pytest.approx(0.01, rel=1e-12)


# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("phase", PHASES)
def test_ideal_stage_has_no_distortion(phase):
    found = figures(ideal_log(phase=phase))
    assert found["thd_db"] < -90
    assert max(found[f"hd{order}_dbc"] for order in (2, 3, 4, 5)) < -90
    assert found["sfdr_db"] > 90
    assert found["gain_db"] == pytest.approx(0, abs=1e-3)
    assert found["phase_deg"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("dbc", [-60, -75])
def test_known_third_harmonic(dbc):
    text = log_text(sample_lines(tone_input(), tone_input(harmonics={3: dbc})))
    found = figures(text)
    assert found["hd3_dbc"] == pytest.approx(dbc, abs=0.5)
    assert found["thd_db"] == pytest.approx(dbc, abs=0.5)
    assert found["sfdr_db"] == pytest.approx(-dbc, abs=0.5)
    assert max(found["hd2_dbc"], found["hd4_dbc"], found["hd5_dbc"]) < -90


@pytest.mark.parametrize("order, dbc", [(2, -60), (2, -75), (4, -65), (5, -70)])
def test_known_harmonic_lands_in_its_own_figure(order, dbc):
    found = figures(log_text(sample_lines(tone_input(), tone_input(harmonics={order: dbc}))))
    assert found[f"hd{order}_dbc"] == pytest.approx(dbc, abs=0.5)
    for other in {2, 3, 4, 5} - {order}:
        assert found[f"hd{other}_dbc"] < -90


@pytest.mark.parametrize("second, third", [(-60, -75), (-75, -60)])
def test_thd_sums_and_sfdr_takes_the_larger(second, third):
    found = figures(log_text(sample_lines(tone_input(), tone_input(harmonics={2: second, 3: third}))))
    assert found["hd2_dbc"] == pytest.approx(second, abs=0.1)
    assert found["hd3_dbc"] == pytest.approx(third, abs=0.1)
    assert found["thd_db"] == pytest.approx(10 * math.log10(10 ** -6 + 10 ** -7.5), abs=0.1)
    assert found["sfdr_db"] == pytest.approx(60, abs=0.1)


def test_sfdr_sees_a_spur_outside_the_harmonics():
    spur = 10 ** (-50 / 20) * AMPLITUDE * numpy.sin(2 * numpy.pi * 11 * numpy.arange(COUNT) / COUNT)
    found = figures(log_text(sample_lines(tone_input(), tone_input() + spur)))
    assert found["sfdr_db"] == pytest.approx(50, abs=0.1)
    assert found["thd_db"] < -90


# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("phase", PHASES)
def test_sndr_of_an_ideal_stage_is_the_10_bit_figure(phase):
    # 6.02 * 10 + 1.76 - 1 dB, scattered by a few dB in 64 samples
    assert figures(ideal_log(phase=phase))["sndr_db"] == pytest.approx(60.96, abs=2.5)


@pytest.mark.parametrize("rms, seed", [(5e-3, 1), (5e-3, 2), (10e-3, 3)])
def test_sndr_with_known_white_error(rms, seed):
    text = log_text(sample_lines(tone_input(), error=white(rms, seed)))
    assert figures(text)["sndr_db"] == pytest.approx(expected_sndr_db(rms), abs=1.0)


def test_sndr_sees_twice_the_error():
    low = figures(log_text(sample_lines(tone_input(), error=white(5e-3))))["sndr_db"]
    high = figures(log_text(sample_lines(tone_input(), error=white(10e-3))))["sndr_db"]
    assert low - high == pytest.approx(6.0, abs=0.2)


# ---------------------------------------------------------------------------
# Checks of the record
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("cycles", [30, 32, 29, 1])
def test_tone_in_the_wrong_bin_fails(cycles):
    with pytest.raises(sine.BadData, match="bin"):
        figures(log_text(sample_lines(tone_input(cycles))))


def test_rebuild_in_the_wrong_bin_fails():
    with pytest.raises(sine.BadData, match="rebuilt input peaks"):
        figures(log_text(sample_lines(tone_input(), tone_input(29))))


def swapped_decision(x):
    code, vres = ideal_stage(x)
    return -code, vres


def swapped_residue(x):
    code, vres = ideal_stage(x)
    return code, -vres


@pytest.mark.parametrize("stage", [swapped_decision, swapped_residue])
def test_wrong_sign_fails(stage):
    for phase in PHASES:
        with pytest.raises(sine.BadData):
            figures(log_text(sample_lines(tone_input(phase=phase), stage=stage)))


@pytest.mark.parametrize("gain, passes", [(2.04, True), (1.96, True), (2.2, False), (1.8, False)])
def test_rebuild_gain_is_held_to_half_a_decibel(gain, passes):
    def stage(x):
        code, _ = ideal_stage(x)
        return code, gain * x - code * VREF

    text = log_text(sample_lines(tone_input(), stage=stage))
    if passes:
        assert figures(text)["gain_db"] == pytest.approx(20 * math.log10(gain / 2), abs=0.05)
    else:
        with pytest.raises(sine.BadData, match="dB"):
            figures(text)


@pytest.mark.parametrize("shift, passes", [(5, True), (-5, True), (20, False), (-20, False)])
def test_rebuild_phase_is_held_to_ten_degrees(shift, passes):
    text = log_text(sample_lines(tone_input(), tone_input(phase=0.3 + math.radians(shift))))
    if passes:
        assert figures(text)["phase_deg"] == pytest.approx(shift, abs=0.5)
    else:
        with pytest.raises(sine.BadData, match="degrees"):
            figures(text)


@pytest.mark.parametrize("peak, passes", [(AMPLITUDE * 1.04, True), (AMPLITUDE / 1.04, True),
                                          (AMPLITUDE * 1.1, False), (AMPLITUDE / 1.1, False)])
def test_input_peak_against_the_tone_line(peak, passes):
    text = log_text(sample_lines(tone_input()), peak=peak)
    if passes:
        figures(text)
    else:
        with pytest.raises(sine.BadData, match="peak"):
            figures(text)


# ---------------------------------------------------------------------------
# Script
# ---------------------------------------------------------------------------
NAMES = ["sndr_db", "hd2_dbc", "hd3_dbc", "hd4_dbc", "hd5_dbc", "thd_db", "sfdr_db", "gain_db", "phase_deg"]


def printed(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_main_prints_every_figure(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_text(sample_lines(tone_input(), tone_input(harmonics={3: -60}))))
    assert sine.main(["sine.py", str(log)]) == 0
    found = printed(capsys.readouterr().out)
    assert sorted(found) == sorted(NAMES)
    assert found["hd3_dbc"] == pytest.approx(-60, abs=0.5)


def test_main_reads_the_run_log_of_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(log_text(sample_lines(tone_input()), vddd="1.71"))
    assert sine.main(["sine.py"]) == 0
    assert printed(capsys.readouterr().out)["thd_db"] < -90


@pytest.mark.parametrize("text", [
    None,
    log_text(sample_lines(tone_input()), vddd="3.3"),
    log_text(sample_lines(tone_input()), vddd="high"),
    GOOD.replace("vddd 1.8\n", ""),
    replace_line(GOOD, 7, "sample 7 0.1 abc 0 1.8"),
    replace_line(GOOD, 63, ""),
    swap_index(GOOD, 5, 4),
    GOOD.replace(f"tone {CYCLES} {COUNT} ", f"tone {CYCLES} 63 "),
    log_text(sample_lines(tone_input(32))),
    log_text(sample_lines(tone_input(), stage=swapped_decision)),
    log_text(sample_lines(tone_input(), stage=swapped_residue)),
])
def test_main_fails_on_a_bad_record(tmp_path, capsys, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    assert sine.main(["sine.py", str(log)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("Error: sine: ")
