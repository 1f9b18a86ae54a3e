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
import spectrum  # noqa: E402
from spectrum import distortion, fundamental, indexed, peak_bin, tone  # noqa: E402

VREF = residue.VREF
GAIN_LIMIT_DB = 0.5
PHASE_LIMIT_DEG = 10.0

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
    """(D Vref + Q9(Vres)) / 2 with the ideal back end."""
    return [(d * vref + spectrum.back_end(r, vref=vref)) / 2 for d, r in zip(code, vres)]


# ---------------------------------------------------------------------------
# Gain and phase
# ---------------------------------------------------------------------------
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
    if abs(20 * math.log10(amplitude / sampled.peak)) > spectrum.PEAK_LIMIT_DB:
        raise BadData(f"the input has a peak of {amplitude:.4f} V, but the tone line gives {sampled.peak:.4f} V")

    follow = following(sampled.vin, rebuilt, sampled.cycles)
    if abs(follow["gain_db"]) > GAIN_LIMIT_DB or abs(follow["phase_deg"]) > PHASE_LIMIT_DEG:
        raise BadData(f"the rebuilt input is {follow['gain_db']:+.2f} dB and {follow['phase_deg']:+.1f} degrees "
                      "from the input, so D or the residue has the wrong sign or size")

    result = {"sndr_db": spectrum.sndr_db(rebuild_quantised(sampled.code, sampled.vres, vref), sampled.cycles)}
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
    except (OSError, BadData) as error:
        print(f"Error: sine: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
