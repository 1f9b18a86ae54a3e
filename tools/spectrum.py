# ---------------------------------------------------------------------------
# spectrum.py  coherent tone records, spectra and the ideal back end
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import residue  # noqa: E402

BadData = residue.BadData
VREF = residue.VREF
HARMONICS = (2, 3, 4, 5)
FEWEST_SAMPLES = 64
PEAK_LIMIT_DB = 0.5
BACK_END_BITS = 9


# ---------------------------------------------------------------------------
# Records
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


# ---------------------------------------------------------------------------
# Ideal back end
# ---------------------------------------------------------------------------
def back_end(vres, bits=BACK_END_BITS, vref=VREF):
    """Ideal quantiser over the residue range -vref to +vref, mid-tread."""
    lsb = 2 * vref / 2 ** bits
    level = max(-2 ** (bits - 1), min(2 ** (bits - 1) - 1, math.floor(vres / lsb + 0.5)))
    return level * lsb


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


def sndr_db(values, cycles):
    """SNDR of a coherently sampled sine in bin cycles, rectangular window,
    DC left out."""
    count = len(values)
    if count < 64 or not 0 < cycles < count // 2:
        raise BadData(f"{count} samples with the tone in bin {cycles}")
    power = numpy.abs(numpy.fft.rfft(numpy.asarray(values) - numpy.mean(values))) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise BadData("the spectrum has no tone or no noise")
    return 10 * math.log10(signal / rest)
