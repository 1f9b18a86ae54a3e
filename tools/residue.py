# ---------------------------------------------------------------------------
# residue.py  residue figures from the sample lines of a deck
# ---------------------------------------------------------------------------
"""Reads the lines a bench deck echoes ('TAG value value ...') and prints figures.

    python3 tools/residue.py convert [LOG]   error_lsb
    python3 tools/residue.py settle  [LOG]   error_mv, reset_mv, cm_20ns_mv, cm_40ns_mv
    python3 tools/residue.py wake    [LOG]   error_mv
    python3 tools/residue.py power   [LOG]   total_mw, after checking the residue

LOG defaults to $SIGNOFF_DIR/run.log.
"""

import math
import os
import sys
from pathlib import Path

VREF = 0.6
LSB = 1.2 / 1024


class BadData(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def samples(text, tag, width):
    """Rows of floats from lines 'tag v1 .. vN'; a garbled or short row is an error."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != width + 1:
            raise BadData(f"'{line.strip()}' has {len(words) - 1} values, not {width}")
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise BadData(f"'{line.strip()}' is not a row of numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise BadData(f"'{line.strip()}' holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise BadData(f"no '{tag}' lines")
    return rows


def decision(high_bit, low_bit, supply):
    """D from the levels of DOUT1 and DOUT0: 00 is -1, 01 is 0, 10 is +1."""
    bits = []
    for level in (high_bit, low_bit):
        if level > 0.8 * supply:
            bits.append(1)
        elif level < 0.2 * supply:
            bits.append(0)
        else:
            raise BadData(f"DOUT level {level:.3f} V is neither 0 nor 1")
    code = {(0, 0): -1, (0, 1): 0, (1, 0): 1}.get(tuple(bits))
    if code is None:
        raise BadData("DOUT = 11 is not a decision")
    return code


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def line_fit(x, y):
    count = len(x)
    if count < 2 or count != len(y):
        raise BadData("a line needs two points or more")
    mean_x, mean_y = sum(x) / count, sum(y) / count
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise BadData("all inputs are equal")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x


def linearity_error_lsb(vin, code, vres, vref=VREF, lsb=LSB):
    """Worst distance of (D Vref + Vres) / 2 from its best-fit line against the input."""
    rebuilt = [(d * vref + r) / 2 for d, r in zip(code, vres)]
    slope, offset = line_fit(vin, rebuilt)
    if not 0.5 < slope < 2:
        raise BadData(f"the rebuilt input has a slope of {slope:.3f}, so the stage does not convert")
    return max(abs(r - (slope * v + offset)) for v, r in zip(vin, rebuilt)) / lsb


def worst_difference(pairs):
    """Largest |judged - final| over (judged, final) pairs."""
    if not pairs:
        raise BadData("nothing to compare")
    return max(abs(judged - final) for judged, final in pairs)


def jumps(points):
    """Slope and threshold jumps from four (vin, D, vres) points around both thresholds.

    The points must be below and above the low threshold, then below and above
    the high one, with D = -1, 0, 0, +1. The slope comes from the two D = 0 points.
    """
    if len(points) != 4:
        raise BadData(f"{len(points)} points, not 4")
    (v1, d1, r1), (v2, d2, r2), (v3, d3, r3), (v4, d4, r4) = points
    if (d1, d2, d3, d4) != (-1, 0, 0, 1):
        raise BadData(f"decisions {d1} {d2} {d3} {d4}, not -1 0 0 1: a comparator is off by more than the step")
    if not v1 < v2 < v3 < v4:
        raise BadData("inputs are not in rising order")
    slope = (r3 - r2) / (v3 - v2)
    low = (r1 + slope * (v2 - v1)) - r2
    high = (r3 + slope * (v4 - v3)) - r4
    return slope, low, high


def jump_error_pct(jump, vref=VREF):
    return (jump / vref - 1) * 100


# ---------------------------------------------------------------------------
# Bench post-processing
# ---------------------------------------------------------------------------
def convert(text):
    rows = samples(text, "conversion", 5)
    vin = [row[1] for row in rows]
    code = [decision(row[3], row[4], supply(text)) for row in rows]
    vres = [row[2] for row in rows]
    if len(rows) < 21:
        raise BadData(f"{len(rows)} conversions, fewer than 21")
    return {"error_lsb": linearity_error_lsb(vin, code, vres)}


def settle(text):
    """Lines 'settle SIGN ERROR RESET CM_20NS CM_40NS', all in mV.

    ERROR is taken in the deck at full precision, RESET is the residue 0.5 ns
    before phi2 rises, and CM_20NS and CM_40NS are the output common mode
    against VCM 20 ns and 40 ns into phi2.
    """
    rows = samples(text, "settle", 5)
    if {row[0] > 0 for row in rows} != {True, False}:
        raise BadData("settling needs a positive and a negative step")
    return {
        "error_mv":   worst_difference([(row[1], 0) for row in rows]),
        "reset_mv":   worst_difference([(row[2], 0) for row in rows]),
        "cm_20ns_mv": worst_difference([(row[3], 0) for row in rows]),
        "cm_40ns_mv": worst_difference([(row[4], 0) for row in rows]),
    }


# a sleeping node may still move this much in the last 4 us of the sleep
ASLEEP_DRIFT_MV = 1.0


def wake(text):
    """Lines 'wake CASE ERROR_MV' for the wakes from a supply ramp (1), from a
    short power-down (0) and from a long sleep with CLK stopped (2), and lines
    'asleep NODE LEVEL DRIFT_MV' for the nodes at the end of that sleep."""
    rows = samples(text, "wake", 2)
    if {row[0] for row in rows} != {0, 1, 2}:
        raise BadData("wake needs all three cases")
    asleep = samples(text, "asleep", 3)
    drift = worst_difference([(row[2], 0) for row in asleep])
    if drift >= ASLEEP_DRIFT_MV:
        raise BadData(f"a node still moves {drift:.3g} mV at the end of the sleep, "
                      "so the sleep is shorter than its power-down settling")
    return {"error_mv": worst_difference([(row[1], 0) for row in rows]),
            "sleep_drift_mv": drift}


def power(text):
    rows = samples(text, "residue", 3)
    for vin, expected, vres in rows:
        if abs(vres - expected) > 0.01:
            raise BadData(f"residue {vres:.4f} V at input {vin:.4f} V, expected {expected:.4f} V")
    watts = samples(text, "power", 1)
    return {"total_mw": watts[-1][0] * 1e3}


def supply(text):
    return samples(text, "vddd", 1)[-1][0]


def main(argv):
    figures = {"convert": convert, "settle": settle, "wake": wake, "power": power}
    if len(argv) < 2 or argv[1] not in figures:
        print(__doc__, file=sys.stderr)
        return 2
    path = Path(argv[2]) if len(argv) > 2 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = path.read_text()
        for name, value in figures[argv[1]](text).items():
            print(f"{name} = {value:.6g}")
    except (OSError, BadData) as error:
        print(f"Error: {path}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
