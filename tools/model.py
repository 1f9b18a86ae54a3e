# ---------------------------------------------------------------------------
# model.py  model parameters from MDAC runs, model against transistors
# ---------------------------------------------------------------------------
"""Takes the real-number model's parameters from block runs of the MDAC at
the corner, finds the trim code on the model, and compares the model's
threshold jumps with the transistor trim deck at that code.

Run by the model bench with the sign-off environment. Prints the parameters,
code, jump_diff_pct and the jump errors of both.
"""

import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import residue  # noqa: E402
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCE_OHM = 25.0
TCLK = 5.0
CONVERSION = 20 * TCLK
HOLD = 100.0

# Maximum time step of a block run. With CLK stopped the step opens through
# the holds; a run read at its held points only takes long steps, and the
# step response keeps 0.25 ns, since its fits read between time points.
STATIC_STEP = 5.0
RESPONSE_STEP = 0.25


class ModelFailed(Exception):
    pass


# ===========================================================================
# MDAC block run
# ===========================================================================
# Each conversion: (trim code, input V, forced D, held). A held conversion
# stops CLK in its last phi2 slot for HOLD ns, so its residue is static.
BLOCK = """
.subckt mdac_block VINP VINN VREFP VREFN VCM OUTP OUTN CLK CMPH CMPL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDA VSSA VDDD VSSD
Xctrl CLK VDDD VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMPH CMPL
+ PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4
+ DOUT0 DOUT1 DVALID READY VDDD VSSD stage1_ctrl_awake
Xdrivers PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4
+ P1 P1B P1E P1EB P2 P2B RS RSB LAT SP SPB SN SNB SZ SZB PR PRB PDA PDAB
+ TR0 TR1 TR2 TR3 TR4 TR0B TR1B TR2B TR3B TR4B VDDD VSSD drivers
Xbias VBP VBC VBPC VBNC VCMI PDA PDAB VDDA VSSA bias
Xmdac VINP VINN VREFP VREFN VCM VCMI OUTP OUTN VBP VBC VBPC VBNC
+ P1 P1B P1E P1EB P2 P2B RS RSB SP SPB SN SNB SZ SZB PR PRB PDA PDAB
+ TR0 TR1 TR2 TR3 TR4 TR0B TR1B TR2B TR3B TR4B VDDA VSSA mdac
.ends mdac_block
"""


def controller(folder):
    """The MDAC and the awake controller, its compiled model linked into the
    run folder."""
    return trim.parents(folder, ("mdac.sp", "stage1_ctrl_cosim.sp"), "block")


def timeline(conversions):
    """Start time of each conversion and the end of the run, in ns."""
    starts, time = [], -TCLK / 2
    for _, _, _, held in conversions:
        starts.append(time)
        time += CONVERSION + (HOLD if held else 0)
    return starts, time


def step_pwl(values, starts, lead=2.0):
    """PWL of a level that takes values[k] from lead ns into conversion k."""
    points = [f"0 {values[0]}"]
    for start, before, after in zip(starts[1:], values, values[1:]):
        points.append(f"{start + lead:.3f}n {before} {start + lead + 0.1:.3f}n {after}")
    return " ".join(points)


def clock_pwl(conversions, starts, end, vddd):
    """PWL of CLK with no edges while a held conversion stops it, so the time
    step can open through the hold."""
    stops = [start + TCLK / 2 + 18.2 * TCLK for (_, _, _, held), start in zip(conversions, starts) if held]
    points = ["0 0"]
    rise = TCLK / 2
    while rise < end:
        if not any(stop <= rise < stop + HOLD for stop in stops):
            fall = rise + TCLK / 2
            points.append(f"{rise:.3f}n 0 {rise + 0.1:.3f}n {vddd} {fall:.3f}n {vddd} {fall + 0.1:.3f}n 0")
        rise += TCLK
    return " ".join(points)


