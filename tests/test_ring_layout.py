"""Drawn ring tests: wire-loaded view, view swap and phase spacing"""

import importlib.util
from pathlib import Path

import pytest

import ring
import ring_phases

ROOT = Path(__file__).resolve().parent.parent
FLOORPLAN = ROOT / "blocks" / "hasp_ring" / "floorplan.md"

spec = importlib.util.spec_from_file_location("wire_loads", ROOT / "blocks" / "hasp_ring" / "wire_loads.py")
wire_loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_loads)

CELL = """* cell
.subckt hasp_ring vdda vss ph0 ph1
XM1 ph1 ph0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XM2 ph0 ph1 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2
.ends
"""


# wire-loaded view

def test_node_ranges_and_lists_expand():
    assert wire_loads.expand_nodes("ph0 to ph3") == ["ph0", "ph1", "ph2", "ph3"]
    assert wire_loads.expand_nodes("vtoi, vdump, vtoi_p") == ["vtoi", "vdump", "vtoi_p"]
    assert wire_loads.expand_nodes("vp0 to vp1, vn0 to vn1") == ["vp0", "vp1", "vn0", "vn1"]


@pytest.mark.parametrize("text", ["ph3 to ph0", "ph0 to vn3", "3ph", ""])
def test_garbled_nodes_fail(text):
    with pytest.raises(ValueError):
        wire_loads.expand_nodes(text)


def test_floorplan_table_gives_the_schematic_loads():
    loads = wire_loads.read_loads(FLOORPLAN.read_text())
    assert len(loads) == 37
    assert loads["ph5"] == pytest.approx(4e-15)
    assert loads["pctl"] == pytest.approx(10e-15)
    assert loads["vn7"] == pytest.approx(1e-15)
    assert loads["isum"] == pytest.approx(3e-15)
    assert sum(loads.values()) == pytest.approx(97e-15)


def test_unreadable_load_or_missing_table_fails():
    with pytest.raises(ValueError):
        wire_loads.read_loads("| Node | Route | Length | Cw |\n|---|---|---|---|\n| ph0 | x | 1 um | four |\n")
    with pytest.raises(ValueError):
        wire_loads.read_loads("no table here\n")
    with pytest.raises(ValueError):
        wire_loads.read_loads("| ph0 | a | 1 um | 1 fF |\n| ph0 | b | 1 um | 2 fF |\n")


def test_loads_go_inside_the_cell():
    text = wire_loads.add_loads(CELL, {"ph0": 4e-15, "ph1": 2.5e-15})
    body = text.split(".subckt")[1].split(".ends")[0]
    assert "Cw_ph0 ph0 vss 4f" in body
    assert "Cw_ph1 ph1 vss 2.5f" in body


def test_unknown_node_or_loaded_cell_fails():
    with pytest.raises(ValueError):
        wire_loads.add_loads(CELL, {"ph9": 1e-15})
    with pytest.raises(ValueError):
        wire_loads.add_loads(wire_loads.add_loads(CELL, {"ph0": 1e-15}), {"ph1": 1e-15})
    with pytest.raises(ValueError):
        wire_loads.add_loads(CELL.replace(".ends\n", ""), {"ph0": 1e-15})


# view swap in the ring bench

def test_view_replaces_only_the_ring():
    netlist = ".subckt hasp_bias a b\nR1 a b 1k\n.ends\n" + CELL + ".subckt hasp_outbuf a b\nR2 a b 2k\n.ends\n"
    view = CELL.replace("W=1", "W=7")
    swapped = ring.swap_cell(netlist, view)
    assert "W=7" in swapped and "W=1\n" not in swapped
    assert "R1 a b 1k" in swapped and "R2 a b 2k" in swapped


def test_view_without_the_ring_fails():
    with pytest.raises(ValueError):
        ring.swap_cell(CELL, ".subckt other a\n.ends\n")
    with pytest.raises(ValueError):
        ring.swap_cell(".subckt other a\n.ends\n", CELL)


# phase spacing of the ring alone

PERIOD = 1.25e-9


def crossings(shift_phase=None, shift=0.0, order=range(8)):
    times = {phase: 30e-9 + phase * PERIOD / 8 for phase in range(8)}
    if shift_phase is not None:
        times[shift_phase] += shift
    return [times[phase] for phase in order]


