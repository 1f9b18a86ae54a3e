# ---------------------------------------------------------------------------
# trim.py  production trim of the residue jump
# ---------------------------------------------------------------------------
"""Searches the trim code at 27 C and 1.8 V, then checks it at the corner.

Run by the trim bench with the sign-off environment (SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_VDDD).
Prints jump_error_pct, untrimmed_error_pct, slope_gain and code.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import residue  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = 32
MIDDLE = 16
SEARCH_TEMP = 27
SEARCH_VDD = 1.8

# inputs 50 mV either side of each threshold, so a comparator offset of up
# to 50 mV still leaves D = -1, 0, 0, +1
POINTS = (-0.2, -0.1, 0.1, 0.2)
WARMUP = 0.0


class TrimFailed(Exception):
    pass


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------
def search(error_at):
    """Five sign decisions from the top bit, then the closer of the two codes
    around the crossing. error_at(code) is the jump error, rising with code.
    Returns (code, {code: error})."""
    seen = {}

    def error(code):
        if code not in seen:
            seen[code] = error_at(code)
        return seen[code]

    code = 0
    for bit in reversed(range(5)):
        trial = code | 1 << bit
        if error(trial) <= 0:
            code = trial
    if code in (0, CODES - 1):
        raise TrimFailed(f"the search ended at code {code}, the end of the range")
    if abs(error(code + 1)) < abs(error(code)):
        code += 1
    if code == CODES - 1:
        raise TrimFailed(f"the search ended at code {code}, the end of the range")
    return code, seen


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
def parents(folder, names=None, prefix="cosim"):
    """Parent netlists (those of spice/parents.sp unless named), with the
    controller's compiled model linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the model is reached by a
    short link of lower-case name."""
    if names is None:
        names = re.findall(r'(?m)^\.include\s+"?([^"\s]+)', (ROOT / "spice/parents.sp").read_text())
    text = "\n".join((ROOT / "spice" / name).read_text() for name in names)
    for index, model in enumerate(dict.fromkeys(re.findall(r'sim_args\s*=\s*\[\s*"\$ROOT/([^"]+)"', text))):
        link = Path(folder) / f"{prefix}{index}.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / model)
        text = text.replace(f'"$ROOT/{model}"', f'"./{link.name}"')
    return text.replace("$ROOT", str(ROOT))


def deck(header, netlist, folder, code, vdd, vddd, temp):
    """One transient of five conversions: a warm-up, then POINTS."""
    header = conditions(header, vdd, vddd, temp)
    levels = (WARMUP, *POINTS)
    bits = "\n".join(f".param trim{bit}={(code >> bit) & 1}" for bit in range(5))
    pwl = " ".join(f"{index * 100 + 99.5}n {level} {(index + 1) * 100}n {levels[index + 1]}"
                   for index, level in enumerate(levels[:-1]))
    return f"""* trim code {code} at {vdd} V, {temp} C
{header}
.include "{netlist}"
{parents(folder)}
.include "{ROOT}/benches/fixture.sp"
.param vddd={vddd}
{bits}
.param conversions={len(levels)}
.csparam conversions={len(levels)}
.options reltol={reltol()} klu

VDDA  vdda  0 {{vdd}}
VDDD  vddd  0 {{vddd}}
VCLK  clk_source 0 pulse(0 {{vddd}} {{tclk / 2}} 0.1n 0.1n {{tclk / 2 - 0.1n}} {{tclk}})
RCLK  clk_source clk 50
VEN   en    0 {{vddd}}
VRST  rst_n 0 {{vddd}}
VLOAD vload 0 0
VIND  vind  0 pwl(0 {WARMUP} {pwl})

X1 vinp vinn vrefp vrefn vcm outp outn clk rst_n en
+ trim0 trim1 trim2 trim3 trim4 dout0 dout1 dvalid ready vdda 0 vddd 0 stage1_awake

* the run ends 2.5 ns after the last residue is read
.save v(outp) v(outn) v(vinp) v(vinn) v(dout0) v(dout1)
.tran 0.5n {len(levels) * 100 - 10}n

.control
run
let residue = v(outp) - v(outn)
let input = v(vinp) - v(vinn)
let index = 1
while index < conversions
  let judged = tfirst + index * tconversion + tjudge
  meas tran vr find residue at=$&judged
  meas tran vi find input at=$&judged
  meas tran d1 find v(dout1) at=$&judged
  meas tran d0 find v(dout0) at=$&judged
  echo "point $&vi $&vr $&d1 $&d0"
  let index = index + 1
end
.endc
.end
"""


def reltol():
    """reltol of the trim, model and sndr decks; a control run sets another
    with signoff's --at reltol=VALUE."""
    text = os.environ.get("SIGNOFF_RELTOL")
    if not text:
        return 1e-4
    try:
        value = float(text)
    except ValueError:
        raise TrimFailed(f"reltol {text!r} is not a number") from None
    if not 1e-7 <= value <= 1e-3:
        raise TrimFailed(f"reltol {value:g} is outside 1e-7 to 1e-3")
    return value


def conditions(header, vdd, vddd, temp):
    """The sign-off header at another supply and temperature."""
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)
    header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", header)
    return re.sub(r"(?m)^\.param vddd=.*$", f".param vddd={vddd}", header)


def environment():
    """Run folder, header text, netlist path, vdd, vddd and temperature of
    the sign-off run."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            os.environ["SIGNOFF_NETLIST"], vdd, float(os.environ.get("SIGNOFF_VDDD") or vdd),
            float(os.environ["SIGNOFF_TEMP"]))


def run(text, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text()
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", output):
        raise TrimFailed(f"ngspice failed on {path}; see {log}")
    return output


MEASURED = {}


def measure(header, netlist, folder, code, vdd, vddd, temp):
    """(slope, low jump error %, high jump error %) at one code. A corner at the
    search conditions reuses the search's own runs."""
    key = (code, vdd, vddd, temp)
    if key not in MEASURED:
        MEASURED[key] = simulate(header, netlist, folder, code, vdd, vddd, temp)
    return MEASURED[key]


def simulate(header, netlist, folder, code, vdd, vddd, temp):
    output = run(deck(header, netlist, folder, code, vdd, vddd, temp), folder, f"code{code}_{vdd}V_{temp}C")
    rows = residue.samples(output, "point", 4)
    points = [(vin, residue.decision(high, low, vddd), vres) for vin, vres, high, low in rows]
    slope, low, high = residue.jumps(points)
    return slope, residue.jump_error_pct(low), residue.jump_error_pct(high)


def main():
    folder, header, netlist, vdd, vddd, temp = environment()

    def error_at(code):
        _, low, high = measure(header, netlist, folder, code, SEARCH_VDD, SEARCH_VDD, SEARCH_TEMP)
        print(f"search code {code}: low {low:+.4f} %, high {high:+.4f} %", flush=True)
        return (low + high) / 2

    try:
        code, _ = search(error_at)
        slope, low, high = measure(header, netlist, folder, code, vdd, vddd, temp)
        _, untrimmed_low, untrimmed_high = measure(header, netlist, folder, MIDDLE, vdd, vddd, temp)
    except (TrimFailed, residue.BadData, KeyError) as error:
        print(f"Error: trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"jump_error_pct = {max(abs(low), abs(high)):.6g}")
    print(f"untrimmed_error_pct = {max(abs(untrimmed_low), abs(untrimmed_high)):.6g}")
    print(f"slope_gain = {slope:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
