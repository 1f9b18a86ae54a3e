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


# ===========================================================================
# Input pins and bottom plates
# ===========================================================================
NS = 1e-9
P1, PDA = stress.TRACK[0], stress.TRACK[1]
BOTP, BOTN = stress.BOTS


def pins_run(events, end=300, vind=None):
    """Columns of a run on a 0.05 ns grid. events: (start_ns, end_ns, pin,
    volts) drops of a pin below its source; track from 0 to 45 ns of each
    100 ns, power-down from pd_ns on; vind(t_ns) gives the differential."""
    time = [k * 0.05 * NS for k in range(int(end / 0.05) + 1)]
    columns = {"time": time, "vddd": [1.8] * len(time)}
    columns[P1] = [1.8 if (t / NS) % 100 < 45 else 0.0 for t in time]
    columns[PDA] = [0.0] * len(time)
    vind = vind or (lambda t: 0.0)
    columns["inp_source"] = [0.85 + vind(t / NS) / 2 for t in time]
    columns["inn_source"] = [0.85 - vind(t / NS) / 2 for t in time]
    for pin, source in stress.PINS:
        columns[pin] = list(columns[source])
    for start, stop, pin, volts in events:
        for index, t in enumerate(time):
            if start * NS <= t < stop * NS:
                columns[pin][index] -= volts
    columns[BOTP] = [0.0] * len(time)
    columns[BOTN] = [0.0] * len(time)
    return columns


OHMS = {"vinp": 50.0, "vinn": 50.0}


def charges(columns):
    return stress.edge_charges(columns, stress.pin_currents(columns, OHMS))


def test_series_resistor_read_from_the_fixture():
    text = "BINP inp_source 0 v = 0.85\nRINP inp_source vinp 50\nRINN vinn inn_source 75\n"
    assert stress.series_ohms(text, "vinp", "inp_source") == 50
    assert stress.series_ohms(text, "vinn", "inn_source") == 75


def test_missing_or_garbled_resistor_fails():
    with pytest.raises(stress.StressFailed):
        stress.series_ohms("RINP inp_source other 50\n", "vinp", "inp_source")
    with pytest.raises(stress.StressFailed):
        stress.series_ohms("RINP inp_source vinp fifty\n", "vinp", "inp_source")


def test_track_edges_placed_and_named():
    columns = pins_run([], end=150)
    columns[PDA] = [1.8 if t >= 120 * NS else 0.0 for t in columns["time"]]
    columns[P1] = [1.8 if (t / NS) % 100 < 45 or t >= 100 * NS else 0.0 for t in columns["time"]]
    edges = stress.track_edges(columns)
    assert [kind for _, kind in edges] == ["fall", "rise", "stop"]
    assert edges[0][0] == pytest.approx(45 * NS, abs=0.05 * NS)
    assert edges[2][0] == pytest.approx(120 * NS, abs=0.05 * NS)


def test_one_milliamp_for_one_nanosecond_is_one_picocoulomb():
    # 50 mV across 50 ohm for 1 ns right after the fall at 145 ns
    found = charges(pins_run([(145.5, 146.5, "vinp", 0.05)]))
    fall = [q for kind, judged, q, pin, at in found
            if kind == "fall" and pin == "vinp" and at == pytest.approx(145 * NS, abs=0.1 * NS)]
    assert fall == [pytest.approx(1e-12, rel=0.02)]
    assert stress.crowbar(found, "fall")[:2] == (pytest.approx(1e-12, rel=0.02), "vinp")


def test_charge_sign_follows_the_current():
    # the pin above its source returns charge: negative
    found = charges(pins_run([(145.5, 146.5, "vinn", -0.05)]))
    fall = [q for kind, judged, q, pin, at in found if kind == "fall" and pin == "vinn" and q != 0]
    assert fall == [pytest.approx(-1e-12, rel=0.02)]
    assert stress.crowbar(found, "fall")[0] == pytest.approx(1e-12, rel=0.02)


def test_rise_and_fall_kept_apart():
    # a kick at the rise of 200 ns must not show at a fall
    found = charges(pins_run([(200.5, 201.0, "vinp", 0.1)]))
    assert stress.crowbar(found, "rise")[0] == pytest.approx(1e-12, rel=0.02)
    assert stress.crowbar(found, "fall")[0] < 1e-15


