# ---------------------------------------------------------------------------
# loopgain.py  loop gain and margins from double injection
# ---------------------------------------------------------------------------
"""Combines the voltage and current injections that the loop deck writes and prints figures.

    python3 tools/loopgain.py [DIR]           gain, crossover, phase and gain margin of both loops
    python3 tools/loopgain.py --table [DIR]   the same, after a Bode table of both loops

DIR defaults to $SIGNOFF_DIR.
"""

import cmath
import math
import os
import sys
from pathlib import Path

LOOPS = (("", "loop_differential.txt"), ("cm_", "loop_common_mode.txt"))
HEADER = ["frequency", "tv", "tv", "ti", "ti"]


class BadData(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def read_sweep(text):
    """Frequencies, Tv and Ti from wrdata columns 'frequency tv tv ti ti' (real, imaginary)."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split() != HEADER:
        raise BadData(f"the first line is not the header '{' '.join(HEADER)}'")
    frequency, tv, ti = [], [], []
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(HEADER):
            raise BadData(f"'{line.strip()}' has {len(words)} columns, not {len(HEADER)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadData(f"'{line.strip()}' is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise BadData(f"'{line.strip()}' holds a value that is not finite")
        if values[0] <= 0 or (frequency and values[0] <= frequency[-1]):
            raise BadData(f"frequency {values[0]:g} Hz does not rise from the row before")
        frequency.append(values[0])
        tv.append(complex(values[1], values[2]))
        ti.append(complex(values[3], values[4]))
    if len(frequency) < 2:
        raise BadData("a sweep needs two points or more")
    return frequency, tv, ti


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
def double_injection(tv, ti):
    """Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    loop = []
    for voltage, current in zip(tv, ti):
        denominator = voltage + current + 2
        if denominator == 0:
            raise BadData("Tv + Ti + 2 is zero")
        loop.append((voltage * current - 1) / denominator)
    return loop


def decibels(loop):
    if any(value == 0 for value in loop):
        raise BadData("the loop gain is zero at a point of the sweep")
    return [20 * math.log10(abs(value)) for value in loop]


def unwrapped_phase(loop):
    """Phase in degrees, continuous from the first point."""
    phases = [math.degrees(cmath.phase(loop[0]))]
    for value in loop[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))
    return phases


def crossing(frequency, values, index, level):
    """Log frequency and share of the step where values cross level between index and index + 1."""
    share = (level - values[index]) / (values[index + 1] - values[index])
    log_frequency = math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index])
    return 10 ** log_frequency, share


def phase_margin(frequency, loop):
    """Crossover in Hz and phase margin in degrees; exactly one 0 dB crossing is allowed."""
    gain = decibels(loop)
    phase = unwrapped_phase(loop)
    if abs(phase[0]) > 90:
        raise BadData(f"the phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, so the loop is positive or measured with the wrong sign")
    if gain[0] <= 0:
        raise BadData(f"the loop gain is {gain[0]:.2f} dB at {frequency[0]:g} Hz, so there is no crossover")
    crossings = [index for index in range(len(gain) - 1) if (gain[index] > 0) != (gain[index + 1] > 0)]
    if not crossings:
        raise BadData(f"the loop gain stays above 0 dB up to {frequency[-1]:g} Hz, so there is no crossover")
    if len(crossings) > 1:
        second, _ = crossing(frequency, gain, crossings[1], 0)
        raise BadData(f"the loop gain crosses 0 dB again at {second:.4g} Hz")
    index = crossings[0]
    crossover, share = crossing(frequency, gain, index, 0)
    return crossover, 180 + phase[index] + share * (phase[index + 1] - phase[index])


def gain_margin(frequency, loop):
    """Smallest margin in dB, and its frequency, over every crossing of -180 deg (mod 360)."""
    gain = decibels(loop)
    phase = unwrapped_phase(loop)
    margins = []
    for index in range(len(phase) - 1):
        turn, next_turn = (math.floor((value + 180) / 360) for value in phase[index:index + 2])
        if turn == next_turn:
            continue
        level = 360 * max(turn, next_turn) - 180
        at, share = crossing(frequency, phase, index, level)
        margins.append((-(gain[index] + share * (gain[index + 1] - gain[index])), at))
    if not margins:
        raise BadData(f"the phase does not reach -180 deg below {frequency[-1]:g} Hz, so the gain margin is not measured")
    return min(margins)


def figures(frequency, tv, ti, prefix=""):
    loop = double_injection(tv, ti)
    crossover, margin = phase_margin(frequency, loop)
    gm, phase_crossover = gain_margin(frequency, loop)
    return {
        f"{prefix}gain_db":             decibels(loop[:1])[0],
        f"{prefix}crossover_mhz":       crossover / 1e6,
        f"{prefix}pm_deg":              margin,
        f"{prefix}gm_db":               gm,
        f"{prefix}phase_crossover_mhz": phase_crossover / 1e6,
    }


def table(frequency, loop, title):
    gain = decibels(loop)
    phase = unwrapped_phase(loop)
    lines = [title, f"{'frequency':>12} {'gain_db':>9} {'phase_deg':>10}"]
    for point in range(0, len(frequency), 10):
        lines.append(f"{frequency[point]:12.4g} {gain[point]:9.2f} {phase[point]:10.1f}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Bench post-processing
# ---------------------------------------------------------------------------
def main(argv):
    arguments = argv[1:]
    show_table = "--table" in arguments
    arguments = [argument for argument in arguments if argument != "--table"]
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(__doc__, file=sys.stderr)
        return 2
    results = {}
    for prefix, name in LOOPS:
        path = Path(folder) / name
        try:
            frequency, tv, ti = read_sweep(path.read_text())
            results.update(figures(frequency, tv, ti, prefix))
        except (OSError, BadData) as error:
            print(f"Error: {path}: {error}", file=sys.stderr)
            return 1
        if show_table:
            print(table(frequency, double_injection(tv, ti), name))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
