# ---------------------------------------------------------------------------
# test_sndr.py  back end and SNDR of known sines
# ---------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model  # noqa: E402
import residue  # noqa: E402
import sndr  # noqa: E402
import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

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
    assert spectrum.back_end(LSB) - spectrum.back_end(0.0) == pytest.approx(2.34375e-3, rel=1e-12)
    assert spectrum.back_end(100.2 * LSB) == pytest.approx(100 * LSB)
    assert spectrum.back_end(0.1) == pytest.approx(43 * LSB)


def test_back_end_is_mid_tread():
    assert spectrum.back_end(0.0) == 0.0
    assert spectrum.back_end(0.49 * LSB) == 0.0
    assert spectrum.back_end(-0.49 * LSB) == 0.0
    assert spectrum.back_end(0.51 * LSB) == pytest.approx(LSB)
    assert spectrum.back_end(-0.51 * LSB) == pytest.approx(-LSB)


def test_back_end_clips_at_both_ends():
    for value in (0.599, 0.6, 0.7, 5.0):
        assert spectrum.back_end(value) == pytest.approx(255 * LSB)
    for value in (-0.5995, -0.6, -0.7, -5.0):
        assert spectrum.back_end(value) == pytest.approx(-0.6)


def test_rebuild_of_each_decision():
    q = 43 * LSB
    rows = [(1.0, 0.0, 0.1), (0.0, 1.0, 0.1), (0.0, 0.0, 0.1)]
    assert sndr.rebuild(rows) == pytest.approx([(0.6 + q) / 2, q / 2, (-0.6 + q) / 2])
    assert sndr.rebuild(rows[::-1]) == pytest.approx([(-0.6 + q) / 2, q / 2, (0.6 + q) / 2])
    assert sndr.rebuild([(1, 0, -0.2)], vref=0.5) == pytest.approx([(0.5 + spectrum.back_end(-0.2)) / 2])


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
    found = spectrum.sndr_db(sine(), CYCLES)
    assert found == pytest.approx(6.02 * 10 + 1.76 - 1, abs=1.0)
    assert spectrum.sndr_db([value + 0.05 for value in sine()], CYCLES) == pytest.approx(found, abs=1e-9)


@pytest.mark.parametrize("noise", [1e-3, 2e-3])
def test_sndr_falls_with_known_noise(noise):
    assert spectrum.sndr_db(sine(noise), CYCLES) == pytest.approx(expected_db(noise), abs=0.5)


def test_sndr_sees_twice_the_noise():
    assert spectrum.sndr_db(sine(1e-3), CYCLES) - spectrum.sndr_db(sine(2e-3), CYCLES) > 4.5


def test_sndr_reads_the_given_bin():
    assert spectrum.sndr_db(sine(1e-3), CYCLES - 1) < -40
    assert spectrum.sndr_db(sine(cycles=7), 7) == pytest.approx(spectrum.sndr_db(sine(), CYCLES), abs=1.5)


@pytest.mark.parametrize("spur", [1, 3, 2047])
def test_sndr_counts_a_spur_in_any_bin(spur):
    tone = 0.05 * numpy.sin(2 * numpy.pi * spur * numpy.arange(SAMPLES) / SAMPLES)
    values = numpy.asarray(sine(2e-4)) + tone
    assert spectrum.sndr_db(list(values), CYCLES) == pytest.approx(20 * math.log10(AMPLITUDE / 0.05), abs=0.1)