def test_even_crossings_give_zero():
    assert ring_phases.spacing_error_deg(crossings(), PERIOD) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [range(8), [5, 2, 7, 0, 3, 6, 1, 4]])
@pytest.mark.parametrize("shift", [10e-12, -10e-12])
def test_one_late_or_early_crossing_in_any_order(order, shift):
    # 10 ps of a 1.25 ns period is 2.88 degrees on both gaps beside it
    error = ring_phases.spacing_error_deg(crossings(3, shift, order), PERIOD)
    assert error == pytest.approx(2.88, rel=1e-6)


def test_larger_of_two_errors_wins_in_both_orders():
    first = crossings(2, 5e-12)
    first[6] += 12e-12
    second = list(reversed(first))
    assert ring_phases.spacing_error_deg(first, PERIOD) == pytest.approx(3.456, rel=1e-6)
    assert ring_phases.spacing_error_deg(second, PERIOD) == pytest.approx(3.456, rel=1e-6)


def test_crossings_a_period_apart_fold_onto_one_cycle():
    times = crossings()
    times[4] += PERIOD
    assert ring_phases.spacing_error_deg(times, PERIOD) == pytest.approx(0, abs=1e-6)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        ring_phases.spacing_error_deg([1e-9], PERIOD)
    with pytest.raises(ValueError):
        ring_phases.spacing_error_deg(crossings(), 0)
    with pytest.raises(ValueError):
        ring_phases.spacing_error_deg([1e-9, 1e-9, 2e-9], PERIOD)


def test_log_figures_and_missing_measure(tmp_path):
    lines = [f"cross{phase} = {time:.6e}" for phase, time in enumerate(crossings(1, 10e-12))]
    lines += [f"top_start = {10e-9:.6e}", f"top_end = {10e-9 + 20 * PERIOD:.6e}"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    result = __import__("subprocess").run(["python3", str(ROOT / "benches" / "ring_phases.py"), str(tmp_path)],
                                          capture_output=True, text=True)
    assert result.returncode == 0
    assert float(result.stdout.split("=")[1]) == pytest.approx(2.88, rel=1e-3)

    (tmp_path / "run.log").write_text("\n".join(lines[1:]) + "\n")
    result = __import__("subprocess").run(["python3", str(ROOT / "benches" / "ring_phases.py"), str(tmp_path)],
                                          capture_output=True, text=True)
    assert result.returncode != 0
    assert "cross0" in result.stderr


# band table of the datasheet

import plot_tuning  # noqa: E402


def band_log(scale=1.0, skip=None):
    lines = ["# ring: window 0.526 to 1.263 V"]
    for band in range(16):
        if band != skip:
            lines.append(f"# ring: band {band}: {100 * (band + 1) * scale:.2f} to {100 * (band + 1.5) * scale:.2f} MHz")
    return "\n".join(lines) + "\n"


def test_band_log_reads_window_and_every_band():
    window, bands = plot_tuning.read_bands(band_log())
    assert window == (0.526, 1.263)
    assert bands[0] == (100e6, 150e6) and bands[15] == (1600e6, 1650e6)


def test_band_log_missing_band_or_window_fails():
    with pytest.raises(ValueError):
        plot_tuning.read_bands(band_log(skip=7))
    with pytest.raises(ValueError):
        plot_tuning.read_bands(band_log().split("\n", 1)[1])


def test_band_table_takes_the_lower_ratio_of_both_ends():
    runs = {}
    for corner in plot_tuning.CORNERS:
        runs["ring_wired", corner] = plot_tuning.read_bands(band_log())
        runs["ring", corner] = plot_tuning.read_bands(band_log(0.8))
    # drawn bottom 0.8 and top 0.9 of the wire-loaded view: the table must print 0.800
    runs["ring", "slow"][1][3] = (400e6 * 0.8, 450e6 * 0.9)
    row = plot_tuning.band_table(runs).splitlines()[2 + 3]
    assert row.endswith("| 0.800 / 0.800 / 0.800 |")
    runs["ring", "slow"][1][3] = (400e6 * 0.9, 450e6 * 0.8)
    row = plot_tuning.band_table(runs).splitlines()[2 + 3]
    assert row.endswith("| 0.800 / 0.800 / 0.800 |")
