"""Drift bench tests"""

import numpy as np
import pytest

import corner_runs
import drift

F_RING = 800e6


# ring frequency

def test_frequency_of_antiphase_sines():
    t = np.linspace(0.0, 60e-9, 24001)
    ph0 = 0.9 + 0.9 * np.sin(2 * np.pi * F_RING * t)
    ph4 = 1.8 - ph0
    assert drift.ring_frequency(t, ph0, ph4) == pytest.approx(F_RING, rel=1e-6)


def test_frequency_ignores_start_up():
    t = np.linspace(0.0, 60e-9, 24001)
    frequency = np.where(t < 20e-9, 400e6, F_RING)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(t))))
    ph0 = np.sin(phase)
    assert drift.ring_frequency(t, ph0, -ph0, settle=21e-9) == pytest.approx(F_RING, rel=1e-4)


def test_stopped_ring_is_rejected():
    t = np.linspace(0.0, 60e-9, 2401)
    with pytest.raises(ValueError):
        drift.ring_frequency(t, np.zeros_like(t), np.ones_like(t))


# band search

def bands(step, offset):
    calls = []

    def frequency_of(band):
        calls.append(band)
        return offset + step * band

    return frequency_of, calls


@pytest.mark.parametrize("step, offset, expected", [(68e6, 280e6, 8), (55e6, 250e6, 10), (90e6, 260e6, 6)])
def test_nearest_band(step, offset, expected):
    frequency_of, calls = bands(step, offset)
    band, seen = corner_runs.nearest_band(frequency_of, 800e6, 8, 8)
    assert band == expected
    assert len(calls) <= 4
    assert seen[band] == offset + step * band


def test_band_search_stops_at_the_top():
    frequency_of, _ = bands(10e6, 300e6)
    band, _ = corner_runs.nearest_band(frequency_of, 800e6, 8, 8)
    assert band == 15


def test_falling_bands_are_rejected():
    frequency_of, _ = bands(-50e6, 1500e6)
    with pytest.raises(RuntimeError):
        corner_runs.nearest_band(frequency_of, 800e6, 8, 8)


# header

def test_header_temperature_and_includes(tmp_path):
    text = "* corner\n.include models.spice\n.include /abs/fet.spice\n.temp 27\n.param vdd=1.8\n"
    result = corner_runs.corner_header(text, tmp_path, -40)
    assert ".temp -40" in result and ".temp 27" not in result
    assert f".include {tmp_path.resolve() / 'models.spice'}" in result
    assert ".include /abs/fet.spice" in result


def test_header_without_temperature_is_rejected(tmp_path):
    with pytest.raises(ValueError):
        corner_runs.corner_header("* corner\n.param vdd=1.8\n", tmp_path, 105)
