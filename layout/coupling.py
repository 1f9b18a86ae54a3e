# ---------------------------------------------------------------------------
# coupling.py  output-to-summing coupling and X load of the OTA
# ---------------------------------------------------------------------------
"""Prints the coupling of each output to each summing node and the wiring at
X, and fails when an output couples to the summing node of its own feedback
path by LIMIT_FF or more.

Only capacitor elements count. The gates, junctions and MIM units of the
devices are in their models, so the X totals are the wiring's share."""

import re
import sys
from pathlib import Path

DEFAULT = Path("build/extracted/ota.spice")
PAIRS = [("OUTP", "INN"), ("OUTN", "INP"), ("OUTP", "INP"), ("OUTN", "INN")]
# each output to the summing node of its own feedback path (OUTP closes the
# loop to INN through Cf of side P); this coupling adds to Cf
FEEDBACK = [("OUTP", "INN"), ("OUTN", "INP")]
LIMIT_FF = 0.02
TOTALS = ["XP", "XN"]
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix, in farads."""
    found = NUMBER.match(text.lower())
    if not found:
        raise ValueError(text)
    return float(found[1]) * SCALE.get(found[2], 1.0)


def logical_lines(text):
    """Lines with their continuations joined, comments and blank lines dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read(path):
    """({(net, net): farads}, set of every net named), net names in upper case."""
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    couplings, nets = {}, set()
    for number, line in logical_lines(path.read_text()):
        fields = line.split()
        head = fields[0].upper()
        if head == ".SUBCKT":
            nets.update(field.upper() for field in fields[2:] if "=" not in field)
        elif head.startswith("."):
            continue
        elif head.startswith("C"):
            if len(fields) < 4:
                raise NetlistError(f"line {number}: capacitor without two nets and a value: {line}")
            try:
                farads = value(fields[3])
            except ValueError:
                raise NetlistError(f"line {number}: unreadable capacitance {fields[3]!r}") from None
            a, b = fields[1].upper(), fields[2].upper()
            nets.update((a, b))
            if a != b:
                key = tuple(sorted((a, b)))
                couplings[key] = couplings.get(key, 0.0) + farads
        elif head.startswith(("X", "M", "R", "D", "Q", "L", "V", "I")):
            if len(fields) < 3:
                raise NetlistError(f"line {number}: element without nets: {line}")
            nets.update(field.upper() for field in fields[1:] if "=" not in field)
        else:
            raise NetlistError(f"line {number}: unknown element: {line}")
    return couplings, nets


def figures(path):
    """{name: fF} for the pairs and totals."""
    couplings, nets = read(path)
    missing = [net for net in {n for pair in PAIRS for n in pair} | set(TOTALS) if net not in nets]
    if missing:
        raise NetlistError(f"{path} has no net {', '.join(sorted(missing))}")
    result = {}
    for a, b in PAIRS:
        result[f"{a.lower()}_{b.lower()}_ff"] = couplings.get(tuple(sorted((a, b))), 0.0) * 1e15
    for net in TOTALS:
        result[f"{net.lower()}_total_ff"] = sum(c for pair, c in couplings.items() if net in pair) * 1e15
    return result


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else DEFAULT
    try:
        found = figures(path)
    except NetlistError as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        return 1
    for name, femtofarads in found.items():
        print(f"{name} = {femtofarads:.4f}")
    over = [(a, b) for a, b in FEEDBACK if found[f"{a.lower()}_{b.lower()}_ff"] >= LIMIT_FF]
    for a, b in over:
        print(f"coupling.py: {a} to {b} is {found[f'{a.lower()}_{b.lower()}_ff']:.4f} fF, "
              f"at least {LIMIT_FF} fF", file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
