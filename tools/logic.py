# ---------------------------------------------------------------------------
# logic.py  controller logic bench and reset test in Icarus
# ---------------------------------------------------------------------------
"""Compiles the logic bench and the reset test with the controller and the
real-number model, runs them and prints failures and unknown_outputs.

Works in $SIGNOFF_DIR, or in build/logic when it is unset. With --strict it
also exits 1 when either figure is not zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
SOURCES = ("rtl/stage1_ctrl.sv", "model/stage1_model.sv")

# bench module, the figure on its last line
BENCHES = (
    ("tb_stage1_logic", "failures"),
    ("tb_stage1_reset", "unknown_outputs"),
)

FAIL_LINE = re.compile(r"FAIL -?\d+(\.\d+)? ns: \S.*")
COUNT_LINE = re.compile(r"logic (\w+) (\d+)")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class BenchFailed(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def read_log(text, figure):
    """The figure on the bench's last line, checked against its FAIL lines.

    Only FAIL lines, one 'logic checks N' and the closing 'logic FIGURE N'
    may appear, followed by Icarus's $finish notice.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines and FINISH_LINE.fullmatch(lines[-1]):
        lines.pop()
    last = COUNT_LINE.fullmatch(lines[-1]) if lines else None
    if last is None or last[1] != figure:
        raise BenchFailed(f"the bench did not reach its last line 'logic {figure} N'")

    failed = 0
    counts = {}
    for line in lines:
        if FAIL_LINE.fullmatch(line):
            failed += 1
            continue
        match = COUNT_LINE.fullmatch(line)
        if match is None or match[1] not in ("checks", figure) or match[1] in counts:
            raise BenchFailed(f"unreadable line '{line}'")
        counts[match[1]] = int(match[2])

    checks = counts.get("checks", 0)
    if checks == 0:
        raise BenchFailed("the bench made no checks")
    if counts[figure] != failed:
        raise BenchFailed(f"the bench counts {counts[figure]} for {figure} but prints {failed} FAIL lines")
    if failed > checks:
        raise BenchFailed(f"{failed} failures in {checks} checks")
    return failed


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------
def run(command, log):
    """Runs a tool from the project root, keeps its output in log and returns
    its standard output; a missing tool or a non-zero exit fails."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchFailed(f"{command[0]}: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchFailed(f"'{' '.join(command)}' exited with {result.returncode}, see {log}")
    return result.stdout


def run_bench(module, figure, folder):
    image = folder / f"{module}.vvp"
    run([IVERILOG, "-g2012", "-s", module, "-o", str(image), *SOURCES, f"tests/rtl/{module}.sv"],
        folder / f"{module}.compile.log")
    text = run([VVP, "-n", str(image)], folder / f"{module}.log")
    try:
        count = read_log(text, figure)
    except BenchFailed as error:
        raise BenchFailed(f"{module}: {error}") from None
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"{module}: {line}", file=sys.stderr)
    return count


def main(argv=()):
    strict = "--strict" in argv
    unknown = [word for word in argv if word != "--strict"]
    if unknown:
        print(__doc__, file=sys.stderr)
        return 2

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        figures = {figure: run_bench(module, figure, folder) for module, figure in BENCHES}
    except (OSError, BenchFailed) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    if strict and any(figures.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