def block_deck(header, netlist, folder, name, conversions, vdd, vddd, temp, max_step):
    starts, end = timeline(conversions)
    header = conditions(header, vdd, vddd, temp)
    high = [{1: vddd, 0: 0, -1: 0}[d] for _, _, d, _ in conversions]
    low = [{1: vddd, 0: vddd, -1: 0}[d] for _, _, d, _ in conversions]
    vin = [v for _, v, _, _ in conversions]
    # trim_q loads at the last edge of the conversion before, so the pins
    # change half a conversion ahead
    bits = []
    for bit in range(5):
        levels = [vddd * ((code >> bit) & 1) for code, _, _, _ in conversions]
        bits.append(f"VTRIM{bit} trim{bit} 0 pwl({step_pwl(levels, starts, -CONVERSION / 2)})")
    bits = "\n".join(bits)
    return f"""* MDAC block run at {vdd} V, {temp} C
{header}
.include "{netlist}"
{controller(folder)}
{BLOCK}
.include "{ROOT}/benches/stage2_load.sp"
.options reltol={trim.reltol()} vntol=1e-9 abstol=1e-15 klu

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
VCLK  clk_source 0 pwl({clock_pwl(conversions, starts, end, vddd)})
RCLK  clk_source clk 50

VREFPS refp_source 0 1.15
RREFP  refp_source vrefp {SOURCE_OHM}
VREFNS refn_source 0 0.55
RREFN  refn_source vrefn {SOURCE_OHM}
VCMS   cm_source   0 0.85
RCM    cm_source   vcm   25
VIND   vind 0 pwl({step_pwl(vin, starts)})
BINP   inp_source 0 v = 0.85 + v(vind) / 2
RINP   inp_source vinp 50
BINN   inn_source 0 v = 0.85 - v(vind) / 2
RINN   inn_source vinn 50
VHIGH  high 0 pwl({step_pwl(high, starts)})
VLOW   low  0 pwl({step_pwl(low, starts)})
{bits}

* stage 2 load, bottom plates at VCM while stage 2 amplifies
BS2   s2  0 v = v(x1.phi2)
BS2B  s2b 0 v = {vddd} - v(x1.phi2)
BS1   s1  0 v = v(x1.phi1)
BS1B  s1b 0 v = {vddd} - v(x1.phi1)
VTOP2 top2 0 0.55
XLP outp vcm top2 s2 s2b s1 s1b vdda 0 stage2_side
XLN outn vcm top2 s2 s2b s1 s1b vdda 0 stage2_side

X1 vinp vinn vrefp vrefn vcm outp outn clk high low
+ trim0 trim1 trim2 trim3 trim4 vdda 0 vddd 0 mdac_block

.save v(outp) v(outn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vcm) v(x1.xmdac.sump) v(x1.xmdac.sumn) v(x1.phi2)
.tran 0.1n {end:.3f}n 0 {max_step}n

.control
run
let residue = v(outp) - v(outn)
let summing = v(x1.xmdac.sump) - v(x1.xmdac.sumn)
let common = (v(outp) + v(outn)) / 2 - v(vcm)
let input = v(vinp) - v(vinn)
let reference = v(vrefp) - v(vrefn)
let phase = v(x1.phi2) / {vddd}
wrdata {name}.txt residue summing common input reference phase
.endc
.end
"""


conditions = trim.conditions


def run(text, folder, name):
    try:
        return trim.run(text, folder, name)
    except trim.TrimFailed as error:
        raise ModelFailed(str(error)) from None


# ===========================================================================
# Waveforms of a block run
# ===========================================================================
COLUMNS = ("residue", "summing", "common", "input", "reference", "phase")


