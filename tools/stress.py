# ---------------------------------------------------------------------------
# stress.py  worst terminal voltages of the bootstrap and its switches
# ---------------------------------------------------------------------------
"""Reads stress.txt, written by benches/stress.sp, and the MOSFETs of
spice/bootstrap.sp and of the input switches in spice/caparray.sp, and prints
the worst gate-source, gate-drain, drain-source and junction voltage of any
of them over the run (stress_v). Gate to body counts only while the channel
is off at both ends. The highest n-well voltage to the substrate is printed
as well_v, and the lowest boost-capacitor bottom plate against VSSA as
bot_min_v.

It also reads each input pin's current through the bench's series resistor
(benches/fixture.sp). Around each edge of track (driven phi1 high and
power-down low), from 1 ns before to 4 ns after, it takes the charge that
each pin draws. A fall of phi1 is judged where both sources stand still. A
rise is judged where the differential source has stood at zero since the
previous rise, so the plates already sit at the input. An end of track by
power-down is printed and not judged, since the summing nodes then follow
VCMI down while the switches let go. crowbar_rise_pc and crowbar_fall_pc
are the largest judged charges in size, input_charge_pc the largest net
charge a pin draws in one conversion (rise to rise), and input_peak_ma its
largest current.

    python3 tools/stress.py [FOLDER]      FOLDER defaults to $SIGNOFF_DIR
"""

import bisect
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
     {"VIN": "vinp", "G": MDAC + "gp", "P1": "x1.xcore.p1", "PDA": "x1.xcore.pda", "PH": MDAC + "php", "VDDA": "vdda", "VSSA": "0"}),
    ("bootstrap", "spice/bootstrap.sp", MDAC + "xbootn.", None,
     {"VIN": "vinn", "G": MDAC + "gn", "P1": "x1.xcore.p1", "PDA": "x1.xcore.pda", "PH": MDAC + "phn", "VDDA": "vdda", "VSSA": "0"}),
    ("caparray", "spice/caparray.sp", MDAC + "xarray.", {"GP", "GN"},
     {"VINP": "vinp", "VINN": "vinn", "GP": MDAC + "gp", "GN": MDAC + "gn", "VDDA": "vdda", "VSSA": "0"}),
]

# the boost capacitors' bottom plates
BOTS = [MDAC + "xbootp.bot", MDAC + "xbootn.bot"]

# each input pin, the bench's ideal source behind it and the resistor between
FIXTURE = "benches/fixture.sp"
PINS = [("vinp", "inp_source"), ("vinn", "inn_source")]

# track: driven phi1 above and power-down below half the logic supply
TRACK = ("x1.xcore.p1", "x1.xcore.pda", "vddd")

# charge window around an edge, and how still a source must stand
BEFORE = 1e-9
AFTER = 4e-9
STILL_V = 1e-3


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


def bottom_plate(columns):
    """Lowest (volts, node, time index) of the bottom plates against VSSA."""
    lowest = None
    for node in BOTS:
        values = wave(columns, node)
        index = min(range(len(values)), key=values.__getitem__)
        if lowest is None or values[index] < lowest[0]:
            lowest = (values[index], node, index)
    return lowest


# ===========================================================================
# Input pins
# ===========================================================================
def series_ohms(text, pin, source):
    """Value of the resistor that joins source to pin in the fixture."""
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("R") and {words[1], words[2]} == {pin, source}:
            try:
                ohms = float(words[3])
            except ValueError:
                raise StressFailed(f"resistor {words[0]} has no plain value") from None
            if ohms <= 0:
                raise StressFailed(f"resistor {words[0]} is not positive")
            return ohms
    raise StressFailed(f"no resistor from {source} to {pin} in the fixture")


def pin_currents(columns, ohms):
    """Current from each source into its pin, by pin."""
    currents = {}
    for pin, source in PINS:
        v_pin, v_source = wave(columns, pin), wave(columns, source)
        currents[pin] = [(s - p) / ohms[pin] for s, p in zip(v_source, v_pin)]
    return currents


def track_edges(columns):
    """(time, kind) of each edge of track, linearly placed: 'rise', 'fall'
    where phi1 ends it, 'stop' where power-down ends it."""
    time = wave(columns, "time")
    p1, pd, supply = (wave(columns, name) for name in TRACK)
    level = [p - s / 2 for p, s in zip(p1, supply)]
    down = [s / 2 - d for d, s in zip(pd, supply)]
    tracking = [a > 0 and b > 0 for a, b in zip(level, down)]
    edges = []
    for index in range(1, len(time)):
        if tracking[index] != tracking[index - 1]:
            # cross where the signal that changed passes half the supply
            edge = level if (level[index] > 0) != (level[index - 1] > 0) else down
            a, b = edge[index - 1], edge[index]
            share = a / (a - b) if a != b else 1.0
            at = time[index - 1] + share * (time[index] - time[index - 1])
            if tracking[index]:
                kind = "rise"
            else:
                kind = "fall" if edge is level else "stop"
            edges.append((at, kind))
    return edges