def test_worst_pin_in_both_orders():
    found = charges(pins_run([(145.5, 146.5, "vinp", 0.05), (245.5, 246.5, "vinn", 0.02)]))
    assert stress.crowbar(found, "fall")[1] == "vinp"
    found = charges(pins_run([(145.5, 146.5, "vinp", 0.02), (245.5, 246.5, "vinn", 0.05)]))
    assert stress.crowbar(found, "fall")[1] == "vinn"


def test_rise_judged_only_after_a_conversion_at_zero():
    # differential 0.6 V until 150 ns, zero after: the rise at 200 ns follows
    # a conversion that began at 0.6 V, so only the rise at 300 ns is judged
    found = charges(pins_run([], end=320, vind=lambda t: 0.6 if t < 150 else 0.0))
    judged = [at for kind, ok, q, pin, at in found if kind == "rise" and ok]
    assert judged and all(at == pytest.approx(300 * NS, abs=0.1 * NS) for at in judged)


def test_fall_not_judged_while_the_source_moves():
    found = charges(pins_run([], vind=lambda t: 0.1 * (t - 40) if 40 < t < 50 else 0.0))
    first = [ok for kind, ok, q, pin, at in found if kind == "fall" and at < 50 * NS]
    assert first and not any(first)


def test_no_judged_edge_fails():
    found = charges(pins_run([], vind=lambda t: 0.6))
    with pytest.raises(stress.StressFailed):
        stress.crowbar(found, "rise")


def test_power_down_edge_printed_not_judged():
    columns = pins_run([(120.5, 121.5, "vinp", 0.05)], end=150)
    columns[PDA] = [1.8 if t >= 120 * NS else 0.0 for t in columns["time"]]
    columns[P1] = [1.8 if (t / NS) % 100 < 45 or t >= 100 * NS else 0.0 for t in columns["time"]]
    found = charges(columns)
    stops = [(ok, q) for kind, ok, q, pin, at in found if kind == "stop" and pin == "vinp"]
    assert stops == [(False, pytest.approx(1e-12, rel=0.02))]


def test_conversion_charge_and_peak():
    columns = pins_run([(100.5, 101.5, "vinn", 0.1)])
    currents = stress.pin_currents(columns, OHMS)
    charge, pin, _ = stress.conversion_charge(columns, currents)
    assert charge == pytest.approx(2e-12, rel=0.02) and pin == "vinn"
    peak, pin, at = stress.peak_current(columns, currents)
    assert peak == pytest.approx(2e-3, rel=1e-6) and pin == "vinn"


def test_lowest_bottom_plate_in_both_orders():
    columns = pins_run([], end=10)
    columns[BOTP][50] = -0.3
    columns[BOTN][80] = -0.1
    assert stress.bottom_plate(columns)[:2] == (pytest.approx(-0.3), BOTP)
    columns[BOTP][50] = -0.05
    assert stress.bottom_plate(columns)[:2] == (pytest.approx(-0.1), BOTN)


def test_missing_pin_column_fails():
    columns = pins_run([], end=10)
    del columns["inn_source"]
    with pytest.raises(stress.StressFailed):
        stress.pin_currents(columns, OHMS)


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(stress, "INSTANCES", [("pair", "pair.sp", "x.", None, PORTS)])
    monkeypatch.setattr(stress, "ROOT", tmp_path)
    (tmp_path / "pair.sp").write_text(NETLIST)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.sp").write_text("RINP inp_source vinp 50\nRINN inn_source vinn 50\n")
    columns = pins_run([(145.5, 146.5, "vinp", 0.05)], end=260)
    columns[BOTN][10] = -0.05
    n = len(columns["time"])
    for name, value in (("in", 0.5), ("g", 0.0), ("out", 0.5), ("vdda", 1.8), ("x.gb", 1.8), ("x.top", 1.8)):
        columns[name] = [value] * n
    columns["out"][20] = 1.9
    names = list(columns)
    rows = ["\t".join(f"{columns[name][k]:.9e}" for name in names) for k in range(n)]
    (tmp_path / "stress.txt").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    assert stress.main(["stress.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "stress_v = 1.9000" in out and "well_v = 1.8000" in out
    assert "bot_min_v = -0.0500" in out
    assert "crowbar_fall_pc = 1.0" in out
    assert "crowbar_rise_pc = 0.0000" in out


def test_main_fails_without_data(tmp_path, capsys):
    assert stress.main(["stress.py", str(tmp_path)]) == 1
    assert "Error: stress" in capsys.readouterr().err
