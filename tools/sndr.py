# ---------------------------------------------------------------------------
# sndr.py  SNDR of the model with an ideal 9-bit back end
# ---------------------------------------------------------------------------
"""Takes the model's parameters at the corner as the model bench does, fits
the front end's tracking error on a run of benches/track.sp, adds the noise,
converts a -1 dBFS sine near Nyquist and prints sndr_db with the noise and
tracking figures.

ngspice has no periodic noise analysis, so the noise is an estimate: kT/C of
sampling on the summing node in phi1, and the integrated .noise of the MDAC
in phi2, drawn as seeded normal samples at the sampling instant.
"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import residue  # noqa: E402
import spectrum  # noqa: E402
import trim  # noqa: E402

ROOT = model.ROOT
SAMPLES = 4096
CYCLES = 2039                   # prime, so every sample falls on a new phase
AMPLITUDE = 0.6 * 10 ** (-1 / 20)
VREF = spectrum.VREF


class SndrFailed(Exception):
    pass


# ===========================================================================
# Decks of the benches
# ===========================================================================
def figures(text, names):
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^[ \t]*{name}[ \t]*=[ \t]*(\S+)", text)
        if not match:
            raise SndrFailed(f"the run printed no {name}")
        try:
            found[name] = float(match[-1])
        except ValueError:
            raise SndrFailed(f"{name} = {match[-1]} is not a number") from None
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise SndrFailed(f"{name} = {match[-1]} is not a positive figure")
    return found


def borrowed(name, header, netlist, vdd, vddd, temp):
    """benches/NAME.sp with its own models, cells and supplies replaced by the
    sign-off header and netlist at the corner."""
    lines = (ROOT / f"benches/{name}.sp").read_text().splitlines()
    kept = []
    for line in lines[1:]:
        if re.match(r"(?i)^\s*\.lib\b", line) or re.match(r"(?i)^\s*\.include\s+\S*\.\./spice/", line):
            continue

        # a supply default of the deck comes after the header and would win
        supplies = re.match(r"(?i)^\s*\.param\s+(.*)$", line)
        if supplies:
            names = {word.lower() for word in re.findall(r"(\w+)\s*=", supplies.group(1))}
            if names & {"vdd", "vddd"}:
                if names - {"vdd", "vddd"}:
                    raise SndrFailed(f"benches/{name}.sp sets the supplies with other parameters: {line.strip()}")
                continue

        kept.append(re.sub(r'(?i)^(\.include\s+)"?([^"/\s][^"\s]*)"?\s*$',
                           lambda match: f'{match.group(1)}"{ROOT}/benches/{match.group(2)}"', line))
    return "\n".join([lines[0], model.conditions(header, vdd, vddd, temp), f'.include "{netlist}"'] + kept)


# ===========================================================================
# Noise
# ===========================================================================
def amplify_noise(header, netlist, folder, vdd, vddd, temp):
    """Input-referred noise of the MDAC in phi2 from benches/noise.sp."""
    output = model.run(borrowed("noise", header, netlist, vdd, vddd, temp), folder, "noise_phi2")
    return figures(output, ["input_uv"])["input_uv"] * 1e-6


def trim_gates(code):
    bits = [(code >> bit) & 1 for bit in range(5)]
    return " ".join(["on" if bit else "off" for bit in bits] + ["off" if bit else "on" for bit in bits])


def sampling_deck(header, netlist, vdd, vddd, temp, code):
    """Two copies of the array in phi1 after the top-plate switches open: one
    with an AC current into its summing node, one driven at its input."""
    return f"""* summing node of the array in phi1 at {vdd} V, {temp} C, trim code {code}
{model.conditions(header, vdd, vddd, temp)}
.include "{netlist}"

VDDA   vdda 0 {vdd}
VREFP  vrefp 0 1.15
VREFN  vrefn 0 0.55
VCM    vcm  0 0.85
VCMI   vcmi 0 0.55
VON    on   0 {vddd}
VOFF   off  0 0

* The input switches take 1.8 V on their gates rather than a bootstrapped
* level. The AC run only needs them on; their resistance is far below the
* array's reactance at 10 MHz.
VGATE  gate 0 1.8

* summing node driven
VNODE  node_source 0 0.85
RNODEP node_source node_inp 50
RNODEN node_source node_inn 50
INODE  0 node_sump dc 0 ac 1
Xnode  node_inp node_inn vrefp vrefn vcm vcmi node_sump node_sumn node_outp node_outn
+ gate gate off on off on on off off on off on off on off off
+ {trim_gates(code)} vdda 0 caparray

* input driven
VINPUT input_source 0 dc 0.85 ac 1
RINP   input_source input_inp 50
VCOMMON input_common 0 0.85
RINN   input_common input_inn 50
Xinput input_inp input_inn vrefp vrefn vcm vcmi input_sump input_sumn input_outp input_outn
+ gate gate off on off on on off off on off on off on off off
+ {trim_gates(code)} vdda 0 caparray

