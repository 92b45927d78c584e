"""Kickback bench measurement tests"""

import subprocess
import sys

import numpy as np
import pytest

import corner_runs
import kickback

RING = 800e6
FS = 125e6


def ring_phases(shift_pp, stop=320e-9, steps=200, fs=FS):
    """Return t, ph0, ph4 of an 800 MHz ring whose edges move by shift_pp peak to peak at the fs rate."""
    print(f"ring at {RING / 1e6:g} MHz, edges moved {shift_pp * 1e12:g} ps pp at {fs / 1e6:g} MHz")
    t = np.arange(0.0, stop, 1 / RING / steps)
    phase = 2 * np.pi * RING * (t + shift_pp / 2 * np.cos(2 * np.pi * fs * t))
    return t, 0.9 + 0.9 * np.sin(phase), 0.9 - 0.9 * np.sin(phase)


def window_residual(t, ph0, ph4):
    edges = kickback.edge_times(t, ph0, ph4, kickback.SETTLE,
                                kickback.SETTLE + kickback.WINDOW_FS_CYCLES * kickback.FS_PERIOD)
    return kickback.grid_residual(edges)


# known answers

def test_known_modulation_gives_its_peak_to_peak():
    peak, period = window_residual(*ring_phases(10e-12))
    assert peak == pytest.approx(10e-12, rel=0.02)
    assert 1 / period == pytest.approx(RING, rel=1e-5)


def test_doubled_modulation_doubles_the_figure():
    small, _ = window_residual(*ring_phases(4e-12))
    large, _ = window_residual(*ring_phases(8e-12))
    assert small == pytest.approx(4e-12, rel=0.02)
    assert large / small == pytest.approx(2, rel=0.01)


def test_steady_ring_has_no_residual():
    peak, _ = window_residual(*ring_phases(0.0))
    assert peak < 0.05e-12


def test_edges_are_rising_crossings_of_ph0_minus_ph4():
    t, ph0, ph4 = ring_phases(0.0, stop=20e-9)
    edges = kickback.edge_times(t, ph0, ph4, 0.0)
    assert edges[0] == pytest.approx(1 / RING, abs=0.1e-12)
    swapped = kickback.edge_times(t, ph4, ph0, 0.0)
    assert swapped[0] == pytest.approx(0.5 / RING, abs=0.1e-12)


# garbled or missing input

def test_short_window_fails():
    t, ph0, ph4 = ring_phases(2e-12)
    edges = kickback.edge_times(t, ph0, ph4, 200e-9, 260e-9)
    with pytest.raises(ValueError, match="span"):
        kickback.grid_residual(edges)


def test_missing_edge_fails():
    t, ph0, ph4 = ring_phases(2e-12)
    edges = kickback.edge_times(t, ph0, ph4, 200e-9, 300e-9)
    with pytest.raises(ValueError, match="missing or doubled"):
        kickback.grid_residual(np.delete(edges, 30))


def test_no_edges_fail():
    t = np.linspace(0, 300e-9, 1000)
    flat = np.full_like(t, 0.9)
    edges = kickback.edge_times(t, flat, flat, 200e-9)
    with pytest.raises(ValueError):
        kickback.grid_residual(edges)


def test_value_that_is_not_finite_fails():
    t, ph0, ph4 = ring_phases(2e-12)
    ph0[5000] = np.nan
    with pytest.raises(ValueError, match="finite"):
        kickback.edge_times(t, ph0, ph4, 200e-9)


def test_time_out_of_order_fails():
    t, ph0, ph4 = ring_phases(2e-12)
    t[100], t[101] = t[101], t[100]
    with pytest.raises(ValueError):
        kickback.edge_times(t, ph0, ph4, 200e-9)


# band choice

@pytest.mark.parametrize("target, band", [(800e6, 7), (840e6, 8), (700e6, 6), (2e9, 15), (10e6, 0)])
def test_nearest_band(target, band):
    frequencies = {b: 320e6 + 68e6 * b for b in range(16)}
    print(f"target {target / 1e6:g} MHz")
    assert corner_runs.nearest_band(frequencies.__getitem__, target, kickback.FIRST_BAND, 16)[0] == band


def test_band_search_stops_after_its_runs():
    with pytest.raises(RuntimeError):
        corner_runs.nearest_band(lambda b: 320e6 + 68e6 * b, 800e6, kickback.FIRST_BAND, 2)


@pytest.mark.parametrize("first", [7, 8])
def test_band_search_from_a_next_band_takes_two_runs(first):
    frequencies = {b: 320e6 + 68e6 * b for b in range(16)}
    runs = []

    def probe(band):
        runs.append(band)
        return frequencies[band]

    band, _ = corner_runs.nearest_band(probe, 800e6, first, kickback.BAND_RUNS, stride=1)
    print(f"from band {first}: ran {runs}")
    assert band == 7
    assert sorted(runs) == [7, 8]