def waveforms(path):
    """Columns of a wrdata file: time, then one value per vector."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(COLUMNS):
            raise ModelFailed(f"{path}:{number} has {len(words)} columns, not {2 * len(COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelFailed(f"{path}:{number} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelFailed(f"{path}:{number} holds a value that is not finite")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 100:
        raise ModelFailed(f"{path} holds {len(rows)} rows, too few for a run")
    return Wave(rows)


class Wave:
    def __init__(self, rows):
        self.time = [row[0] * 1e9 for row in rows]
        self.columns = {name: [row[index + 1] for row in rows] for index, name in enumerate(COLUMNS)}

    def at(self, name, time):
        """Linear interpolation of a column at time (ns)."""
        times, values = self.time, self.columns[name]
        if not times[0] <= time <= times[-1]:
            raise ModelFailed(f"{time:.2f} ns is outside the run")
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= time:
                low = middle
            else:
                high = middle
        share = (time - times[low]) / (times[high] - times[low]) if times[high] > times[low] else 0.0
        return values[low] + share * (values[high] - values[low])

    def rise(self, name, after, before):
        """First time between after and before where the column crosses 0.5 upwards."""
        times, values = self.time, self.columns[name]
        for index in range(1, len(times)):
            if after <= times[index] <= before and values[index - 1] < 0.5 <= values[index]:
                share = (0.5 - values[index - 1]) / (values[index] - values[index - 1])
                return times[index - 1] + share * (times[index] - times[index - 1])
        raise ModelFailed(f"phi2 does not rise between {after:.1f} and {before:.1f} ns")


# ===========================================================================
# Parameters from the static points
# ===========================================================================
def solve(rows, columns):
    """Least squares of rows @ x = columns by the normal equations."""
    size = len(rows[0])
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in zip(rows, columns)) for i in range(size)]
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda index: abs(normal[index][pivot]))
        if abs(normal[best][pivot]) < 1e-30:
            raise ModelFailed("the static points do not determine the ratio, beta and offset")
        normal[pivot], normal[best] = normal[best], normal[pivot]
        right[pivot], right[best] = right[best], right[pivot]
        for index in range(size):
            if index != pivot:
                factor = normal[index][pivot] / normal[pivot][pivot]
                normal[index] = [a - factor * b for a, b in zip(normal[index], normal[pivot])]
                right[index] -= factor * right[pivot]
    return [right[index] / normal[index][index] for index in range(size)]


def charge_fit(points):
    """r = Cs_eff / Cf, 1 / beta and the output offset from static points.

    Each point is (vin, D, vref, vout, vx) with vx the summing-node difference.
    Charge at the summing nodes gives, for every point,
        vout - vin = r (vin - D vref) + vx / beta + offset.
    """
    if len(points) < 4:
        raise ModelFailed(f"{len(points)} static points, fewer than 4")
    rows = [[vin - d * vref, vx, 1.0] for vin, d, vref, _, vx in points]
    ratio, inverse_beta, offset = solve(rows, [vout - vin for vin, _, _, vout, _ in points])
    worst = max(abs(ratio * row[0] + inverse_beta * row[1] + offset - (vout - vin))
                for row, (vin, _, _, vout, _) in zip(rows, points))
    if worst > 20e-6:
        raise ModelFailed(f"the charge equation misses a static point by {worst * 1e6:.1f} uV")
    if not 0.2 < 1 / inverse_beta < 0.5:
        raise ModelFailed(f"beta = {1 / inverse_beta:.3f} is not a feedback factor of this array")
    return ratio, 1 / inverse_beta, offset


def gain_table(points):
    """A at each residue level, from the summing node against its value at
    zero residue: A = -vout / (vx - vx0). Returns [(level, A)], sorted."""
    zero = [vx for _, _, _, vout, vx in points if abs(vout) < 0.02]
    if not zero:
        raise ModelFailed("no static point near zero residue for the summing-node offset")
    table = {}
    for _, _, _, vout, vx in points:
        if abs(vout) < 0.05:
            continue
        level = round(vout, 1)
        gain = -vout / (vx - zero[0])
        if not 100 < gain < 1e6:
            raise ModelFailed(f"A = {gain:.4g} at {vout:+.3f} V is not the gain of this OTA")
        table.setdefault(level, []).append(gain)
    return sorted((level, sum(gains) / len(gains)) for level, gains in table.items())


# ===========================================================================
# Step response
# ===========================================================================
def line(x, y):
    return residue.line_fit(x, y)


def step(wave, start, held):
    """Residue and CM against time into phi2 (ns) for one conversion, with
    the static value at the end of its hold."""
    rise = wave.rise("phase", start + 40, start + 60)
    end = start + TCLK / 2 + 18.2 * TCLK + (HOLD - 5 if held else 0)
    final = wave.at("residue", end)
    cm_final = wave.at("common", end)
    times = [0.1 * index for index in range(int((end - rise) / 0.1))]
    error = [final - wave.at("residue", rise + time) for time in times]
    cm = [wave.at("common", rise + time) - cm_final for time in times]
    return times, error, cm, final


def time_constant(steps):
    """tau and delay from the linear part of small steps: ln|e| = b - t / tau,
    fitted where the error is 30 % to 0.3 % of the step."""
    taus, delays = [], []
    for times, error, _, _ in steps:
        size = abs(error[0]) if error else 0.0
        if size < 0.05:
            raise ModelFailed("a small step starts less than 50 mV from its final value")
        chosen = [(time, math.log(abs(value))) for time, value in zip(times, error)
                  if 0.003 * size < abs(value) < 0.3 * size and value * error[0] > 0]
        if len(chosen) < 10:
            raise ModelFailed("too few points in the linear part of a step")
        slope, intercept = line([time for time, _ in chosen], [value for _, value in chosen])
        if slope >= 0:
            raise ModelFailed("a step does not decay")
        taus.append(-1 / slope)
        delays.append(-1 / slope * (intercept - math.log(size)))
    return sum(taus) / len(taus), sum(delays) / len(delays)


def slew_rate(steps, tau, delay, share=0.05):
    """Slew rate (V/ns) that brings the model's large steps within share of
    their final value when the transistors get there. The transistors ring
    after slewing, so a rate read off the slope would misplace the end of
    the step."""
    rates = []
    for times, error, _, final in steps:
        size = abs(error[0])
        within = [time for time, value in zip(times, error) if abs(value) > share * size]
        if not within or within[-1] >= times[-1]:
            raise ModelFailed(f"a large step never comes within {share:.0%} of its final value")
        target = within[-1]

        def reached(rate):
            linear = rate * tau
            if rate == math.inf or size <= linear:
                return delay + tau * math.log(1 / share)
            return delay + (size - linear) / rate + tau * math.log(linear / (share * size))

        # a step that gets there as fast as linear settling does not slew, and
        # one much faster contradicts the time constant of the small steps
        linear = reached(math.inf)
        if target <= linear:
            if target < delay + 0.5 * (linear - delay):
                raise ModelFailed(f"a large step comes within {share:.0%} at {target:.2f} ns, "
                                  f"faster than linear settling ({linear:.2f} ns)")
            rates.append(size / tau)
            continue
        low, high = 1e-3, 10.0
        if not target < reached(low):
            raise ModelFailed(f"no slew rate reaches {share:.0%} of a large step at {target:.2f} ns")
        for _ in range(60):
            middle = math.sqrt(low * high)
            if reached(middle) > target:
                low = middle
            else:
                high = middle
        rates.append(math.sqrt(low * high))
    return sum(rates) / len(rates)


def cm_recovery(steps, dip_ns=10.0, until_ns=25.0):
    """CM dip of the large steps at dip_ns and its time constant, fitted on
    ln|dip| from dip_ns to until_ns."""
    dips, taus = [], []
    for times, _, cm, _ in steps:
        if times[-1] < until_ns:
            raise ModelFailed(f"a large step ends before {until_ns:.0f} ns")
        dip = cm[int(round(dip_ns / 0.1))]
        chosen = [(time, math.log(abs(value))) for time, value in zip(times, cm)
                  if dip_ns <= time <= until_ns and value * dip > 0 and abs(value) > 1e-5]
        if len(chosen) < 10:
            raise ModelFailed("the CM dip of a large step is too small to fit")
        slope, _ = line([time for time, _ in chosen], [value for _, value in chosen])
        if slope >= 0:
            raise ModelFailed("the CM dip of a large step does not recover")
        dips.append(dip)
        taus.append(-1 / slope)
    return sum(dips) / len(dips), dip_ns, sum(taus) / len(taus)


def cm_coupling(steps, settle_error, from_ns=35.0):
    """Residue error per volt of residue and volt of CM error, late in phi2
    where the linear settling has died: a line through zero."""
    x, y = [], []
    for times, error, cm, final in steps:
        for time, value, common in zip(times, error, cm):
            if time >= from_ns:
                x.append(final * common)
                y.append(value - settle_error(final, time))
    spread = sum(value * value for value in x)
    if spread == 0:
        raise ModelFailed("no CM error late in phi2 to fit the coupling against")
    return -sum(a * b for a, b in zip(x, y)) / spread


def settling(parameters):
    """The model's settling error (V) of a step to final at time (ns) into phi2."""
    delay, slew, tau = parameters["delay_ns"], parameters["slew_v_ns"], parameters["tau_ns"]

    def error(final, time):
        start, size = time - delay, abs(final)
        if start <= 0:
            return final
        linear = slew * tau
        sign = 1 if final > 0 else -1
        if size > linear:
            span = (size - linear) / slew
            if start < span:
                return final - sign * slew * start
            return sign * linear * math.exp(-(start - span) / tau)
        return final * math.exp(-start / tau)

    return error


