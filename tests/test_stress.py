# ---------------------------------------------------------------------------
# test_stress.py  terminal-voltage figures of the bootstrap
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import stress  # noqa: E402

NETLIST = """
.subckt pair IN G OUT VDDA VSSA
XMN OUT G  IN   VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP OUT GB IN   TOP  sky130_fd_pr__pfet_01v8 w=1 l=0.15
CW  OUT VSSA 1f
.ends pair
"""
PORTS = {"IN": "in", "G": "g", "OUT": "out", "VDDA": "vdda", "VSSA": "0"}


def table(tmp_path, rows, names="time in g out vdda x.gb x.top"):
    path = tmp_path / "stress.txt"
    path.write_text(names + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return stress.read_table(path)


def judge(columns, gates=None):
    return stress.stress(columns, [(stress.mosfets(NETLIST, "pair", gates), "x.", PORTS)])


# time in g out vdda gb top
QUIET = [0.0, 0.5, 0.0, 0.5, 1.8, 1.8, 1.8]


# ===========================================================================
# Netlist
# ===========================================================================
def test_reads_mosfets_and_skips_capacitors():
    devices = stress.mosfets(NETLIST, "pair")
    assert [device[0] for device in devices] == ["XMN", "XMP"]
    assert devices[0][1:5] == ("OUT", "G", "IN", "VSSA") and not devices[0][5]
    assert devices[1][5]


def test_gate_filter_keeps_driven_switches_only():
    assert [device[0] for device in stress.mosfets(NETLIST, "pair", {"G"})] == ["XMN"]


def test_missing_subcircuit_fails():
    with pytest.raises(stress.StressFailed):
        stress.mosfets(NETLIST, "nothing")


# ===========================================================================
# Figures
# ===========================================================================
def test_drain_source_peak_found_with_its_time(tmp_path):
    rows = [QUIET, [1e-9, -0.5, 0.0, 1.6, 1.8, 1.8, 1.8], [2e-9] + QUIET[1:]]
    (volts, label), _ = judge(table(tmp_path, rows), {"G"})
    assert volts == pytest.approx(2.1)
    assert "x.xmn ds at 1.00 ns" in label


def test_worst_device_in_both_orders(tmp_path):
    # the pfet's gate-source step is larger than the nfet's in one case, smaller in the other
    high_p = [1e-9, 0.5, 1.0, 0.5, 1.8, -1.7, 1.8]
    (volts, label), _ = judge(table(tmp_path, [QUIET, high_p]))
    assert volts == pytest.approx(2.2) and "xmp gs" in label
    high_n = [1e-9, 0.5, 2.9, 0.5, 1.8, 0.0, 1.8]
    (volts, label), _ = judge(table(tmp_path, [QUIET, high_n]))
    assert volts == pytest.approx(2.4) and "xmn g" in label


def test_gate_body_exempt_only_while_on(tmp_path):
    # nfet gate 2.5 V above its body with the channel on at 0.5 V: gate-source 2.0 V wins
    on = [1e-9, 0.5, 2.5, 0.5, 1.8, 1.8, 1.8]
    (volts, label), _ = judge(table(tmp_path, [QUIET, on]), {"G"})
    assert volts == pytest.approx(2.0) and ("gs" in label or "gd" in label)
    # body pushed 2.2 V below a gate that is off: gate to body counts
    off = [1e-9, 0.5, 0.0, 0.5, 1.8, 1.8, 1.8]
    columns = table(tmp_path, [QUIET, off])
    columns["0"] = [0.0, 2.2]
    (volts, label), _ = judge(columns, {"G"})
    assert volts == pytest.approx(2.2) and "gb" in label


def test_well_follows_the_pfet_body(tmp_path):
    rows = [QUIET, [1e-9, 0.5, 0.0, 0.5, 1.8, 3.0, 3.04]]
    _, well = judge(table(tmp_path, rows))
    assert well == pytest.approx(3.04)


# ===========================================================================
# Bad input
# ===========================================================================
def test_missing_file_fails(tmp_path):
    with pytest.raises(stress.StressFailed):
        stress.read_table(tmp_path / "stress.txt")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text("time in g out vdda x.gb x.top\n0 0.5 0 0.5 1.8 1.8 1.8\n1e-9 0.5 zero 0.5 1.8 1.8 1.8\n")
    with pytest.raises(stress.StressFailed):
        stress.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text("time in g out vdda x.gb x.top\n0 0.5 0 0.5 1.8 1.8 1.8\n1e-9 0.5 0.5 1.8\n")
    with pytest.raises(stress.StressFailed):
        stress.read_table(path)


def test_missing_node_fails(tmp_path):
    columns = table(tmp_path, [QUIET, QUIET], names="time in g out vdda x.gb x.bot")
    with pytest.raises(stress.StressFailed):
        judge(columns)


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(stress, "INSTANCES", [("pair", "pair.sp", "x.", None, PORTS)])
    monkeypatch.setattr(stress, "ROOT", tmp_path)
    (tmp_path / "pair.sp").write_text(NETLIST)
    table(tmp_path, [QUIET, [1e-9, 0.5, 0.0, 1.9, 1.8, 1.8, 1.8]])
    assert stress.main(["stress.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "stress_v = 1.9000" in out and "well_v = 1.8000" in out


def test_main_fails_without_data(tmp_path, capsys):
    assert stress.main(["stress.py", str(tmp_path)]) == 1
    assert "Error: stress" in capsys.readouterr().err
