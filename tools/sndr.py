# ---------------------------------------------------------------------------
# sndr.py  SNDR of the model with an ideal 9-bit back end
# ---------------------------------------------------------------------------
"""Takes the model's parameters at the corner as the model bench does, adds
the noise estimated from .noise (the MDAC in phi2, and the sampling switches
on the array in phi1), converts a -1 dBFS sine near Nyquist and prints
sndr_db with the noise figures.

ngspice has no periodic noise analysis, so the noise is an estimate: the
integrated .noise of each phase, drawn as seeded normal samples at the
sampling instant.
"""

import math
import os
import re
import subprocess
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
    """The array in phi1 at trim code 16: noise across Cs and Cf of side P as
    the top-plate switch opens, from the switches' own thermal noise."""
    return f"""* sampling noise of the array in phi1 at {vdd} V, {temp} C
{model.conditions(header, vdd, vddd, temp)}
.include "{netlist}"

VDDA   vdda 0 {vdd}
VCMS   cm_source 0 dc 0.85 ac 1
RINP   cm_source vinp 50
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
noise v(xarray.bsp, sump) vcms dec 20 1k 100g
let sampled_uv = 1e6 * sqrt(2) * onoise_total
echo "sampled_uv = $&sampled_uv"
.endc
.end
"""


def sampling_noise(header, netlist, folder, vdd, vddd, temp):
    """kT/C of sampling, differential: both sides, each taken across Cs."""
    output = model.run(sampling_deck(header, netlist, vdd, vddd, temp), folder, "noise_phi1")
    return figures(output, ["sampled_uv"])["sampled_uv"] * 1e-6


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
        d = {(0, 0): -1, (0, 1): 0, (1, 0): 1}.get((int(high), int(low)))
        if d is None or high not in (0, 1) or low not in (0, 1):
            raise SndrFailed(f"DOUT {int(high)}{int(low)} is not a decision")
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
    path = Path(folder) / f"{name}.params"
    model.write_parameters(path, parameters)
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={path}", f"+code={code}",
                           f"+samples={SAMPLES}", f"+cycles={CYCLES}", f"+amplitude={AMPLITUDE:.9f}"],
                          capture_output=True, text=True, cwd=folder)
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "sine done" not in done.stdout or "ERROR" in done.stdout + done.stderr:
        raise SndrFailed(f"the model run {name} failed: {done.stderr.strip()}")
    rows = residue.samples(done.stdout, "sample", 3)
    if len(rows) != SAMPLES:
        raise SndrFailed(f"{len(rows)} samples, not {SAMPLES}")
    return rebuild(rows)


def compile_sine(folder):
    binary = Path(folder) / "sine.vvp"
    sources = [ROOT / "model/tb_sine.sv", ROOT / "model/stage1_model.sv", ROOT / "rtl/stage1_ctrl.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SndrFailed(f"iverilog failed: {done.stderr.strip()}")
    return binary


# ===========================================================================
# Bench
# ===========================================================================
def main():
    folder, header, netlist, vdd, vddd, temp = trim.environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    try:
        points = model.compile_model(folder)
        sine = compile_sine(folder)
        search = model.search_parameters(header, netlist, folder)
        code, _ = trim.search(lambda code: sum(model.model_errors(points, folder, search, code, "search")) / 2)
        parameters = model.corner_parameters(header, netlist, folder, code, search["ratio_step"], vdd, vddd, temp)
        amplify = amplify_noise(header, netlist, folder, vdd, vddd, temp)
        sampled = sampling_noise(header, netlist, folder, vdd, vddd, temp)
        quiet = sndr_db(convert(sine, folder, parameters, code, "quiet"), CYCLES)
        parameters.update({"noise_rms": math.hypot(amplify, sampled), "seed": seed})
        noisy = sndr_db(convert(sine, folder, parameters, code, "noisy"), CYCLES)
    except (SndrFailed, model.ModelFailed, trim.TrimFailed, residue.BadData, KeyError, OSError) as error:
        print(f"Error: sndr: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"sampled_uv = {sampled * 1e6:.4g}")
    print(f"amplify_uv = {amplify * 1e6:.4g}")
    print(f"noise_uv = {math.hypot(amplify, sampled) * 1e6:.4g}")
    print(f"sndr_noiseless_db = {quiet:.4f}")
    print(f"sndr_db = {noisy:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