@pytest.mark.parametrize("first", [0, 3, 12, 15])
def test_band_search_in_steps_of_one_reaches_a_far_band(first):
    frequencies = {b: 320e6 + 68e6 * b for b in range(16)}
    band, seen = corner_runs.nearest_band(frequencies.__getitem__, 800e6, first, kickback.BAND_RUNS, stride=1)
    print(f"from band {first}: ran {sorted(seen)}")
    assert band == 7


@pytest.mark.parametrize("first, target, band", [(15, 3e9, 15), (0, 100e6, 0)])
def test_band_search_stops_at_the_end_of_the_range(first, target, band):
    frequencies = {b: 320e6 + 68e6 * b for b in range(16)}
    assert corner_runs.nearest_band(frequencies.__getitem__, target, first, 6, stride=1)[0] == band


@pytest.mark.parametrize("vdd, band", [(1.71, 12), (1.8, 9), (1.89, 7)])
def test_search_starts_from_the_band_of_the_supply(vdd, band):
    assert kickback.first_band(vdd) == band


def test_band_search_refuses_a_falling_band():
    with pytest.raises(RuntimeError, match="does not rise"):
        corner_runs.nearest_band(lambda b: 1.5e9 - 68e6 * b, 800e6, kickback.FIRST_BAND, kickback.BAND_RUNS)


# band probes

def ring_at(frequency, stop=kickback.PROBE_STOP, step=kickback.PROBE_STEP):
    """Return t, ph0, ph4 of a ring at frequency, sampled at the probe's step."""
    print(f"ring at {frequency / 1e6:g} MHz to {stop * 1e9:g} ns")
    t = np.arange(0.0, stop, step)
    phase = 2 * np.pi * frequency * t
    return t, 0.9 + 0.9 * np.sin(phase), 0.9 - 0.9 * np.sin(phase)


@pytest.mark.parametrize("frequency", [600e6, 785e6, 824e6])
def test_probe_reads_its_ring_frequency(frequency):
    t, ph0, ph4 = ring_at(frequency)
    measured = kickback.ring_frequency(t, ph0, ph4, kickback.PROBE_SETTLE, kickback.PROBE_CYCLES)
    assert measured == pytest.approx(frequency, rel=1e-4)


def test_probe_of_a_ring_too_slow_for_its_window_fails():
    t, ph0, ph4 = ring_at(400e6)
    with pytest.raises(ValueError, match="ring edges"):
        kickback.ring_frequency(t, ph0, ph4, kickback.PROBE_SETTLE, kickback.PROBE_CYCLES)


def test_judged_window_fits_the_run_and_opens_on_an_fs_cycle():
    cycles = kickback.SETTLE / kickback.FS_PERIOD
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    t, ph0, ph4 = ring_phases(3e-12, stop=kickback.SETTLE + kickback.WINDOW_FS_CYCLES * kickback.FS_PERIOD
                              + 1 / RING)
    peak, _ = window_residual(t, ph0, ph4)
    assert peak == pytest.approx(3e-12, rel=0.02)


# CPU report

def test_cpu_counts_the_runs_the_bench_waited_for():
    before = kickback.cpu_seconds()
    busy = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"
    subprocess.run([sys.executable, "-c", busy], check=True)
    spent = kickback.cpu_seconds() - before
    print(f"child spent {spent:.2f} s of CPU")
    assert 0.3 <= spent < 1.5


# sampler activity

def latch_outputs(t, decide_low):
    """Return outp and outn precharged high while fs is low, one falling in each evaluation."""
    evaluating = (t % 8e-9) < 4e-9
    outp = np.where(evaluating & decide_low, 0.0, 1.8)
    outn = np.where(evaluating & ~decide_low, 0.0, 1.8)
    return outp, outn


def test_sampler_activity_counts_fs_edges_and_decisions():
    t = np.linspace(0, 100e-9, 100001)
    fs = np.where((t % 8e-9) < 4e-9, 1.8, 0.0)
    outp, outn = latch_outputs(t, (t % 40e-9) < 20e-9)
    data = {"time": t, "v(fs)": fs, "v(xsampler.outp)": outp, "v(xsampler.outn)": outn}
    clocks, decisions = kickback.sampler_activity(data, 1.8, 15e-9, 85e-9)
    print(f"{clocks} fs edges, {decisions} decisions")
    assert clocks == 9
    assert decisions == 9


def test_sampler_activity_sees_a_held_latch():
    t = np.linspace(0, 100e-9, 100001)
    high = np.full_like(t, 1.8)
    data = {"time": t, "v(fs)": np.zeros_like(t), "v(xsampler.outp)": high, "v(xsampler.outn)": high}
    assert kickback.sampler_activity(data, 1.8, 10e-9, 90e-9) == (0, 0)


def test_sampler_activity_needs_its_vectors():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(KeyError):
        kickback.sampler_activity({"time": t, "v(fs)": t}, 1.8, 0, 1)