# ===========================================================================
# Bias start and ladder
# ===========================================================================
def aux_deck(header, netlist, vdd, vddd, temp):
    """Bias start after PD falls, loaded as in the stage, and the ladder
    between the bench references."""
    return f"""* bias start and ladder at {vdd} V, {temp} C
{conditions(header, vdd, vddd, temp)}
.include "{netlist}"

VDDA  vdda 0 {vdd}
VPD   pd   0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
VPDB  pdb  0 pwl(0 0 100n 0 100.5n {vdd})
XBIAS vbp vbc vbpc vbnc vcmi pd pdb vdda 0 bias
CGATE vbp  0 1.2p
CCASP vbpc 0 0.2p
CCASN vbnc 0 0.2p
CREF  vbc  0 0.15p
CSUM  vcmi 0 2.3p

VREFPS refp_source 0 1.15
RREFP  refp_source vrefp {SOURCE_OHM}
VREFNS refn_source 0 0.55
RREFN  refn_source vrefn {SOURCE_OHM}
VEN    en 0 {vdd}
XLADDER vrefp vrefn t38 t58 en 0 ladder

.save i(vdda) i(vrefps) v(vrefp) v(vrefn)
.tran 0.1n 700n

.control
run
let supply = -i(vdda)
meas tran bias_final find supply at=650n
let distance = abs(supply / bias_final - 1) - 0.01
meas tran bias_within when distance=0 cross=last
let bias_start_ns = 1e9 * bias_within - 100.5
meas tran ladder_v find v(vrefp) at=650n
meas tran ladder_n find v(vrefn) at=650n
meas tran ladder_i find i(vrefps) at=650n
let ladder_ohm = (ladder_v - ladder_n) / abs(ladder_i)
echo "aux $&bias_start_ns $&ladder_ohm"
.endc
.end
"""


