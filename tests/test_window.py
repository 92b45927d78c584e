"""Integral pump window measurement"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import window  # noqa: E402

STEP = 0.01
VMID = 0.9
VOLTS = [round(index * STEP, 2) for index in range(181)]


def write_sweep(path, up, down, volts=VOLTS, vmid=VMID):
    lines = [" v-sweep         up_a            down_a          vmid_v         "]
    for volt, source, sink in zip(volts, up, down):
        lines.append(f" {volt: .8e} {source: .8e} {sink: .8e} {vmid: .8e} ")
    path.write_text("\n".join(lines) + "\n")


def flat(code, scale=1.0, low=0.0, high=1.8):
    """Nominal current for the gear between low and high, a tenth of it outside."""
    current = window.nominal(code) * scale
    return [current if low <= volt <= high else current / 10 for volt in VOLTS]


def write_gears(folder, up_scale=1.0, down_scale=1.0, edges=None):
    """Eight gear sweeps, each with its own (low, high) good range from edges."""
    edges = edges or {}
    for code in range(window.GEARS):
        low, high = edges.get(code, (0.0, 1.8))
        write_sweep(folder / f"window_code{code}.dat", flat(code, up_scale, low, high),
                    flat(code, down_scale, low, high))
    return folder


def figures(text):
    pairs = [line.split(" = ") for line in text.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


# known answers

def test_edges_inside_the_sweep_are_measured(tmp_path):
    print("window: flat currents good from 0.35 to 1.42 V")
    write_gears(tmp_path, edges={code: (0.35, 1.42) for code in range(window.GEARS)})
    assert window.measure(tmp_path) == (0.35, 1.42, 0, 0, 1, 1)


def test_good_to_both_rails_is_flagged_as_sweep_end(tmp_path):
    print("window: flat currents good over the whole sweep")
    write_gears(tmp_path)
    assert window.measure(tmp_path) == (0.0, 1.8, 1, 1, 1, 1)


@pytest.mark.parametrize("narrow, wide", [(0, 7), (7, 0), (2, 5), (5, 2)])
def test_worst_gear_sets_each_edge(tmp_path, narrow, wide):
    print(f"window: x{2**narrow} closes at 0.48 and 1.25 V, x{2**wide} at 0.2 V and the sweep end")
    write_gears(tmp_path, edges={narrow: (0.48, 1.25), wide: (0.2, 1.8)})
    assert window.measure(tmp_path) == (0.48, 1.25, 0, 0, 2**narrow, 2**narrow)


@pytest.mark.parametrize("low_gear, high_gear", [(1, 6), (6, 1)])
def test_low_and_high_edges_from_different_gears(tmp_path, low_gear, high_gear):
    print(f"window: x{2**low_gear} closes low at 0.52 V, x{2**high_gear} closes high at 1.17 V")
    write_gears(tmp_path, edges={low_gear: (0.52, 1.8), high_gear: (0.0, 1.17)})
    assert window.measure(tmp_path) == (0.52, 1.17, 0, 0, 2**low_gear, 2**high_gear)


def test_sweep_end_and_edge_at_the_same_voltage_is_an_edge():
    results = {0: (0.0, 1.8, 1, 1), 1: (0.0, 1.8, 1, 1), 2: (0.3, 1.8, 0, 1)}
    assert window.worst(results) == (0.3, 1.8, 0, 1, 4, 1)
    results = {0: (0.3, 1.5, 1, 0), 1: (0.3, 1.5, 0, 0)}
    assert window.worst(results) == (0.3, 1.5, 0, 0, 1, 1)


# wrong currents

@pytest.mark.parametrize("up_scale, down_scale", [(-1, -1), (0.5, 0.5), (2, 2), (-1, 1), (1, -1)])
def test_wrong_sign_or_size_has_no_window(tmp_path, up_scale, down_scale):
    print(f"window: up x{up_scale}, down x{down_scale} of nominal")
    write_gears(tmp_path, up_scale, down_scale)
    with pytest.raises(window.WindowError, match="no window"):
        window.measure(tmp_path)


@pytest.mark.parametrize("up_scale, down_scale", [(1.0, 0.85), (0.85, 1.0)])
def test_up_and_down_apart_fail_in_both_orders(tmp_path, up_scale, down_scale):
    print(f"window: up x{up_scale}, down x{down_scale}")
    write_gears(tmp_path, up_scale, down_scale)
    with pytest.raises(window.WindowError, match="no window"):
        window.measure(tmp_path)


@pytest.mark.parametrize("up_scale, down_scale", [(1.0, 0.95), (0.95, 1.0)])
def test_up_and_down_close_pass_in_both_orders(tmp_path, up_scale, down_scale):
    write_gears(tmp_path, up_scale, down_scale)
    assert window.measure(tmp_path)[:2] == (0.0, 1.8)


def test_one_gear_reversed_fails(tmp_path):
    write_gears(tmp_path)
    up = [-current for current in flat(4)]
    write_sweep(tmp_path / "window_code4.dat", up, flat(4))
    with pytest.raises(window.WindowError, match="no window"):
        window.measure(tmp_path)


def test_window_must_hold_vmid(tmp_path):
    print("window: good only from 1.0 to 1.5 V, away from vmid")
    write_gears(tmp_path, edges={3: (1.0, 1.5)})
    with pytest.raises(window.WindowError, match="no window"):
        window.measure(tmp_path)


# unreadable input

@pytest.mark.parametrize("case", ["window_garbled.dat", "window_header.dat", "window_nan.dat",
                                  "window_short.dat", "window_falling.dat", "window_columns.dat"])
def test_bad_file_fails(tmp_path, case):
    print(f"window: {case} in place of the x1 sweep")
    write_gears(tmp_path)
    shutil.copy(CASES / case, tmp_path / "window_code0.dat")
    with pytest.raises(window.WindowError):
        window.measure(tmp_path)


def test_missing_gear_fails(tmp_path):
    write_gears(tmp_path)
    (tmp_path / "window_code5.dat").unlink()
    with pytest.raises(window.WindowError, match="missing"):
        window.measure(tmp_path)


def test_empty_file_fails(tmp_path):
    write_gears(tmp_path)
    (tmp_path / "window_code2.dat").write_text("")
    with pytest.raises(window.WindowError):
        window.measure(tmp_path)


# printed figures

def test_main_prints_figures(tmp_path, capsys):
    write_gears(tmp_path, edges={4: (0.41, 1.33)})
    assert window.main(["window.py", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed == {"window_low_v": 0.41, "window_high_v": 1.33, "window_low_at_sweep_end": 0,
                       "window_high_at_sweep_end": 0, "window_low_gear": 16, "window_high_gear": 16}


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    write_gears(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert window.main(["window.py"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["window_low_at_sweep_end"] == 1 and printed["window_high_at_sweep_end"] == 1


@pytest.mark.parametrize("up_scale", [-1, 0.5])
def test_main_fails_without_figures(tmp_path, capsys, up_scale):
    write_gears(tmp_path, up_scale, up_scale)
    assert window.main(["window.py", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_main_fails_on_missing_folder(tmp_path, capsys):
    assert window.main(["window.py", str(tmp_path / "absent")]) == 1
    assert figures(capsys.readouterr().out) == {}
