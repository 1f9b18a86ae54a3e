#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gates.py  synthesise stage1_ctrl to kit cells as SPICE
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS    = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY  = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SPICE    = CELLS / "spice/sky130_fd_sc_hd.spice"
PREFIX   = "sky130_fd_sc_hd__"
BUFFER   = PREFIX + "buf_1"
WRAPPER  = ROOT / "rtl/stage1_ctrl_cosim.sv"

# ---------------------------------------------------------------------------
# Pin map
# ---------------------------------------------------------------------------
# Subcircuit pins in the order of stage1_ctrl_cosim, each with its RTL bit
PINS = [
    ("CLK",    "clk",     0), ("RST_N",  "rst_n",   0),
    ("EN",     "en",      0), ("TRIM0",  "trim",    0),
    ("TRIM1",  "trim",    1), ("TRIM2",  "trim",    2),
    ("TRIM3",  "trim",    3), ("TRIM4",  "trim",    4),
    ("CMPH",   "cmp_hi",  0), ("CMPL",   "cmp_lo",  0),
    ("PHI1",   "phi1",    0), ("PHI1E",  "phi1e",   0),
    ("PHI2",   "phi2",    0), ("LATCH",  "latch",   0),
    ("RESET",  "reset",   0), ("SELP",   "sel_p",   0),
    ("SELN",   "sel_n",   0), ("SELZ",   "sel_z",   0),
    ("PRE",    "preset",  0), ("PD",     "pd",      0),
    ("TQ0",    "trim_q",  0), ("TQ1",    "trim_q",  1),
    ("TQ2",    "trim_q",  2), ("TQ3",    "trim_q",  3),
    ("TQ4",    "trim_q",  4), ("DOUT0",  "dout",    0),
    ("DOUT1",  "dout",    1), ("DVALID", "dvalid",  0),
    ("READY",  "ready",   0),
]
SUPPLIES = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}

# Slave latch nodes of the kit flops, each with its level when Q is 1. The
# slave holds while CLK is low, so these nodes alone set a flop's state.
STORAGE = {
    PREFIX + "dfrtp_1": {"a_1108_47#": 1, "a_1283_21#": 0},
    PREFIX + "dfstp_1": {"a_1032_413#": 1, "a_1182_261#": 0, "a_1602_47#": 0},
}

# Clock gates and the low-power cells carry pins or behaviour that the
# controller must not depend on.
EXCLUDED = ["*dlclkp*", "*sdlclkp*", "*lpflow*", "*probe*"]


def spice_pins(path):
    """Pin order of every subcircuit in the kit's cell netlist."""
    pins = {}
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def liberty_outputs(path):
    """Output pins of every cell in the Liberty file."""
    outputs, cell, pin = {}, None, None
    for line in path.read_text().splitlines():
        if found := re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line):
            cell = found.group(1)
            outputs[cell] = set()
        elif found := re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line):
            pin = found.group(1)
        elif re.match(r'\s*direction\s*:\s*"?output', line) and cell:
            outputs[cell].add(pin)
    return outputs


def yosys_script(json_path, stat_path, verilog_path, dont_use):
    flags = " ".join(f"-dont_use {name}" for name in dont_use)
    lines = [
        f"read_liberty -lib {LIBERTY}",
        f"read_slang {ROOT / 'rtl/stage1_ctrl.sv'} --top stage1_ctrl",
        "synth -top stage1_ctrl -flatten",
        f"dfflibmap -liberty {LIBERTY} {flags}",
        f"abc -liberty {LIBERTY} {flags}",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {PREFIX}conb_1 HI -locell {PREFIX}conb_1 LO",
        "check -assert",
        f"tee -o {stat_path} stat -liberty {LIBERTY}",
        f"write_json {json_path}",
    ]
    if verilog_path:
        lines.append(f"write_verilog -noattr {verilog_path}")
    return "\n".join(lines) + "\n"


def node_names(module):
    """SPICE node for every net bit, and the pins that need a buffer.

    Yosys merges equal flops (phi2 and dvalid), and a subcircuit cannot join
    two pins without an element, so each later pin on a net gets a buffer.
    """
    names, buffered = {}, []
    for pin, port, index in PINS:
        bit = module["ports"][port]["bits"][index]
        if bit in names:
            buffered.append((names[bit], pin))
        else:
            names[bit] = pin
    for wire, net in sorted(module["netnames"].items(), key=lambda w: len(w[0])):
        if net.get("hide_name"):
            continue
        width = len(net["bits"])
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                label = wire if width == 1 else f"{wire}_{index}"
                names[bit] = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", label)
    return names, buffered