* Each floating node gets 1 Tohm to VCMI for the operating point, open at
* 10 MHz; the bench's own hold, no part of the stage.
RHNP  node_sump        vcmi 1T
RHNN  node_sumn        vcmi 1T
RHNTP xnode.trp        vcmi 1T
RHNTN xnode.trn        vcmi 1T
RHIP  input_sump       vcmi 1T
RHIN  input_sumn       vcmi 1T
RHITP xinput.trp       vcmi 1T
RHITN xinput.trn       vcmi 1T

.control
ac lin 1 10meg 10meg
let node_pf = 1e12 * imag(1 / v(node_sump)) / (2 * pi * 10e6)
let in_pf = node_pf * real(v(input_sump) / v(input_inp))
echo "node_pf = $&node_pf"
echo "in_pf = $&in_pf"
.endc
.end
"""


BOLTZMANN = 1.380649e-23
NODE_RANGE = (0.5e-12, 2e-12)
SHARE_LEAST = 0.7


def sampled_noise(node, charged, temp):
    """Differential input-referred rms noise of sampling both summing nodes:
    kT C_node of charge on each, over the capacitance that the input charges."""
    return math.sqrt(2 * BOLTZMANN * (temp + 273.15) * node) / charged


def sampling_figures(text, temp):
    """(noise, C_node, C_in) from the output of the sampling deck."""
    found = figures(text, ["node_pf", "in_pf"])
    node, charged = found["node_pf"] * 1e-12, found["in_pf"] * 1e-12
    if not NODE_RANGE[0] < node < NODE_RANGE[1]:
        raise SndrFailed(f"the summing node holds {node * 1e12:.3f} pF, not about 1 pF")
    if not SHARE_LEAST <= charged / node <= 1 + 1e-6:
        raise SndrFailed(f"the input charges {charged * 1e12:.3f} pF of the summing node's {node * 1e12:.3f} pF")
    return sampled_noise(node, charged, temp), node, charged


def sampling_noise(header, netlist, folder, vdd, vddd, temp, code):
    output = model.run(sampling_deck(header, netlist, vdd, vddd, temp, code), folder, "sampling")
    return sampling_figures(output, temp)


# ===========================================================================
# Tracking of the front end
# ===========================================================================
# Coefficients of e = (b0 + b1 x + b2 x^2) x' + (c0 + c1 x + c2 x^2) x'', in
# the model's units: x in V, x' in V/ns, x'' in V/ns^2
TRACK_TERMS = ("track_b0", "track_b1", "track_b2", "track_c0", "track_c1", "track_c2")
TRACK_ERROR_LIMIT = 0.01
TRACK_RESIDUAL_LIMIT = 1 / 3
# Distortion that the fit may miss or add: 10 dB under the front end's
# -74 dBc budget, which moves a 58 dB SNDR by under 0.01 dB
TRACK_MISSED_LIMIT_DBC = -84.0
TONE_RESIDUAL_LIMIT = 1e-3


@dataclass
class Track:
    cycles: int
    count: int
    peak: float
    rate_msps: float
    vin: list
    vsampled: list


def track_record(text):
    """The tone, the rate and the track lines of benches/track.sp in index order."""
    cycles, count, peak = spectrum.tone(text)
    rate = figures(text, ["rate_msps"])["rate_msps"]
    ordered = spectrum.indexed(text, "track", 3, count)
    return Track(cycles, count, peak, rate, [row[0] for row in ordered], [row[1] for row in ordered])


def ideal_tone(record):
    """x, x' (V/ns) and x'' (V/ns^2) of the tone at each sample. The phase is
    fitted on the vin record, which the deck takes at each sampling instant."""
    index = numpy.arange(record.count)
    step = 2 * math.pi * record.cycles / record.count
    basis = numpy.column_stack([numpy.sin(step * index), numpy.cos(step * index)])
    (sine_part, cosine_part), *_ = numpy.linalg.lstsq(basis, numpy.asarray(record.vin), rcond=None)
    amplitude = math.hypot(sine_part, cosine_part)
    if abs(20 * math.log10(amplitude / record.peak)) > spectrum.PEAK_LIMIT_DB:
        raise SndrFailed(f"the vin record has a peak of {amplitude:.4f} V, but the tone line gives {record.peak:.4f} V")

    phase = step * index + math.atan2(cosine_part, sine_part)
    x = amplitude * numpy.sin(phase)
    miss = math.sqrt(numpy.mean((numpy.asarray(record.vin) - x) ** 2))
    if miss > TONE_RESIDUAL_LIMIT * amplitude:
        raise SndrFailed(f"the vin record is {miss * 1e6:.1f} uV rms off a sine of the tone")

    radians_ns = 2 * math.pi * record.cycles / record.count * record.rate_msps * 1e-3
    return x, amplitude * radians_ns * numpy.cos(phase), -radians_ns ** 2 * x


def track_basis(x, slope, curve):
    return numpy.column_stack([slope, x * slope, x * x * slope, curve, x * curve, x * x * curve])


def rms(values):
    return math.sqrt(numpy.mean(numpy.asarray(values) ** 2))


def track_fit(record):
    """Coefficients of the tracking error and the figures of the fit."""
    x, slope, curve = ideal_tone(record)
    vin = numpy.asarray(record.vin)
    error = numpy.asarray(record.vsampled) - vin
    if rms(error) > TRACK_ERROR_LIMIT * rms(x):
        raise SndrFailed(f"vsampled is {100 * rms(error) / rms(x):.2f} % rms off vin, too far for a tracking error")

    basis = track_basis(x, slope, curve)
    coefficients, *_ = numpy.linalg.lstsq(basis, error, rcond=None)
    fitted = basis @ coefficients
    residual = rms(error - fitted)
    if residual > TRACK_RESIDUAL_LIMIT * rms(error):
        raise SndrFailed(f"the tracking fit leaves {residual * 1e6:.2f} uV rms of {rms(error) * 1e6:.2f} uV, "
                         "so the error is not a function of the input and its slope and curvature")

    measured = spectrum.distortion(list(record.vsampled), record.cycles)["thd_db"]
    predicted = spectrum.distortion(list(vin + fitted), record.cycles)["thd_db"]
    missed = abs(10 ** (measured / 10) - 10 ** (predicted / 10))
    if missed > 10 ** (TRACK_MISSED_LIMIT_DBC / 10):
        raise SndrFailed(f"the tracking fit gives a THD of {predicted:.2f} dB, the samples {measured:.2f} dB")

    found = dict(zip(TRACK_TERMS, (float(value) for value in coefficients)))
    found.update({"track_error_uv": rms(error) * 1e6, "track_residual_uv": residual * 1e6,
                  "track_thd_db": measured, "track_fit_thd_db": predicted,
                  "track_missed_dbc": 10 * math.log10(max(missed, 1e-30))})
    return found


def front_end(header, netlist, folder, vdd, vddd, temp):
    output = model.run(borrowed("track", header, netlist, vdd, vddd, temp), folder, "track")
    return track_fit(track_record(output))


# ===========================================================================
# Conversion and spectrum
# ===========================================================================
def rebuild(rows, vref=VREF):
    """Input estimates (D Vref + Q(Vres)) / 2 from the sample lines."""
    values = []
    for high, low, vres in rows:
        if high not in (0, 1) or low not in (0, 1):
            raise SndrFailed(f"DOUT {high} {low} is not a pair of bits")
        try:
            d = model.decision(high, low)
        except residue.BadData as error:
            raise SndrFailed(str(error)) from None
        values.append((d * vref + spectrum.back_end(vres)) / 2)
    return values


def convert(binary, folder, parameters, code, name):
    arguments = [f"+code={code}", f"+samples={SAMPLES}", f"+cycles={CYCLES}", f"+amplitude={AMPLITUDE:.9f}"]
    output = model.run_driver(binary, folder, parameters, name, arguments, "sine done")
    rows = residue.samples(output, "sample", 3)
    if len(rows) != SAMPLES:
        raise SndrFailed(f"{len(rows)} samples, not {SAMPLES}")
    return rebuild(rows)


# ===========================================================================
# Bench
# ===========================================================================
def main():
    folder, header, netlist, vdd, vddd, temp = trim.environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    try:
        points = model.compile_driver(folder, "tb_points")
        converter = model.compile_driver(folder, "tb_sine")
        search = model.search_parameters(header, netlist, folder)
        code, _ = trim.search(lambda code: sum(model.model_errors(points, folder, search, code, "search")) / 2)
        parameters = model.corner_parameters(header, netlist, folder, code, search["ratio_step"], vdd, vddd, temp)
        amplify = amplify_noise(header, netlist, folder, vdd, vddd, temp)
        sampled, node, charged = sampling_noise(header, netlist, folder, vdd, vddd, temp, code)
        tracking = front_end(header, netlist, folder, vdd, vddd, temp)

        ideal = spectrum.sndr_db(convert(converter, folder, parameters, code, "ideal"), CYCLES)
        parameters.update({term: tracking[term] for term in TRACK_TERMS})
        quiet = spectrum.sndr_db(convert(converter, folder, parameters, code, "quiet"), CYCLES)
        parameters.update({"noise_rms": math.hypot(amplify, sampled), "seed": seed})
        noisy = spectrum.sndr_db(convert(converter, folder, parameters, code, "noisy"), CYCLES)
    except (SndrFailed, model.ModelFailed, trim.TrimFailed, residue.BadData, KeyError, OSError) as error:
        print(f"Error: sndr: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"sampled_node_pf = {node * 1e12:.4g}")
    print(f"sampled_in_pf = {charged * 1e12:.4g}")
    print(f"sampled_uv = {sampled * 1e6:.4g}")
    print(f"amplify_uv = {amplify * 1e6:.4g}")
    print(f"noise_uv = {math.hypot(amplify, sampled) * 1e6:.4g}")
    for name, value in tracking.items():
        print(f"{name} = {value:.6g}")
    print(f"sndr_ideal_sampling_db = {ideal:.4f}")
    print(f"sndr_noiseless_db = {quiet:.4f}")
    print(f"sndr_db = {noisy:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
