# ---------------------------------------------------------------------------
# sndr.py  SNDR of the model with an ideal 9-bit back end
# ---------------------------------------------------------------------------
"""Takes the model's parameters at the corner as the model bench does, adds
the noise, converts a -1 dBFS sine near Nyquist and prints sndr_db with the
noise figures.

ngspice has no periodic noise analysis, so the noise is an estimate: kT/C of
sampling on the capacitance that the array presents in phi1, and the
integrated .noise of the MDAC in phi2, drawn as seeded normal samples at the
sampling instant.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import residue  # noqa: E402
import trim  # noqa: E402

ROOT = model.ROOT
SAMPLES = 4096
CYCLES = 2039                   # prime, so every sample falls on a new phase
AMPLITUDE = 0.6 * 10 ** (-1 / 20)
BACK_END_BITS = 9
VREF = 0.6


class SndrFailed(Exception):
    pass


# ===========================================================================
# Noise
# ===========================================================================
def figures(text, names):
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^[ \t]*{name}[ \t]*=[ \t]*(\S+)", text)
        if not match:
            raise SndrFailed(f"the noise run printed no {name}")
        try:
            found[name] = float(match[-1])
        except ValueError:
            raise SndrFailed(f"{name} = {match[-1]} is not a number") from None
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise SndrFailed(f"{name} = {match[-1]} is not a positive noise")
    return found


def amplify_noise(header, netlist, folder, vdd, vddd, temp):
    """Input-referred noise of the MDAC in phi2 from benches/noise.sp, its
    own cells replaced by the sign-off netlist."""
    deck = (ROOT / "benches/noise.sp").read_text()
    lines = deck.splitlines()
    kept = []
    for line in lines[1:]:
        if re.match(r"(?i)^\s*\.lib\b", line) or re.match(r"(?i)^\s*\.include\s+\S*\.\./spice/", line):
            continue
        kept.append(re.sub(r'(?i)^(\.include\s+)"?([^"/\s][^"\s]*)"?\s*$',
                           lambda match: f'{match.group(1)}"{ROOT}/benches/{match.group(2)}"', line))
    text = "\n".join([lines[0], model.conditions(header, vdd, vddd, temp), f'.include "{netlist}"'] + kept)
    output = model.run(text, folder, "noise_phi2")
    return figures(output, ["input_uv"])["input_uv"] * 1e-6


def sampling_deck(header, netlist, vdd, vddd, temp):
    """The array in phi1 at trim code 16, driven at VINP through the bench's
    50 ohm: the capacitance that side P samples, from the current that the
    top-plate switch passes to VCMI. The bottom plates' own parasitics draw
    input current too but hold no charge at the summing node."""
    return f"""* sampling capacitance of the array in phi1 at {vdd} V, {temp} C
{model.conditions(header, vdd, vddd, temp)}
.include "{netlist}"

VDDA   vdda 0 {vdd}
VCMS   cm_source 0 0.85
VINS   inp_source 0 dc 0.85 ac 1
RINP   inp_source vinp 50
RINN   cm_source vinn 50
RCM    cm_source vcm  25
VREFP  vrefp 0 1.15
VREFN  vrefn 0 0.55
VCMI   vcmi 0 0.55
VON    on  0 {vddd}
VOFF   off 0 0
Xarray vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn
+ on off on off off on on off off on off on off on
+ off off off off on on on on on off vdda 0 caparray
ROUTP  outp vcm 1k
ROUTN  outn vcm 1k

.control
ac lin 1 10meg 10meg
let sampled_pf = 1e12 * abs(imag(i(vcmi))) / (2 * pi * 10e6 * abs(v(vinp)))
echo "sampled_pf = $&sampled_pf"
.endc
.end
"""


BOLTZMANN = 1.380649e-23


def kt_over_c(capacitance, temp):
    """Differential rms noise of sampling both sides on capacitance each."""
    return math.sqrt(2 * BOLTZMANN * (temp + 273.15) / capacitance)


def sampling_noise(header, netlist, folder, vdd, vddd, temp):
    """kT/C of sampling, differential, with C the capacitance that the input
    charges in phi1 at the corner."""
    output = model.run(sampling_deck(header, netlist, vdd, vddd, temp), folder, "sampling")
    capacitance = figures(output, ["sampled_pf"])["sampled_pf"] * 1e-12
    if not 0.5e-12 < capacitance < 2e-12:
        raise SndrFailed(f"the array samples on {capacitance * 1e12:.3f} pF, not about 1 pF")
    return kt_over_c(capacitance, temp), capacitance


# ===========================================================================
# Conversion and spectrum
# ===========================================================================
def back_end(vres, bits=BACK_END_BITS, vref=VREF):
    """Ideal quantiser over the residue range -vref to +vref, mid-tread."""
    lsb = 2 * vref / 2 ** bits
    level = max(-2 ** (bits - 1), min(2 ** (bits - 1) - 1, math.floor(vres / lsb + 0.5)))
    return level * lsb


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
        values.append((d * vref + back_end(vres)) / 2)
    return values


def sndr_db(values, cycles):
    """SNDR of a coherently sampled sine in bin cycles, rectangular window,
    DC left out."""
    count = len(values)
    if count < 64 or not 0 < cycles < count // 2:
        raise SndrFailed(f"{count} samples with the tone in bin {cycles}")
    power = numpy.abs(numpy.fft.rfft(numpy.asarray(values) - numpy.mean(values))) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise SndrFailed("the spectrum has no tone or no noise")
    return 10 * math.log10(signal / rest)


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
        sine = model.compile_driver(folder, "tb_sine")
        search = model.search_parameters(header, netlist, folder)
        code, _ = trim.search(lambda code: sum(model.model_errors(points, folder, search, code, "search")) / 2)
        parameters = model.corner_parameters(header, netlist, folder, code, search["ratio_step"], vdd, vddd, temp)
        amplify = amplify_noise(header, netlist, folder, vdd, vddd, temp)
        sampled, capacitance = sampling_noise(header, netlist, folder, vdd, vddd, temp)
        quiet = sndr_db(convert(sine, folder, parameters, code, "quiet"), CYCLES)
        parameters.update({"noise_rms": math.hypot(amplify, sampled), "seed": seed})
        noisy = sndr_db(convert(sine, folder, parameters, code, "noisy"), CYCLES)
    except (SndrFailed, model.ModelFailed, trim.TrimFailed, residue.BadData, KeyError, OSError) as error:
        print(f"Error: sndr: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"sampled_pf = {capacitance * 1e12:.4g}")
    print(f"sampled_uv = {sampled * 1e6:.4g}")
    print(f"amplify_uv = {amplify * 1e6:.4g}")
    print(f"noise_uv = {math.hypot(amplify, sampled) * 1e6:.4g}")
    print(f"sndr_noiseless_db = {quiet:.4f}")
    print(f"sndr_db = {noisy:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
