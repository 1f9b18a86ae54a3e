# ---------------------------------------------------------------------------
# plots.py  datasheet plots from the sign-off runs
# ---------------------------------------------------------------------------
"""Writes the datasheet's PNG plots from the run folders of
`signoff run signoff/stage1.toml` (build/signoff/stage1/spec by default).

    python3 doc/plots.py [RUNS] [OUTPUT]
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import loopgain  # noqa: E402
import model  # noqa: E402
import residue  # noqa: E402
import sine  # noqa: E402
import spectrum  # noqa: E402
import sndr  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SIZE = (6.4, 3.6)
DPI = 110


def parameters(folder):
    found = sorted(folder.glob("corner_code*.params"))
    if len(found) != 1:
        raise SystemExit(f"plots.py: {folder} holds {len(found)} corner parameter files, not 1")
    values = {}
    for line in found[0].read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    return values


def code_of(folder):
    return int(re.search(r"(?m)^code = (\d+)", (folder / "command.log").read_text()).group(1))


# ===========================================================================
# Settling of the largest step
# ===========================================================================
def settling(runs, output, corner="ss_cold"):
    folder = runs / "model" / corner
    values = parameters(folder)
    code = code_of(folder)
    conversions = [(code, 0.0, 0, False)] + [(code, vin, d, True) for vin, d in model.CORNER]
    wave = model.waveforms(folder / "block_corner.txt")
    starts = model.timeline(conversions)[0]
    steps = {vin: model.step(wave, start, held) for (_, vin, _, held), start in zip(conversions[1:], starts[1:])}
    times, error, common, final = steps[0.3]
    error_of = model.settling(values)
    modelled = []
    for time in times:
        dip = values["cm_dip"] * (final / 0.6) ** 2
        if time >= values["cm_dip_ns"]:
            dip *= math.exp(-(time - values["cm_dip_ns"]) / values["tau_cm_ns"])
        modelled.append(error_of(final, time) - values["cm_coupling"] * final * dip)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)
    upper.plot(times, [final - value for value in error], label="transistors (extracted OTA, CMFB)")
    upper.plot(times, [final - value for value in modelled], "--", label="model")
    upper.set_ylabel("residue (V)")
    upper.legend(fontsize=8, loc="center right")
    twin = upper.twinx()
    twin.plot(times, [1e3 * value for value in common], ":", color="grey")
    twin.set_ylabel("output CM against final (mV), dotted", fontsize=8)
    upper.grid(alpha=0.3)
    lower.semilogy(times, [abs(value) * 1e3 for value in error], label="transistors")
    lower.semilogy(times, [abs(value) * 1e3 for value in modelled], "--", label="model")
    lower.axhline(0.5, color="red", linewidth=0.8, label="0.5 mV")
    lower.axvline(40, color="grey", linewidth=0.8)
    lower.set_ylim(1e-4, 1e3)
    lower.set_xlabel("time into phi2 (ns)")
    lower.set_ylabel("|error| (mV)")
    lower.legend(fontsize=8)
    lower.grid(alpha=0.3, which="both")
    upper.set_title(f"0.6 V step from reset, {corner}, code {code} (model bench)")
    figure.tight_layout()
    figure.savefig(output / "settling.png", dpi=DPI)
    plt.close(figure)


# ===========================================================================
# Loop gains
# ===========================================================================
def loop_gains(runs, output):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)
    for name, style in (("differential", "-"), ("common_mode", "--")):
        for corner in CORNERS:
            text = (runs / "loop" / corner / f"loop_{name}.txt").read_text()
            frequency, tv, ti = loopgain.read_sweep(text)
            loop = loopgain.double_injection(tv, ti)
            label = f"{name.replace('_', ' ')} {corner}"
            gain.semilogx(frequency, loopgain.decibels(loop), style, label=label, linewidth=1)
            phase.semilogx(frequency, loopgain.unwrapped_phase(loop), style, linewidth=1)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("|T| (dB)")
    gain.legend(fontsize=7, ncol=2)
    gain.grid(alpha=0.3, which="both")
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    gain.set_title("Amplify-phase loop gains, extracted OTA and CMFB (loop bench)")
    figure.tight_layout()
    figure.savefig(output / "loop_gain.png", dpi=DPI)
    plt.close(figure)


# ===========================================================================
# Residue jump against trim code
# ===========================================================================
def search_lines(text, prefix):
    found = {}
    for match in re.finditer(rf"(?m)^{prefix}code (\d+): low ([-+\d.]+) %, high ([-+\d.]+) %", text):
        found[int(match.group(1))] = (float(match.group(2)) + float(match.group(3))) / 2
    return found


def trim_curve(runs, output):
    figure, axes = plt.subplots(figsize=SIZE)
    # the search runs at 27 C and 1.8 V, so ss_hot and ss_cold search alike
    for corner, label in (("tt", "tt"), ("ss_cold", "ss"), ("ff_cold", "ff")):
        transistors = search_lines((runs / "trim" / corner / "command.log").read_text(), "search ")
        modelled = search_lines((runs / "model" / corner / "command.log").read_text(), "model search ")
        codes = sorted(modelled)
        line, = axes.plot(codes, [modelled[code] for code in codes], "--", linewidth=0.8)
        axes.plot(sorted(transistors), [transistors[code] for code in sorted(transistors)], "o",
                  color=line.get_color(), label=f"{label}: transistors (o), model (--)")
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("jump error at 27 C, 1.8 V (%)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title("Residue jump against trim code (trim and model benches)")
    figure.tight_layout()
    figure.savefig(output / "trim.png", dpi=DPI)
    plt.close(figure)


# ===========================================================================
# Model spectrum
# ===========================================================================
def sndr_spectrum(runs, output, corner="tt"):
    text = (runs / "sndr" / corner / "noisy.log").read_text()
    values = sndr.rebuild(residue.samples(text, "sample", 3))
    count = len(values)
    power = numpy.abs(numpy.fft.rfft(numpy.asarray(values) - numpy.mean(values))) ** 2
    power = power / power.max()
    frequency = numpy.arange(len(power)) * 10.0 / count
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], 10 * numpy.log10(power[1:] + 1e-30), linewidth=0.6)
    figures = (runs / "sndr" / corner / "command.log").read_text()
    value = re.search(r"(?m)^sndr_db = (\S+)", figures).group(1)
    finish(figure, axes, (-140, 5), f"Model at {corner}, -1 dBFS, ideal 9-bit back end, {count} samples: "
           f"SNDR {float(value):.1f} dB (sndr bench)", output / "spectrum.png")


def finish(figure, axes, limits, title, path):
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(*limits)
    axes.grid(alpha=0.3)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ===========================================================================
# Transistor sine spectrum at the worst corner
# ===========================================================================
def sine_spectrum(runs, output):
    found = {}
    for corner in CORNERS:
        taken = sine.record((runs / "sine" / corner / "run.log").read_text())
        found[corner] = (sine.figures(taken)["thd_db"], taken)
    corner = max(found, key=lambda name: found[name][0])
    thd, taken = found[corner]
    values = sine.rebuild(taken.code, taken.vres)
    power = numpy.abs(numpy.fft.rfft(numpy.asarray(values) - numpy.mean(values))) ** 2
    power = power / power[taken.cycles]
    frequency = numpy.arange(len(power)) * 10.0 / taken.count
    figure, axes = plt.subplots(figsize=SIZE)
    axes.stem(frequency[1:], 10 * numpy.log10(power[1:] + 1e-30), bottom=-160, basefmt=" ", markerfmt=".")
    for order, where in spectrum.harmonic_bins(taken.cycles, taken.count).items():
        axes.annotate(f"H{order}", (frequency[where], 10 * numpy.log10(power[where] + 1e-30)),
                      textcoords="offset points", xytext=(0, 6), ha="center", fontsize=7)
    finish(figure, axes, (-160, 10), f"Transistors at {corner}, -1 dBFS, 4.84 MHz, unquantised rebuild: "
           f"THD {thd:.1f} dBc (sine)", output / "sine.png")


def main(argv):
    runs = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/stage1/spec"
    output = Path(argv[2]) if len(argv) > 2 else ROOT / "doc"
    for plot in (settling, loop_gains, trim_curve, sndr_spectrum, sine_spectrum):
        plot(runs, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