def awake_state(module, path=WRAPPER):
    """Level of every register bit at the awake start of the RTL wrapper."""
    text = path.read_text()
    if "if (AWAKE)" not in text:
        sys.exit(f"gates.py: {path} has no awake start")
    assignments = re.findall(r"controller\.(\w+)\s*=\s*(\d+)'([bdh])([0-9a-fA-F_]+)\s*;",
                             text[text.index("if (AWAKE)"):])
    if not assignments:
        sys.exit(f"gates.py: no register values in the awake start of {path}")
    state = {}
    for name, width, base, digits in assignments:
        value = int(digits.replace("_", ""), {"b": 2, "d": 10, "h": 16}[base])
        net = module["netnames"].get(name)
        if net is None or len(net["bits"]) != int(width):
            sys.exit(f"gates.py: awake register {name} does not match the mapped netlist")
        for index, bit in enumerate(net["bits"]):
            level = (value >> index) & 1
            if isinstance(bit, str):
                if bit != str(level):
                    sys.exit(f"gates.py: {name}[{index}] is tied to {bit}, not {level}")
                continue
            if state.setdefault(bit, level) != level:
                sys.exit(f"gates.py: {name}[{index}] has two awake levels")
    return state


def awake_netlist(pins, flops, state):
    """The controller with every flop's slave latch set to the awake start."""
    conditions = []
    for instance, kind, bit in flops:
        if kind not in STORAGE:
            sys.exit(f"gates.py: no storage nodes known for {kind}")
        if bit not in state:
            sys.exit(f"gates.py: {instance} ({kind}) holds no register of the awake start")
        for node, level_if_one in STORAGE[kind].items():
            level = "{vddd}" if state[bit] == level_if_one else "0"
            conditions.append(f".ic v(xgates.{instance.lower()}.{node})={level}")
    ports = " ".join(pins) + " VDDD VSSD"
    return [
        "* Same controller, starting in slot 0 of an awake conversion with the",
        "* CMFB preset on, as stage1_ctrl_awake. The slave latches are set from",
        "* the operating point and hold while CLK is low, so CLK must start low.",
        f".subckt stage1_ctrl_gates_awake {ports}",
        f"Xgates {ports} stage1_ctrl_gates",
        *conditions,
        ".ends",
        "",
    ]


def netlist(module, pin_orders, outputs, state):
    names, buffered = node_names(module)
    cells = sorted(module["cells"].items())
    for source, pin in buffered:
        cells.append((f"buffer_{pin}", {"type": BUFFER,
                                         "connections": {"A": [source],
                                                         "X": [pin]}}))
        names[source], names[pin] = source, pin
    lines = [
        "* " + "-" * 75,
        "* stage1_ctrl_gates.sp  generated by tools/gates.py, do not edit",
        "* " + "-" * 75,
        f"* {len(cells)} cells from rtl/stage1_ctrl.sv, tt liberty",
        "",
        ".subckt stage1_ctrl_gates " + " ".join(pin for pin, _, _ in PINS)
        + " VDDD VSSD",
    ]
    flops = []
    for number, (name, cell) in enumerate(cells, 1):
        kind = cell["type"]
        if kind not in pin_orders:
            sys.exit(f"gates.py: {kind} has no SPICE subcircuit in the kit")
        if "CLK" in pin_orders[kind]:
            flops.append((f"X{number}", kind, cell["connections"]["Q"][0]))
        nodes = []
        for pin in pin_orders[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                if pin not in outputs[kind]:
                    sys.exit(f"gates.py: {name} leaves input {pin} of {kind} open")
                nodes.append(f"n_open_{number}_{pin}")
                continue
            bit = bits[0]
            if bit in ("0", "1"):
                nodes.append("VDDD" if bit == "1" else "VSSD")
            elif bit in ("x", "z"):
                sys.exit(f"gates.py: {name} pin {pin} is undriven")
            else:
                nodes.append(names.setdefault(bit, f"n_{bit}"))
        lines.append(f"X{number} " + " ".join(nodes) + f" {kind}")
    lines += [".ends", ""]
    lines += awake_netlist([pin for pin, _, _ in PINS], flops, state)
    return "\n".join(lines), len(cells)


def main():
    parser = argparse.ArgumentParser(description="stage1_ctrl as kit cells in SPICE")
    parser.add_argument("--output", type=Path,
                        default=ROOT / "spice/stage1_ctrl_gates.sp")
    parser.add_argument("--verilog", type=Path,
                        help="also write the mapped netlist as Verilog")
    arguments = parser.parse_args()

    pin_orders = spice_pins(SPICE)
    outputs = liberty_outputs(LIBERTY)
    dont_use = EXCLUDED + sorted(set(outputs) - set(pin_orders))

    with tempfile.TemporaryDirectory() as work:
        json_path = Path(work) / "stage1_ctrl.json"
        stat_path = Path(work) / "stat.txt"
        script = Path(work) / "gates.ys"
        script.write_text(yosys_script(json_path, stat_path,
                                       arguments.verilog, dont_use))
        run = subprocess.run([os.environ.get("YOSYS", "yosys"), "-q", "-s",
                              str(script)], capture_output=True, text=True)
        if run.returncode != 0:
            sys.stderr.write(run.stdout + run.stderr)
            sys.exit("gates.py: yosys failed")
        module = json.loads(json_path.read_text())["modules"]["stage1_ctrl"]
        statistics = stat_path.read_text()

    text, cell_count = netlist(module, pin_orders, outputs, awake_state(module))
    arguments.output.write_text(text)
    print(statistics.strip())
    print(f"gates.py: {cell_count} cells written to {arguments.output}")


if __name__ == "__main__":
    main()