# ===========================================================================
# Block runs
# ===========================================================================
SEARCH_CODES = (8, 24)
STATIC = ((0.0, 0), (0.1, 0), (-0.1, 0), (0.25, 1))
CORNER = ((0.0, 0), (0.1, 0), (-0.1, 0), (0.15, 0), (-0.15, 0), (0.25, 1), (-0.25, -1), (0.3, 0), (-0.3, 0))


def static_points(wave, conversions, starts, code):
    points = []
    for (number, vin, d, held), start in zip(conversions, starts):
        if not held or number != code:
            continue
        end = start + TCLK / 2 + 18.2 * TCLK + HOLD - 5
        points.append((wave.at("input", end), d, wave.at("reference", end),
                       wave.at("residue", end), wave.at("summing", end)))
    return points


def block(header, netlist, folder, name, conversions, vdd, vddd, temp, max_step):
    run(block_deck(header, netlist, folder, name, conversions, vdd, vddd, temp, max_step), folder, name)
    return waveforms(Path(folder) / f"{name}.txt"), timeline(conversions)[0]


AUX = {}


def aux(header, netlist, folder, vdd, vddd, temp):
    """Bias start and ladder resistance. A corner at the search conditions
    reuses the search's run."""
    key = (float(vdd), float(vddd), float(temp))
    if key not in AUX:
        output = run(aux_deck(header, netlist, vdd, vddd, temp), folder, f"aux_{vdd}V_{temp}C")
        (start, ladder), = residue.samples(output, "aux", 2)
        if not 0 < start < 1000:
            raise ModelFailed(f"the bias starts in {start:.1f} ns, outside 0 to 1000 ns")
        AUX[key] = {"bias_start_ns": start, "ladder_ohm": ladder}
    return dict(AUX[key])


