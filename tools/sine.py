# ---------------------------------------------------------------------------
# sine.py  distortion and SNDR of the whole stage on a sine
# ---------------------------------------------------------------------------
"""Reads the tone and sample lines of benches/sine.sp, rebuilds the input
from D and the residue, and prints sndr_db, thd_db, hd2_dbc to hd5_dbc,
sfdr_db, gain_db and phase_deg.

    python3 tools/sine.py [LOG]

LOG defaults to $SIGNOFF_DIR/run.log. SNDR takes the residue through an ideal
9-bit back end; the harmonics, SFDR, gain and phase take it as simulated.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import residue  # noqa: E402
import sndr  # noqa: E402

VREF = residue.VREF
HARMONICS = (2, 3, 4, 5)
FEWEST_SAMPLES = 64
GAIN_LIMIT_DB = 0.5
PHASE_LIMIT_DEG = 10.0
PEAK_LIMIT_DB = 0.5

BadData = residue.BadData


@dataclass
class Record:
    cycles: int
    count: int
    peak: float
    vin: list
    vres: list
    code: list


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def whole(value, name):
    if value != int(value):
        raise BadData(f"{name} {value:g} is not a whole number")
    return int(value)


def tone(text):
    """(cycles, count, peak) from the one tone line."""
    rows = residue.samples(text, "tone", 3)
    if len(rows) > 1:
        raise BadData(f"{len(rows)} tone lines, not one")
    cycles, count, peak = rows[0]
    cycles, count = whole(cycles, "cycles"), whole(count, "count")
    if count < FEWEST_SAMPLES:
        raise BadData(f"{count} conversions, fewer than {FEWEST_SAMPLES}")
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise BadData(f"{cycles} cycles in {count} conversions is not a coherent tone below Nyquist")
    if peak <= 0:
        raise BadData(f"a tone of peak {peak:g} V")
    return cycles, count, peak


def indexed(text, tag, width, count):
    """The values of the lines 'tag index v1 ..' in index order, each index
    0 to count - 1 exactly once."""
    rows = residue.samples(text, tag, width)
    if len(rows) != count:
        raise BadData(f"{len(rows)} {tag} lines, but the tone line gives {count} conversions")

    ordered = [None] * count
    for row in rows:
        index = whole(row[0], f"{tag} index")
        if not 0 <= index < count:
            raise BadData(f"{tag} index {index} is not one of 0 to {count - 1}")
        if ordered[index] is not None:
            raise BadData(f"{tag} {index} appears twice")
        ordered[index] = row[1:]
    return ordered


def record(text):
    """The tone and its samples in index order, D read against the logic
    supply that the deck echoes."""
    cycles, count, peak = tone(text)
    ordered = indexed(text, "sample", 5, count)
    supply = residue.supply(text)
    if supply <= 0:
        raise BadData(f"a logic supply of {supply:g} V")
    code = [residue.decision(high, low, supply) for _, _, high, low in ordered]
    return Record(cycles, count, peak, [row[0] for row in ordered], [row[1] for row in ordered], code)


# ---------------------------------------------------------------------------
# Rebuilding
# ---------------------------------------------------------------------------
def rebuild(code, vres, vref=VREF):
    """(D Vref + Vres) / 2, the residue as simulated."""
    return [(d * vref + r) / 2 for d, r in zip(code, vres)]


def rebuild_quantised(code, vres, vref=VREF):
    """(D Vref + Q9(Vres)) / 2 with the ideal back end of tools/sndr.py."""
    return [(d * vref + sndr.back_end(r, vref=vref)) / 2 for d, r in zip(code, vres)]


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------
def harmonic_bins(cycles, count):
    """Bin of each harmonic folded into the first Nyquist zone."""
    bins = {}
    for order in HARMONICS:
        folded = order * cycles % count
        folded = min(folded, count - folded)
        if folded == 0:
            place = "DC"
        elif 2 * folded == count:
            place = "Nyquist, where only its cosine part shows"
        elif folded == cycles:
            place = "the fundamental"
        elif folded in bins.values():
            place = "another harmonic"
        else:
            bins[order] = folded
            continue
        raise BadData(f"harmonic {order} of {cycles} cycles in {count} conversions falls on {place}")
    return bins


def bin_powers(values):
    """Mean-square power of each bin of a real record, DC to Nyquist."""
    count = len(values)
    power = 2 * numpy.abs(numpy.fft.rfft(values)) ** 2 / count ** 2

    # DC and Nyquist have no mirror bin
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def peak_bin(values):
    """Largest bin other than DC."""
    return int(numpy.argmax(bin_powers(values)[1:])) + 1


def fundamental(values, cycles):
    """Peak amplitude and phase (degrees) in bin cycles."""
    spectrum = numpy.fft.rfft(values)[cycles]
    return 2 * abs(spectrum) / len(values), math.degrees(numpy.angle(spectrum))


# An exactly empty bin, as a clean record can give, reads -200 dB rather
# than failing the log: far below any figure that a row judges.
FLOOR_DB = -200.0


def decibels(ratio):
    return max(FLOOR_DB, 10 * math.log10(ratio)) if ratio > 0 else FLOOR_DB


def distortion(values, cycles):
    """hd2_dbc to hd5_dbc, thd_db and sfdr_db of a coherent record."""
    bins = harmonic_bins(cycles, len(values))
    power = bin_powers(values)
    signal = power[cycles]

    figures = {f"hd{order}_dbc": decibels(power[place] / signal) for order, place in bins.items()}
    figures["thd_db"] = decibels(sum(power[place] for place in bins.values()) / signal)
    figures["sfdr_db"] = -decibels(numpy.delete(power[1:], cycles - 1).max() / signal)
    return figures


def following(vin, rebuilt, cycles):
    """gain_db and phase_deg of the rebuilt fundamental against the input's."""
    amplitude_in, phase_in = fundamental(vin, cycles)
    amplitude_out, phase_out = fundamental(rebuilt, cycles)
    phase = (phase_out - phase_in + 180) % 360 - 180
    return {"gain_db": 20 * math.log10(amplitude_out / amplitude_in), "phase_deg": phase}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def figures(sampled, vref=VREF):
    rebuilt = rebuild(sampled.code, sampled.vres, vref)

    for name, values in (("input", sampled.vin), ("rebuilt input", rebuilt)):
        found = peak_bin(values)
        if found != sampled.cycles:
            raise BadData(f"the {name} peaks in bin {found}, not in bin {sampled.cycles} of the tone line")

    amplitude, _ = fundamental(sampled.vin, sampled.cycles)
    if abs(20 * math.log10(amplitude / sampled.peak)) > PEAK_LIMIT_DB:
        raise BadData(f"the input has a peak of {amplitude:.4f} V, but the tone line gives {sampled.peak:.4f} V")

    follow = following(sampled.vin, rebuilt, sampled.cycles)
    if abs(follow["gain_db"]) > GAIN_LIMIT_DB or abs(follow["phase_deg"]) > PHASE_LIMIT_DEG:
        raise BadData(f"the rebuilt input is {follow['gain_db']:+.2f} dB and {follow['phase_deg']:+.1f} degrees "
                      "from the input, so D or the residue has the wrong sign or size")

    result = {"sndr_db": sndr.sndr_db(rebuild_quantised(sampled.code, sampled.vres, vref), sampled.cycles)}
    result.update(distortion(rebuilt, sampled.cycles))
    result.update(follow)
    return result


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"

    try:
        found = figures(record(path.read_text()))
    except (OSError, BadData, sndr.SndrFailed) as error:
        print(f"Error: sine: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