def sample(time, values, at):
    if at <= time[0]:
        return values[0]
    if at >= time[-1]:
        return values[-1]
    high = bisect.bisect_right(time, at)
    low = high - 1
    span = time[high] - time[low]
    share = (at - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def integral(time, values, start, end):
    """Trapezoid integral of values over [start, end]."""
    points = [(start, sample(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < end]
    points.append((end, sample(time, values, end)))
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def spread(time, values, start, end):
    inside = [v for t, v in zip(time, values) if start <= t <= end]
    inside += [sample(time, values, start), sample(time, values, end)]
    return max(inside) - min(inside)


def edge_charges(columns, currents):
    """(kind, judged, charge, pin, time) for each pin at each edge of track."""
    time = wave(columns, "time")
    sources = [wave(columns, source) for _, source in PINS]
    difference = [a - b for a, b in zip(*sources)]
    found = []
    previous_rise = None
    for at, kind in track_edges(columns):
        start, end = at - BEFORE, at + AFTER
        if end > time[-1]:
            continue
        if kind == "stop":
            judged = False
        elif kind == "fall":
            judged = all(spread(time, source, start, end) < STILL_V for source in sources)
        else:
            judged = previous_rise is not None and all(
                abs(value) < STILL_V
                for t, value in zip(time, difference) if previous_rise - BEFORE <= t <= end)
            judged = judged and all(
                spread(time, source, previous_rise - BEFORE, end) < STILL_V for source in sources)
            previous_rise = at
        for pin, _ in PINS:
            found.append((kind, judged, integral(time, currents[pin], start, end), pin, at))
    return found


def conversion_charge(columns, currents):
    """Largest (size of net charge, pin, time) drawn from rise to rise."""
    time = wave(columns, "time")
    rises = [at for at, kind in track_edges(columns) if kind == "rise"]
    largest = None
    for first, second in zip(rises, rises[1:]):
        for pin, _ in PINS:
            charge = abs(integral(time, currents[pin], first - BEFORE, second - BEFORE))
            if largest is None or charge > largest[0]:
                largest = (charge, pin, first)
    if largest is None:
        raise StressFailed("fewer than two track phases in the run")
    return largest


def crowbar(charges, kind):
    """Largest (size, pin, time) of the judged charges of one kind of edge."""
    judged = [(abs(q), pin, at) for k, ok, q, pin, at in charges if k == kind and ok]
    if not judged:
        raise StressFailed(f"no {kind} of track was judged")
    return max(judged)


def peak_current(columns, currents):
    time = wave(columns, "time")
    return max((abs(value), pin, time[index])
               for pin, values in currents.items() for index, value in enumerate(values))


def instances_from(root):
    found = []
    for subckt, path, prefix, gates, ports in INSTANCES:
        try:
            text = (root / path).read_text()
        except OSError as error:
            raise StressFailed(f"cannot read {path}: {error.strerror}") from None
        found.append((mosfets(text, subckt, gates), prefix, ports))
    return found


def ohms_from(root):
    try:
        text = (root / FIXTURE).read_text()
    except OSError as error:
        raise StressFailed(f"cannot read {FIXTURE}: {error.strerror}") from None
    return {pin: series_ohms(text, pin, source) for pin, source in PINS}


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = read_table(folder / "stress.txt")
        (volts, label), well = stress(columns, instances_from(ROOT))
        time = wave(columns, "time")
        bot, bot_node, bot_index = bottom_plate(columns)
        currents = pin_currents(columns, ohms_from(ROOT))
        charges = edge_charges(columns, currents)
        rise = crowbar(charges, "rise")
        fall = crowbar(charges, "fall")
        conversion = conversion_charge(columns, currents)
        peak = peak_current(columns, currents)
    except StressFailed as error:
        print(f"Error: stress: {error}", file=sys.stderr)
        return 1
    for kind, judged, charge, pin, at in charges:
        print(f"{kind} {at * 1e9:8.2f} ns {pin} {charge * 1e12:+.4f} pC{' judged' if judged else ''}")
    print(f"worst {label}")
    print(f"lowest bottom plate {bot_node} at {time[bot_index] * 1e9:.2f} ns")
    print(f"worst judged rise {rise[1]} at {rise[2] * 1e9:.2f} ns, fall {fall[1]} at {fall[2] * 1e9:.2f} ns")
    print(f"stress_v = {volts:.4f}")
    print(f"well_v = {well:.4f}")
    print(f"bot_min_v = {bot:.4f}")
    print(f"crowbar_rise_pc = {rise[0] * 1e12:.4f}")
    print(f"crowbar_fall_pc = {fall[0] * 1e12:.4f}")
    print(f"input_charge_pc = {conversion[0] * 1e12:.4f}")
    print(f"input_peak_ma = {peak[0] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