@pytest.mark.parametrize("values, cycles", [
    (sine(1e-3), 0),
    (sine(1e-3), SAMPLES // 2),
    (sine(1e-3), SAMPLES // 2 + 1),
    (sine(1e-3), -5),
    (sine(cycles=13, count=32), 13),
    ([0.1] * SAMPLES, CYCLES),
])
def test_sndr_refuses_a_bad_record(values, cycles):
    with pytest.raises(spectrum.BadData):
        spectrum.sndr_db(values, cycles)


# ---------------------------------------------------------------------------
# Sampling noise
# ---------------------------------------------------------------------------
ROOM = 26.85


def test_sampled_noise_of_known_capacitances():
    assert sndr.sampled_noise(1e-12, 1e-12, ROOM) == pytest.approx(91.0e-6, rel=0.002)
    assert sndr.sampled_noise(1.15e-12, 1e-12, ROOM) == pytest.approx(97.6e-6, rel=0.002)


def test_sampled_noise_tells_the_two_capacitances_apart():
    assert sndr.sampled_noise(2e-12, 1e-12, ROOM) == pytest.approx(91.0e-6 * math.sqrt(2), rel=0.002)
    assert sndr.sampled_noise(2e-12, 2e-12, ROOM) == pytest.approx(91.0e-6 / math.sqrt(2), rel=0.002)
    assert sndr.sampled_noise(1e-12, 1e-12, -40) < sndr.sampled_noise(1e-12, 1e-12, 85)


def test_sampling_figures_of_a_deck_output():
    noise, node, charged = sndr.sampling_figures("node_pf = 1.15\nin_pf = 1.0\n", ROOM)
    assert noise == pytest.approx(97.6e-6, rel=0.002)
    assert (node, charged) == pytest.approx((1.15e-12, 1e-12))
    assert sndr.sampling_figures("node_pf = 1\nin_pf = 1\n", ROOM)[0] == pytest.approx(91.0e-6, rel=0.002)


@pytest.mark.parametrize("text", [
    "node_pf = 2.3\nin_pf = 1.0\n",
    "node_pf = 1.15\nin_pf = 2.0\n",
    "node_pf = 1.0\nin_pf = 1.15\n",
    "node_pf = 0.4\nin_pf = 0.4\n",
    "node_pf = 2.5\nin_pf = 2.4\n",
])
def test_sampling_figures_refuse_foreign_capacitances(text):
    with pytest.raises(sndr.SndrFailed):
        sndr.sampling_figures(text, ROOM)


@pytest.mark.parametrize("text", [
    "in_pf = 1.0\n",
    "node_pf = 1.15\n",
    "node_pf = 1,15\nin_pf = 1.0\n",
    "node_pf = 1.15\nin_pf = nan\n",
    "node_pf = 1.15\nin_pf = -1.0\n",
    "node_pf =\nin_pf = 1.0\n",
    "",
])
def test_sampling_figures_refuse_a_missing_or_garbled_figure(text):
    with pytest.raises(sndr.SndrFailed):
        sndr.sampling_figures(text, ROOM)


def instances(deck):
    """Nets of each caparray instance, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", deck)
    return {words[0]: words[1:-1] for words in (line.split() for line in joined.splitlines())
            if words and words[-1] == "caparray"}


def caparray_ports():
    text = re.sub(r"\n\+", " ", (ROOT / "spice/caparray.sp").read_text())
    return re.search(r"(?m)^\.subckt caparray (.*)$", text).group(1).split()


@pytest.mark.parametrize("code", [16, 19, 5])
def test_sampling_deck_holds_the_array_in_phi1_with_the_top_plates_open(code):
    deck = sndr.sampling_deck(".temp 27\n.param vdd=1.8\n.param vddd=1.8\n", "cells.spice", 1.8, 1.8, 27, code)
    ports = caparray_ports()
    found = instances(deck)
    assert sorted(found) == ["Xinput", "Xnode"]
    for name, nets in found.items():
        assert len(nets) == len(ports), name
        pins = dict(zip(ports, nets))
        assert (pins["GP"], pins["GN"], pins["PHP"], pins["PHN"]) == ("gate", "gate", "off", "off")
        assert (pins["P1E"], pins["P1EB"], pins["P2"], pins["P2B"]) == ("off", "on", "off", "on")
        assert [pins[f"SP{tail}"] for tail in ("", "B")] == ["off", "on"]
        assert [pins[f"SN{tail}"] for tail in ("", "B")] == ["off", "on"]
        assert [pins[f"SZ{tail}"] for tail in ("", "B")] == ["off", "on"]
        for bit in range(5):
            high = "on" if code >> bit & 1 else "off"
            assert (pins[f"TR{bit}"], pins[f"TR{bit}B"]) == (high, "off" if high == "on" else "on")
    assert re.search(r"(?m)^VGATE\s+gate\s+0\s+1\.8$", deck)
    assert re.search(r"(?m)^INODE\s+0\s+node_sump\s+dc 0 ac 1$", deck)
    assert re.search(r"(?m)^VINPUT\s+input_source\s+0\s+dc 0\.85 ac 1$", deck)
    for node in ("node_sump", "node_sumn", "input_sump", "input_sumn", "xnode.trp", "xinput.trn"):
        assert re.search(rf"(?m)^RH\w+\s+{re.escape(node)}\s+vcmi\s+1T$", deck), node


# ---------------------------------------------------------------------------
# Decks of the benches under the sign-off header
# ---------------------------------------------------------------------------
HEADER = ".temp 27\n.param vdd=1.8\n.param vddd=1.8\n"


def test_borrowed_track_deck_takes_the_corner_supplies():
    deck = sndr.borrowed("track", HEADER, "/run/cells.spice", 1.71, 1.71, -40)
    lines = deck.splitlines()
    assert lines[0].startswith("track:")
    assert ".param vdd=1.71" in lines and ".param vddd=1.71" in lines and ".temp -40" in lines
    assert '.include "/run/cells.spice"' in lines
    assert not re.search(r"(?im)^\s*\.param\s+vddd?\s*=\s*1\.8", deck)
    assert not re.search(r"(?im)^\s*\.lib\b|\.\./spice/", deck)
    assert re.search(r"(?m)^\.param rate_msps = 10$", deck)
    assert "Xarray vinp vinn" in deck


def test_borrowed_noise_deck_reaches_its_load_by_a_whole_path():
    deck = sndr.borrowed("noise", HEADER, "/run/cells.spice", 1.8, 1.8, 27)
    assert f'.include "{ROOT}/benches/stage2_load.sp"' in deck.splitlines()
    assert not re.search(r"(?im)^\s*\.include\s+\S*\.\./spice/", deck)


def test_borrowed_refuses_supplies_set_with_other_parameters(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/mixed.sp").write_text("mixed\n.param vdd=1.8 rate=10\nV1 a 0 {vdd}\n.end\n")
    monkeypatch.setattr(sndr, "ROOT", tmp_path)
    with pytest.raises(sndr.SndrFailed):
        sndr.borrowed("mixed", HEADER, "cells.spice", 1.8, 1.8, 27)


# ---------------------------------------------------------------------------
# Tracking fit
# ---------------------------------------------------------------------------
PEAK = 0.6 * 10 ** (-1 / 20)
KNOWN = {"track_b0": -0.06, "track_b1": 0.002, "track_b2": 0.015,
         "track_c0": -0.02, "track_c1": 0.004, "track_c2": -0.04}


def tone_samples(rate=10.0, cycles=31, count=64, phase=2.745):
    """x, x' (V/ns), x'' (V/ns^2) of the deck's tone at each sampling instant."""
    omega = 2 * math.pi * cycles / count * rate * 1e-3
    angle = 2 * math.pi * cycles / count * numpy.arange(count) + phase
    x = PEAK * numpy.sin(angle)
    return x, PEAK * omega * numpy.cos(angle), -omega ** 2 * x, angle


def error_of(terms, x, slope, curve):
    return ((terms["track_b0"] + terms["track_b1"] * x + terms["track_b2"] * x * x) * slope
            + (terms["track_c0"] + terms["track_c1"] * x + terms["track_c2"] * x * x) * curve)


def track_log(vin, vsampled, rate=10.0, cycles=31, order=None):
    count = len(vin)
    lines = ["Circuit: track", f"tone {cycles} {count} {PEAK:.6f}", f"rate_msps = {rate:g}"]
    for index in order if order is not None else range(count):
        lines.append(f"track {index} {vin[index]:.12g} {vsampled[index]:.12g}")
    return "\n".join(lines) + "\n"


def known_log(terms=KNOWN, rate=10.0, extra=None):
    x, slope, curve, angle = tone_samples(rate)
    error = error_of(terms, x, slope, curve)
    if extra is not None:
        error = error + extra(angle)
    return track_log(x, x + error, rate)


@pytest.mark.parametrize("rate", [10.0, 20.0])
def test_track_fit_recovers_known_coefficients(rate):
    found = sndr.track_fit(sndr.track_record(known_log(rate=rate)))
    for term, value in KNOWN.items():
        assert found[term] == pytest.approx(value, rel=1e-6, abs=1e-9), term
    assert found["track_residual_uv"] < 1e-3
    assert found["track_thd_db"] == pytest.approx(found["track_fit_thd_db"], abs=0.01)


def test_track_fit_keeps_slope_and_curvature_apart():
    slope_only = dict.fromkeys(KNOWN, 0.0) | {"track_b0": -0.05}
    curve_only = dict.fromkeys(KNOWN, 0.0) | {"track_c0": -0.05}
    found = sndr.track_fit(sndr.track_record(known_log(slope_only)))
    assert (found["track_b0"], found["track_c0"]) == pytest.approx((-0.05, 0.0), abs=1e-9)
    found = sndr.track_fit(sndr.track_record(known_log(curve_only)))
    assert (found["track_b0"], found["track_c0"]) == pytest.approx((0.0, -0.05), abs=1e-9)


@pytest.mark.parametrize("delay", [0.05, -0.03])
def test_track_fit_of_a_pure_delay(delay):
    # x(t - d) - x(t) = -sin(w d) / w x' + (1 - cos(w d)) / w^2 x''
    x, slope, curve, angle = tone_samples()
    omega = 2 * math.pi * 31 / 64 * 1e-2
    late = PEAK * numpy.sin(angle - omega * delay)
    found = sndr.track_fit(sndr.track_record(track_log(x, late)))
    assert found["track_b0"] == pytest.approx(-math.sin(omega * delay) / omega, rel=1e-6)
    assert found["track_c0"] == pytest.approx((1 - math.cos(omega * delay)) / omega ** 2, rel=1e-5)
    for term in ("track_b1", "track_b2", "track_c1", "track_c2"):
        assert found[term] == pytest.approx(0.0, abs=1e-9), term


def test_track_fit_thd_of_a_cubic_slope_term():
    # b2 x^2 x' puts (b2 A^3 w / 4) into the third harmonic
    terms = dict.fromkeys(KNOWN, 0.0) | {"track_b2": 0.015}
    found = sndr.track_fit(sndr.track_record(known_log(terms)))
    omega = 2 * math.pi * 31 / 64 * 1e-2
    expected = 20 * math.log10(0.015 * PEAK ** 2 * omega / 4)
    assert found["track_thd_db"] == pytest.approx(expected, abs=0.01)
    assert found["track_fit_thd_db"] == pytest.approx(expected, abs=0.01)


def test_track_record_reads_lines_in_any_order():
    x, slope, curve, _ = tone_samples()
    error = error_of(KNOWN, x, slope, curve)
    order = list(range(64))[::-1]
    record = sndr.track_record(track_log(x, x + error, order=order))
    assert record.vin == pytest.approx(list(x), abs=1e-11)
    assert sndr.track_fit(record)["track_b0"] == pytest.approx(KNOWN["track_b0"], rel=1e-6)


def drop(line):
    return lambda text: text.replace(line, "")


def garble_line(number):
    def edit(text):
        lines = text.splitlines()
        words = lines[number].split()
        words[3] = words[3].replace(".", ",")
        lines[number] = " ".join(words)
        return "\n".join(lines)
    return edit


def duplicate(text):
    lines = text.splitlines()
    return "\n".join(lines[:10] + [lines[10].replace("track 7 ", "track 8 ", 1)] + lines[11:])


@pytest.mark.parametrize("edit", [
    drop("rate_msps = 10\n"),
    lambda text: re.sub(r"(?m)^tone .*\n", "", text),
    lambda text: re.sub(r"(?m)^track 17 .*\n", "", text),
    garble_line(20),
    lambda text: text.replace("track 5 ", "track 5 1.0 ", 1),
    lambda text: text.replace("track 63 ", "track 64 ", 1),
    duplicate,
    lambda text: text.replace("rate_msps = 10", "rate_msps = -10"),
    lambda text: re.sub(r"(?m)^(track \d+ )\S+", lambda match: match.group(1) + "0.25", text, count=1),
])
def test_track_record_refuses_a_missing_or_garbled_line(edit):
    text = edit(known_log())
    with pytest.raises((sndr.SndrFailed, residue.BadData)):
        sndr.track_fit(sndr.track_record(text))


def test_track_fit_refuses_an_error_the_basis_cannot_hold():
    def fourth(angle):
        return 2e-4 * numpy.cos(4 * angle + 0.4)

    with pytest.raises(sndr.SndrFailed, match="leaves"):
        sndr.track_fit(sndr.track_record(known_log(dict.fromkeys(KNOWN, 0.0), extra=fourth)))


def test_track_fit_refuses_a_fit_that_misses_the_harmonics():
    # the rms is mostly delay, which the fit holds, but a fourth harmonic at
    # -75 dBc is not
    def fourth(angle):
        return 1e-4 * numpy.cos(4 * angle + 0.4)

    with pytest.raises(sndr.SndrFailed, match="THD"):
        sndr.track_fit(sndr.track_record(known_log(extra=fourth)))


def test_track_fit_takes_a_miss_far_under_the_budget():
    # the same fourth harmonic at -95 dBc misses about that much distortion
    def fourth(angle):
        return 1e-5 * numpy.cos(4 * angle + 0.4)

    found = sndr.track_fit(sndr.track_record(known_log(extra=fourth)))
    assert -100 < found["track_missed_dbc"] < -90


@pytest.mark.parametrize("sampled", [lambda x: -x, lambda x: 0.95 * x, lambda x: numpy.roll(x, 1)])
def test_track_fit_refuses_samples_that_do_not_track(sampled):
    x, _, _, _ = tone_samples()
    with pytest.raises(sndr.SndrFailed, match="off vin"):
        sndr.track_fit(sndr.track_record(track_log(x, sampled(x))))


# ---------------------------------------------------------------------------
# Model sampling with a tracking error
# ---------------------------------------------------------------------------
# The input moves 0.05 ns off the clock grid, so the sampling edge never
# shares a time step with an input update.
TRACK_BENCH = """`timescale 1ns / 1ps
module tb_track;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [4:0] trim = 5'd16;
  real        vin = 0.0;
  real        vres, vcm_error;
  logic [1:0] dout;
  logic       dvalid, ready;
  real        level, slope, amplitude, frequency, freeze;
  realtime    updated = 0.0;
  integer     index;

  stage1_model dut (.*);

  always #2.5 clk = ~clk;

  initial begin
    #0.05;
    while ($realtime < freeze) begin
      vin = level + slope * $realtime + amplitude * $sin(6.283185307179586 * frequency * $realtime);
      updated = $realtime;
      #0.1;
    end
  end

  initial begin
    if (!$value$plusargs("level=%f", level))         level = 0.0;
    if (!$value$plusargs("slope=%f", slope))         slope = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
    if (!$value$plusargs("freeze=%f", freeze))       freeze = 1e9;
    #12 rst_n = 1'b1;
    #10 en = 1'b1;
    wait (ready === 1'b1);
    for (index = 0; index < 6; index++) begin
      @(negedge dut.phi1e);
      #0.01;
      $display("sampled %.6f %.15f %.15f", updated, vin, dut.vin_sampled);
    end
    $display("track done");
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def track_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("track")
    (folder / "tb_track.sv").write_text(TRACK_BENCH)
    binary = folder / "tb_track.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(folder / "tb_track.sv"),
                    str(ROOT / "model/stage1_model.sv"), str(ROOT / "rtl/stage1_ctrl.sv")], check=True)
    return folder, binary


def sampled(track_bench, terms, name, arguments):
    folder, binary = track_bench
    output = model.run_driver(binary, folder, terms, name, arguments, "track done")
    rows = residue.samples(output, "sampled", 3)
    assert len(rows) == 6
    return rows


def test_model_samples_dc_with_no_tracking_error(track_bench):
    for time, vin, held in sampled(track_bench, KNOWN, "dc", ["+level=0.3"]):
        assert vin == 0.3 and held == 0.3


def test_model_samples_a_stopped_ramp_with_no_tracking_error(track_bench):
    rows = sampled(track_bench, KNOWN, "stopped", ["+level=-0.2", "+slope=2e-4", "+freeze=100"])
    for time, vin, held in rows:
        assert time < 100 and held == vin
    assert vin == pytest.approx(-0.2 + 2e-4 * time)


def test_model_tracking_error_on_a_slow_ramp(track_bench):
    slope = 2e-4
    for time, vin, held in sampled(track_bench, KNOWN, "ramp", ["+level=-0.2", f"+slope={slope}"]):
        expected = (KNOWN["track_b0"] + KNOWN["track_b1"] * vin + KNOWN["track_b2"] * vin * vin) * slope
        assert held - vin == pytest.approx(expected, rel=1e-6)
        assert abs(expected) > 1e-6


@pytest.mark.parametrize("terms", [
    dict.fromkeys(KNOWN, 0.0) | {"track_b0": 0.05},
    dict.fromkeys(KNOWN, 0.0) | {"track_c0": 0.3},
    KNOWN,
])
def test_model_tracking_error_on_a_sine(track_bench, terms):
    amplitude, frequency = 0.5, 31 / 64 * 1e-2
    omega = 2 * math.pi * frequency
    errors = []
    for time, vin, held in sampled(track_bench, terms, "sine", [f"+amplitude={amplitude}", f"+frequency={frequency}"]):
        x = amplitude * math.sin(omega * time)
        assert vin == pytest.approx(x, abs=1e-12)
        expected = error_of(terms, x, amplitude * omega * math.cos(omega * time), -omega ** 2 * x)
        assert held - vin == pytest.approx(expected, rel=0.01, abs=1e-8)
        errors.append(abs(expected))
    assert max(errors) > 1e-5


def test_model_points_unchanged_by_tracking_terms(tmp_path):
    binary = model.compile_driver(tmp_path, "tb_points")
    plain = model.run_driver(binary, tmp_path, {}, "plain", ["+code=16"], "points done")
    tracked = model.run_driver(binary, tmp_path, KNOWN, "tracked", ["+code=16"], "points done")
    assert residue.samples(tracked, "point", 4) == residue.samples(plain, "point", 4)
