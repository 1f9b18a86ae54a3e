# ---------------------------------------------------------------------------
# stress.py  worst terminal voltages of the bootstrap and its switches
# ---------------------------------------------------------------------------
"""Reads stress.txt, written by benches/stress.sp, and the MOSFETs of
spice/bootstrap.sp and of the input switches in spice/caparray.sp, and prints
the worst gate-source, gate-drain, drain-source and junction voltage of any
of them over the run (stress_v). Gate to body counts only while the channel
is off at both ends. The highest n-well voltage to the substrate is printed
as well_v.

    python3 tools/stress.py [FOLDER]      FOLDER defaults to $SIGNOFF_DIR
"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# a channel with this much gate drive at either end counts as on
ON_V = 0.4

# port nets of each instance in the stage, by its subcircuit's port names
MDAC = "x1.xcore.xmdac."
INSTANCES = [
    ("bootstrap", "spice/bootstrap.sp", MDAC + "xbootp.", None,
     {"VIN": "vinp", "G": MDAC + "gp", "P1": "x1.xcore.p1", "PDA": "x1.xcore.pda", "VDDA": "vdda", "VSSA": "0"}),
    ("bootstrap", "spice/bootstrap.sp", MDAC + "xbootn.", None,
     {"VIN": "vinn", "G": MDAC + "gn", "P1": "x1.xcore.p1", "PDA": "x1.xcore.pda", "VDDA": "vdda", "VSSA": "0"}),
    ("caparray", "spice/caparray.sp", MDAC + "xarray.", {"GP", "GN"},
     {"VINP": "vinp", "VINN": "vinn", "GP": MDAC + "gp", "GN": MDAC + "gn", "VDDA": "vdda", "VSSA": "0"}),
]


class StressFailed(Exception):
    pass


# ===========================================================================
# Netlist
# ===========================================================================
def mosfets(text, subckt, gates=None):
    """(name, drain, gate, source, body, is_pfet) of the subcircuit's MOSFETs,
    only those whose gate is in gates when gates is given."""
    body = re.search(rf"(?ims)^\.subckt\s+{subckt}\b.*?^\.ends\b", text)
    if not body:
        raise StressFailed(f"no subcircuit {subckt}")
    found = []
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X"):
            continue
        model = words[5].lower()
        if "fet" not in model:
            continue
        name, drain, gate, source, bulk = words[:5]
        if gates is None or gate in gates:
            found.append((name, drain, gate, source, bulk, "pfet" in model))
    if not found:
        raise StressFailed(f"no MOSFETs found in {subckt}")
    return found


def net(node, prefix, ports):
    return ports.get(node, prefix + node.lower())


# ===========================================================================
# Waveforms
# ===========================================================================
def read_table(path):
    """Columns of a wrdata file with one scale and a header of names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StressFailed(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise StressFailed(f"{path} holds no waveforms")
    names = [name.lower() for name in lines[0].split()]
    columns = {name: [] for name in names}
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise StressFailed(f"'{line.strip()}' has {len(words)} values, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StressFailed(f"'{line.strip()}' is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise StressFailed(f"'{line.strip()}' holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    columns["0"] = [0.0] * len(lines[1:])
    return columns


def wave(columns, name):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise StressFailed(f"the run wrote no node {name}")


# ===========================================================================
# Figures
# ===========================================================================
def device_stress(device, prefix, ports, columns):
    """Worst (volts, pair, time index) of one device."""
    name, drain, gate, source, bulk, is_pfet = device
    d, g, s, b = (wave(columns, net(node, prefix, ports)) for node in (drain, gate, source, bulk))
    sign = -1.0 if is_pfet else 1.0
    worst = (0.0, "", 0)
    for index in range(len(d)):
        drive = max(sign * (g[index] - s[index]), sign * (g[index] - d[index]))
        pairs = {
            "gs": g[index] - s[index],
            "gd": g[index] - d[index],
            "ds": d[index] - s[index],
            "sb": s[index] - b[index],
            "db": d[index] - b[index],
        }
        if drive < ON_V:
            pairs["gb"] = g[index] - b[index]
        for pair, value in pairs.items():
            if abs(value) > worst[0]:
                worst = (abs(value), pair, index)
    return worst


def stress(columns, instances):
    """Worst over every device: (volts, label) and the n-well figure."""
    worst = (0.0, "")
    well = 0.0
    time = wave(columns, "time")
    for devices, prefix, ports in instances:
        for device in devices:
            volts, pair, index = device_stress(device, prefix, ports, columns)
            if volts > worst[0]:
                worst = (volts, f"{prefix}{device[0].lower()} {pair} at {time[index] * 1e9:.2f} ns")
            if device[5]:
                well = max(well, max(wave(columns, net(device[4], prefix, ports))))
    if worst[1] == "":
        raise StressFailed("no device was judged")
    return worst, well


def instances_from(root):
    found = []
    for subckt, path, prefix, gates, ports in INSTANCES:
        try:
            text = (root / path).read_text()
        except OSError as error:
            raise StressFailed(f"cannot read {path}: {error.strerror}") from None
        found.append((mosfets(text, subckt, gates), prefix, ports))
    return found


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        (volts, label), well = stress(read_table(folder / "stress.txt"), instances_from(ROOT))
    except StressFailed as error:
        print(f"Error: stress: {error}", file=sys.stderr)
        return 1
    print(f"worst {label}")
    print(f"stress_v = {volts:.4f}")
    print(f"well_v = {well:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