def search_parameters(header, netlist, folder):
    """Parameters at 27 C and 1.8 V, the ratio at two codes for the search."""
    vdd = vddd = trim.SEARCH_VDD
    temp = trim.SEARCH_TEMP
    conversions = [(SEARCH_CODES[0], 0.0, 0, False)]
    for code in SEARCH_CODES:
        conversions += [(code, vin, d, True) for vin, d in STATIC]
    wave, starts = block(header, netlist, folder, "block_search", conversions, vdd, vddd, temp, STATIC_STEP)
    fits, points = [], []
    for code in SEARCH_CODES:
        found = static_points(wave, conversions, starts, code)
        fits.append(charge_fit(found))
        points += found
    (ratio_low, beta_low, offset_low), (ratio_high, beta_high, offset_high) = fits
    step = (ratio_high - ratio_low) / (SEARCH_CODES[1] - SEARCH_CODES[0])
    parameters = {
        "ratio_code0": ratio_low - SEARCH_CODES[0] * step,
        "ratio_step": step,
        "beta": (beta_low + beta_high) / 2,
        "injection": injection(points, (offset_low + offset_high) / 2, (beta_low + beta_high) / 2),
    }
    parameters.update(table(gain_table(points)))
    parameters.update(aux(header, netlist, folder, vdd, vddd, temp))
    return parameters


def injection(points, offset, beta):
    """Output-referred step of the switch charge and the OTA's offset:
    the charge fit's offset plus the summing-node offset over beta."""
    zero = [vx for _, _, _, vout, vx in points if abs(vout) < 0.02]
    return offset + zero[0] / beta


def table(gains):
    if not 2 <= len(gains) <= 8:
        raise ModelFailed(f"{len(gains)} gain levels, the model holds 2 to 8")
    parameters = {"gain_levels": len(gains)}
    for index, (level, gain) in enumerate(gains):
        parameters[f"gain_level{index}"] = level
        parameters[f"gain{index}"] = gain
    return parameters


def corner_parameters(header, netlist, folder, code, ratio_step, vdd, vddd, temp):
    """Every parameter at the corner's own supply, temperature and code. The
    ratio is measured at the code, and its step per code comes from the search."""
    conversions = [(code, 0.0, 0, False)] + [(code, vin, d, True) for vin, d in CORNER]
    wave, starts = block(header, netlist, folder, "block_corner", conversions, vdd, vddd, temp, RESPONSE_STEP)
    points = static_points(wave, conversions, starts, code)
    ratio, beta, offset = charge_fit(points)
    parameters = {"ratio_code0": ratio - code * ratio_step, "ratio_step": ratio_step, "beta": beta,
                  "injection": injection(points, offset, beta)}
    parameters.update(table(gain_table(points)))

    steps = {vin: step(wave, start, held) for (_, vin, _, held), start in zip(conversions[1:], starts[1:])}
    tau, delay = time_constant([steps[0.1], steps[-0.1]])
    parameters.update({"tau_ns": tau, "delay_ns": delay,
                       "slew_v_ns": slew_rate([steps[0.3], steps[-0.3]], tau, delay)})
    dip, dip_ns, tau_cm = cm_recovery([steps[0.3], steps[-0.3]])
    end = starts[1] + TCLK / 2 + 18.2 * TCLK + HOLD - 5
    parameters.update({"cm_dip": dip, "cm_dip_ns": dip_ns, "tau_cm_ns": tau_cm,
                       "cm_final": wave.at("common", end)})
    parameters["cm_coupling"] = cm_coupling([steps[0.3], steps[-0.3]], settling(parameters))
    parameters.update(aux(header, netlist, folder, vdd, vddd, temp))
    return parameters


