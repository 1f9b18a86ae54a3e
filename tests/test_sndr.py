# ---------------------------------------------------------------------------
# test_sndr.py  back end and SNDR of known sines
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sndr  # noqa: E402

LSB = 1.2 / 512
SAMPLES = 4096
CYCLES = 2039
AMPLITUDE = 0.6 * 10 ** (-1 / 20)


# ---------------------------------------------------------------------------
# Noise figures
# ---------------------------------------------------------------------------
LOG = """Circuit: * noise of the MDAC in phi2
No. of Data Rows : 201
input_uv = 4.153e+01
  sampled_uv = 120.5
"""


def test_figures_read_name_value_lines():
    assert sndr.figures(LOG, ["input_uv", "sampled_uv"]) == {"input_uv": 41.53, "sampled_uv": 120.5}


def test_figures_take_the_last_line():
    assert sndr.figures(LOG + "input_uv = 12.0\n", ["input_uv"]) == {"input_uv": 12.0}


@pytest.mark.parametrize("line", ["", "input_uv_total = 3.0", "input_uv = abc", "input_uv = nan", "input_uv = inf",
                                  "input_uv = -inf", "input_uv = 0", "input_uv = -4.1e+01", "input_uv ="])
def test_figures_refuse_missing_or_bad(line):
    with pytest.raises(sndr.SndrFailed):
        sndr.figures(f"sampled_uv = 120.5\n{line}\n", ["sampled_uv", "input_uv"])


# ---------------------------------------------------------------------------
# Back end
# ---------------------------------------------------------------------------
def test_back_end_lsb():
    assert sndr.back_end(LSB) - sndr.back_end(0.0) == pytest.approx(2.34375e-3, rel=1e-12)
    assert sndr.back_end(100.2 * LSB) == pytest.approx(100 * LSB)
    assert sndr.back_end(0.1) == pytest.approx(43 * LSB)


def test_back_end_is_mid_tread():
    assert sndr.back_end(0.0) == 0.0
    assert sndr.back_end(0.49 * LSB) == 0.0
    assert sndr.back_end(-0.49 * LSB) == 0.0
    assert sndr.back_end(0.51 * LSB) == pytest.approx(LSB)
    assert sndr.back_end(-0.51 * LSB) == pytest.approx(-LSB)


def test_back_end_clips_at_both_ends():
    for value in (0.599, 0.6, 0.7, 5.0):
        assert sndr.back_end(value) == pytest.approx(255 * LSB)
    for value in (-0.5995, -0.6, -0.7, -5.0):
        assert sndr.back_end(value) == pytest.approx(-0.6)


def test_rebuild_of_each_decision():
    q = 43 * LSB
    rows = [(1.0, 0.0, 0.1), (0.0, 1.0, 0.1), (0.0, 0.0, 0.1)]
    assert sndr.rebuild(rows) == pytest.approx([(0.6 + q) / 2, q / 2, (-0.6 + q) / 2])
    assert sndr.rebuild(rows[::-1]) == pytest.approx([(-0.6 + q) / 2, q / 2, (0.6 + q) / 2])
    assert sndr.rebuild([(1, 0, -0.2)], vref=0.5) == pytest.approx([(0.5 + sndr.back_end(-0.2)) / 2])


@pytest.mark.parametrize("high, low", [(1, 1), (1.0, 1.0), (0.5, 0), (0, 0.5), (2, 0), (0, -1)])
def test_rebuild_refuses_a_wrong_decision(high, low):
    with pytest.raises(sndr.SndrFailed):
        sndr.rebuild([(1, 0, 0.1), (high, low, 0.1)])


# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------
def sine(noise=0.0, cycles=CYCLES, count=SAMPLES, seed=1):
    lsb = 1.2 / 1024
    phase = 2 * numpy.pi * cycles * numpy.arange(count) / count
    values = AMPLITUDE * numpy.sin(phase + 0.3)
    values = values + noise * numpy.random.default_rng(seed).standard_normal(count)
    return list(numpy.floor(values / lsb + 0.5) * lsb)


def expected_db(noise):
    return 10 * math.log10(AMPLITUDE ** 2 / 2 / ((1.2 / 1024) ** 2 / 12 + noise ** 2))


def test_sndr_of_an_ideal_10_bit_sine():
    found = sndr.sndr_db(sine(), CYCLES)
    assert found == pytest.approx(6.02 * 10 + 1.76 - 1, abs=1.0)
    assert sndr.sndr_db([value + 0.05 for value in sine()], CYCLES) == pytest.approx(found, abs=1e-9)


@pytest.mark.parametrize("noise", [1e-3, 2e-3])
def test_sndr_falls_with_known_noise(noise):
    assert sndr.sndr_db(sine(noise), CYCLES) == pytest.approx(expected_db(noise), abs=0.5)


def test_sndr_sees_twice_the_noise():
    assert sndr.sndr_db(sine(1e-3), CYCLES) - sndr.sndr_db(sine(2e-3), CYCLES) > 4.5


def test_sndr_reads_the_given_bin():
    assert sndr.sndr_db(sine(1e-3), CYCLES - 1) < -40
    assert sndr.sndr_db(sine(cycles=7), 7) == pytest.approx(sndr.sndr_db(sine(), CYCLES), abs=1.5)


@pytest.mark.parametrize("spur", [1, 3, 2047])
def test_sndr_counts_a_spur_in_any_bin(spur):
    tone = 0.05 * numpy.sin(2 * numpy.pi * spur * numpy.arange(SAMPLES) / SAMPLES)
    values = numpy.asarray(sine(2e-4)) + tone
    assert sndr.sndr_db(list(values), CYCLES) == pytest.approx(20 * math.log10(AMPLITUDE / 0.05), abs=0.1)


@pytest.mark.parametrize("values, cycles", [
    (sine(1e-3), 0),
    (sine(1e-3), SAMPLES // 2),
    (sine(1e-3), SAMPLES // 2 + 1),
    (sine(1e-3), -5),
    (sine(cycles=13, count=32), 13),
    ([0.1] * SAMPLES, CYCLES),
])
def test_sndr_refuses_a_bad_record(values, cycles):
    with pytest.raises(sndr.SndrFailed):
        sndr.sndr_db(values, cycles)


def test_kt_over_c_of_one_picofarad():
    # 2 kT / 1 pF at 300 K is 91 uV rms; four times the capacitance halves it
    assert sndr.kt_over_c(1e-12, 26.85) == pytest.approx(91.0e-6, rel=0.002)
    assert sndr.kt_over_c(4e-12, 26.85) == pytest.approx(45.5e-6, rel=0.002)
    assert sndr.kt_over_c(1e-12, -40) < sndr.kt_over_c(1e-12, 85)