# ===========================================================================
# Model runs
# ===========================================================================
def compile_driver(folder, driver):
    """The model with one of its drivers (model/DRIVER.sv), compiled into the
    run folder."""
    binary = Path(folder) / f"{driver}.vvp"
    sources = [ROOT / f"model/{driver}.sv", ROOT / "model/stage1_model.sv", ROOT / "rtl/stage1_ctrl.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelFailed(f"iverilog failed: {done.stderr.strip()}")
    return binary


def write_parameters(path, parameters):
    Path(path).write_text("".join(f"{name} {value:.12g}\n" for name, value in parameters.items()))


def run_driver(binary, folder, parameters, name, arguments, last_line):
    """Output of one model run with its parameters written to NAME.params; a
    run that stops early or reports an error fails."""
    path = Path(folder) / f"{name}.params"
    write_parameters(path, parameters)
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={path}"] + arguments,
                          capture_output=True, text=True, cwd=folder)
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or last_line not in done.stdout or "ERROR" in done.stdout + done.stderr:
        raise ModelFailed(f"the model run {name} failed: {done.stderr.strip()}")
    return done.stdout


def decision(high, low):
    """D from the two DOUT bits as the drivers print them."""
    return residue.decision(high, low, 1.0)


def model_errors(binary, folder, parameters, code, name):
    """(low, high) jump errors in % of the model at one code."""
    output = run_driver(binary, folder, parameters, f"{name}_code{code}", [f"+code={code}"], "points done")
    points = [(vin, decision(high, low), vres) for vin, vres, high, low in residue.samples(output, "point", 4)]
    _, low, high = residue.jumps(points)
    return residue.jump_error_pct(low), residue.jump_error_pct(high)


# ===========================================================================
# Bench
# ===========================================================================
def main():
    folder, header, netlist, vdd, vddd, temp = trim.environment()

    try:
        binary = compile_driver(folder, "tb_points")

        # production trim on the model, at 27 C and 1.8 V
        search = search_parameters(header, netlist, folder)

        def error_at(code):
            low, high = model_errors(binary, folder, search, code, "search")
            print(f"model search code {code}: low {low:+.4f} %, high {high:+.4f} %", flush=True)
            return (low + high) / 2

        code, _ = trim.search(error_at)

        # model and transistors at the corner and that code
        parameters = corner_parameters(header, netlist, folder, code, search["ratio_step"], vdd, vddd, temp)
        model_low, model_high = model_errors(binary, folder, parameters, code, "corner")
        _, low, high = trim.simulate(header, netlist, folder, code, vdd, vddd, temp)
    except (ModelFailed, trim.TrimFailed, residue.BadData, KeyError, OSError) as error:
        print(f"Error: model: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"parameter {name} {value:.6g}")
    gains = [parameters[f"gain{index}"] for index in range(parameters["gain_levels"])]
    print(f"code = {code}")
    print(f"gain_min = {min(gains):.6g}")
    print(f"model_low_pct = {model_low:.6g}")
    print(f"model_high_pct = {model_high:.6g}")
    print(f"transistor_low_pct = {low:.6g}")
    print(f"transistor_high_pct = {high:.6g}")
    print(f"jump_diff_pct = {max(abs(model_low - low), abs(model_high - high)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
