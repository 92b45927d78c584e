"""Loop measurement tests"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure

CASES = Path(__file__).resolve().parent / "cases"
F_RING = 800e6
N_EDGES = 512
BLOCK = np.array([1.0, -1.0, -1.0, 1.0])
SPIKE = np.array([-0.5, 1.0, -0.5])


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    """Folder with rc_ascii.dat and rc_binary.dat, written by ngspice from rc_pulse.cir."""
    folder = tmp_path_factory.mktemp("rc_pulse")
    shutil.copy(CASES / "rc_pulse.cir", folder)
    print(f"running ngspice on rc_pulse.cir in {folder}")
    result = subprocess.run(["ngspice", "-b", "rc_pulse.cir"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("rc_ascii.dat", "rc_binary.dat"):
        assert (folder / name).is_file(), f"ngspice wrote no {name}"
    return folder


def jittered_grid(start, stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * (stop - start) / step))
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def ring_edges(frequency=F_RING, t0=3.1e-7, deviation=None):
    edges = t0 + np.arange(N_EDGES) / frequency
    if deviation is not None:
        edges = edges + deviation
    return edges


def spikes(first, last):
    # a spike of this shape is orthogonal to both offset and slope, so it stays in the residuals
    deviation = np.zeros(N_EDGES)
    deviation[:3] = first * SPIKE
    deviation[-3:] = last * SPIKE
    return deviation


# crossings

def test_crossings_of_sine_at_zero():
    t = jittered_grid(0.1e-9, 9.9e-9, 0.5e-12)
    v = np.sin(2 * np.pi * F_RING * t)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    assert np.allclose(rises, np.arange(1, 8) / F_RING, rtol=0, atol=1e-15)
    assert np.allclose(falls, (np.arange(0, 8) + 0.5) / F_RING, rtol=0, atol=1e-15)


def test_crossings_of_sine_above_zero():
    t = jittered_grid(0.1e-9, 9.9e-9, 0.5e-12)
    v = np.sin(2 * np.pi * F_RING * t)
    rises = measure.crossings(t, v, 0.5, "rise")
    falls = measure.crossings(t, v, 0.5, "fall")
    assert np.allclose(rises, (np.arange(0, 8) + 1 / 12) / F_RING, rtol=0, atol=1e-15)
    assert np.allclose(falls, (np.arange(0, 8) + 5 / 12) / F_RING, rtol=0, atol=1e-15)


def test_crossings_interpolate_a_triangle_exactly():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise").tolist() == [0.25, 2.25]
    assert measure.crossings(t, v, 0.5, "fall").tolist() == [1.75, 3.75]


def test_crossings_count_a_sample_on_the_level_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert measure.crossings(t, v, 1.0, "rise").tolist() == [1.0]
    assert measure.crossings(t, v, 1.0, "fall").tolist() == [3.0]


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "fall"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "both"),
])
def test_crossings_reject_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, edge)


# pulses

def pulse_train(starts, widths, high=1.8, edge=100e-12, stop=20e-9, start_high=False):
    t = [0.0]
    v = [high if start_high else 0.0]
    for start, width in zip(starts, widths):
        t += [start, start + edge, start + width, start + width + edge]
        v += [0.0, high, high, 0.0]
    t.append(stop)
    v.append(v[-1])
    return np.array(t), np.array(v)


def test_pulses_measure_known_widths():
    starts = [1e-9, 5e-9, 10e-9]
    widths = [1e-9, 2e-9, 3e-9]
    t, v = pulse_train(starts, widths)
    found = measure.pulses(t, v, 0.9)
    assert len(found) == 3
    for (begin, end), start, width in zip(found, starts, widths):
        assert begin == pytest.approx(start + 50e-12, abs=1e-18)
        assert end - begin == pytest.approx(width, abs=1e-18)


def test_pulses_skip_open_ends():
    t = np.array([0.0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 5e-9, 5.1e-9, 8e-9, 8.1e-9, 9e-9])
    v = np.array([1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    found = measure.pulses(t, v, 0.9)
    assert found == [pytest.approx((3.05e-9, 5.05e-9), abs=1e-18)]


def test_pulses_ignore_a_runt():
    t, v = pulse_train([1e-9, 5e-9], [1e-9, 1e-9])
    v[2:4] = 0.6
    found = measure.pulses(t, v, 0.9)
    assert found == [pytest.approx((5.05e-9, 6.05e-9), abs=1e-18)]


# fit_grid and grid_error

def test_fit_grid_recovers_period_and_offset():
    deviation = np.tile(BLOCK, 25) * 3e-12
    times = 0.3e-9 + np.arange(100) * 1.25e-9 + deviation
    period, t0, residuals = measure.fit_grid(times)
    assert period == pytest.approx(1.25e-9, abs=1e-21)
    assert t0 == pytest.approx(0.3e-9, abs=1e-19)
    assert np.allclose(residuals, deviation, rtol=0, atol=1e-19)


def test_fit_grid_needs_three_edges():
    with pytest.raises(ValueError):
        measure.fit_grid([1e-9, 2e-9])


def test_grid_error_shows_a_slow_edge_ramp():
    times = 5e-9 + np.arange(11) * 1.01e-9
    error = measure.grid_error(times, 1e-9)
    expected = (np.arange(11) - 5) * 0.01e-9
    assert np.allclose(error, expected, rtol=0, atol=1e-20)


def test_grid_error_removes_the_offset():
    deviation = np.array([2e-12, -1e-12, 4e-12, -5e-12])
    times = 7.7e-9 + np.arange(4) * 1.25e-9 + deviation
    error = measure.grid_error(times, 1.25e-9)
    assert np.allclose(error, deviation - deviation.mean(), rtol=0, atol=1e-20)


# judge_lock

@pytest.mark.parametrize("widths", [[0.6e-9, 0.2e-9, 0.3e-9], [0.2e-9, 0.3e-9, 0.6e-9]])
def test_judge_lock_passes_a_clean_lock(widths):
    result = measure.judge_lock(ring_edges(deviation=spikes(5e-12, 10e-12)), widths, F_RING)
    assert result["locked"] == 1
    assert result["freq_hz"] == pytest.approx(F_RING, abs=1e-3)
    assert abs(result["freq_ppm"]) < 1e-9
    assert result["max_pulse_s"] == 0.6e-9
    assert result["max_residual_s"] == pytest.approx(10e-12, abs=1e-18)
    assert result["dither_pp_s"] == pytest.approx(15e-12, abs=1e-18)


@pytest.mark.parametrize("widths", [[9e-9, 0.2e-9, 0.3e-9], [0.2e-9, 0.3e-9, 9e-9]])
def test_judge_lock_fails_a_wide_pulse(widths):
    result = measure.judge_lock(ring_edges(), widths, F_RING)
    assert result["locked"] == 0
    assert result["max_pulse_s"] == 9e-9


def test_judge_lock_accepts_a_pulse_at_the_limit():
    assert measure.judge_lock(ring_edges(), [8e-9], F_RING)["locked"] == 1


@pytest.mark.parametrize("offset_ppm", [60.0, -60.0])
def test_judge_lock_fails_a_frequency_offset(offset_ppm):
    frequency = F_RING * (1 + offset_ppm * 1e-6)
    result = measure.judge_lock(ring_edges(frequency), [0.2e-9], F_RING)
    assert result["locked"] == 0
    assert result["freq_ppm"] == pytest.approx(offset_ppm, abs=1e-6)
    assert result["dither_pp_s"] == pytest.approx((N_EDGES - 1) * abs(1 / frequency - 1 / F_RING), abs=1e-18)


@pytest.mark.parametrize("offset_ppm", [40.0, -40.0])
def test_judge_lock_passes_a_small_frequency_offset(offset_ppm):
    frequency = F_RING * (1 + offset_ppm * 1e-6)
    result = measure.judge_lock(ring_edges(frequency), [0.2e-9], F_RING)
    assert result["locked"] == 1
    assert result["freq_ppm"] == pytest.approx(offset_ppm, abs=1e-6)


@pytest.mark.parametrize("first, last", [(40e-12, 30e-12), (30e-12, 40e-12), (-40e-12, 30e-12), (30e-12, -40e-12)])
def test_judge_lock_fails_a_large_residual(first, last):
    result = measure.judge_lock(ring_edges(deviation=spikes(first, last)), [0.2e-9], F_RING)
    assert result["locked"] == 0
    assert result["max_residual_s"] == pytest.approx(40e-12, abs=1e-18)
    assert abs(result["freq_ppm"]) < 1e-6


def test_judge_lock_without_pulses_reports_zero_width():
    result = measure.judge_lock(ring_edges(), [], F_RING)
    assert result["max_pulse_s"] == 0.0
    assert result["locked"] == 1


# mean_power

def test_mean_power_of_a_constant():
    t = jittered_grid(0.0, 100e-9, 1e-9)
    v = np.full_like(t, 1.8)
    i = np.full_like(t, 2e-3)
    assert measure.mean_power(t, v, i, 10.3e-9, 77.7e-9) == pytest.approx(3.6e-3, rel=1e-12)


@pytest.mark.parametrize("phase", [np.pi / 3, 2 * np.pi / 3])
def test_mean_power_of_a_sine_product(phase):
    omega = 2 * np.pi * 125e6
    t = jittered_grid(0.0, 100e-9, 8e-12)
    v = 1.8 + 0.1 * np.sin(omega * t)
    i = 1e-3 + 2e-4 * np.sin(omega * t + phase)
    start = 3.3e-9
    expected = 1.8e-3 + 0.5 * 0.1 * 2e-4 * np.cos(phase)
    assert measure.mean_power(t, v, i, start, start + 10 / 125e6) == pytest.approx(expected, abs=1e-11)


def test_mean_power_is_positive_for_a_delivering_source(waves):
    wave = measure.read_raw(waves / "rc_binary.dat")
    power = measure.mean_power(wave["time"], wave["v(in)"], -wave["i(vin)"], 0.0, 8e-9)
    assert power > 0


@pytest.mark.parametrize("t0, t1", [(-1e-9, 5e-9), (5e-9, 101e-9), (6e-9, 5e-9)])
def test_mean_power_rejects_a_window_outside(t0, t1):
    t = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(ValueError):
        measure.mean_power(t, np.ones_like(t), np.ones_like(t), t0, t1)


# settle_time

CYCLES = np.arange(8) * 40e-9


@pytest.mark.parametrize("errors, expected", [
    ([5.0, 3.0, -2.0, 0.5, -0.2, 0.1, 0.05, 0.0], CYCLES[3]),
    ([5.0, 0.5, 0.2, -1.5, 0.1, 0.1, -0.1, 0.0], CYCLES[4]),
    ([0.5, 0.5, 0.2, 0.1, 0.1, 0.1, -0.1, 1.5], None),
    ([0.5, 0.5, 0.2, 0.1, 0.1, 0.1, -0.1, 0.0], CYCLES[0]),
    ([2.0, -1.0, 1.0, 0.1, 0.1, 0.1, -0.1, 0.0], CYCLES[1]),
])
def test_settle_time(errors, expected):
    assert measure.settle_time(CYCLES, errors, 1.0) == expected


def test_settle_time_rejects_unequal_lengths():
    with pytest.raises(ValueError):
        measure.settle_time(CYCLES, [0.0, 0.0], 1.0)


# read_raw

def rc_exact(t):
    tau, start, rise = 1e-9, 1e-9, 0.1e-9
    x = np.clip(t - start, 0.0, None)
    ramp = (x - tau * (1 - np.exp(-x / tau))) / rise
    flat = 1 - tau / rise * (np.exp(rise / tau) - 1) * np.exp(-x / tau)
    return np.where(t <= start + rise, ramp, flat)


def test_read_raw_binary_rc_pulse(waves):
    wave = measure.read_raw(waves / "rc_binary.dat")
    assert list(wave) == ["time", "v(in)", "v(out)", "i(vin)"]
    assert all(values.dtype == np.float64 and values.size == 101 for values in wave.values())
    t = wave["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(8e-9, abs=1e-21)
    charging = t <= 4.1e-9
    assert np.allclose(wave["v(out)"][charging], rc_exact(t[charging]), rtol=0, atol=1e-3)
    branch = -(wave["v(in)"] - wave["v(out)"]) / 1e3
    assert np.allclose(wave["i(vin)"], branch, rtol=0, atol=1e-15)


def test_read_raw_ascii_matches_binary(waves):
    binary = measure.read_raw(waves / "rc_binary.dat")
    ascii = measure.read_raw(waves / "rc_ascii.dat")
    assert list(ascii) == list(binary)
    for name in binary:
        assert np.allclose(ascii[name], binary[name], rtol=1e-14, atol=1e-30)


def test_read_raw_lowers_names(tmp_path, waves):
    text = (waves / "rc_ascii.dat").read_bytes().replace(b"\tv(out)\t", b"\tV(OUT)\t")
    path = tmp_path / "upper.raw"
    path.write_bytes(text)
    assert "v(out)" in measure.read_raw(path)


def test_read_raw_missing_file(tmp_path):
    with pytest.raises((ValueError, FileNotFoundError)):
        measure.read_raw(tmp_path / "none.raw")


def edited(tmp_path, waves, name, edit):
    path = tmp_path / ("edited_" + name)
    path.write_bytes(edit((waves / name).read_bytes()))
    return path


@pytest.mark.parametrize("name, edit", [
    ("rc_binary.dat", lambda data: data[:-100]),
    ("rc_binary.dat", lambda data: data[:150]),
    ("rc_binary.dat", lambda data: data + data),
    ("rc_ascii.dat", lambda data: data[:-300]),
    ("rc_binary.dat", lambda data: b""),
], ids=["binary-data", "binary-header", "second-plot", "ascii-data", "empty"])
def test_read_raw_rejects_a_truncated_file(tmp_path, waves, name, edit):
    with pytest.raises(ValueError):
        measure.read_raw(edited(tmp_path, waves, name, edit))


@pytest.mark.parametrize("name, old, new", [
    ("rc_binary.dat", b"No. Points: 101", b"No. Points: many"),
    ("rc_binary.dat", b"No. Variables: 4", b"No. Variables: 3"),
    ("rc_binary.dat", b"Plotname: Transient", b"Plotname Transient"),
    ("rc_binary.dat", b"\t2\tv(out)", b"\tx\tv(out)"),
    ("rc_binary.dat", b"\t1\tv(in)", b"\t1\tv(out)"),
    ("rc_ascii.dat", b"\t1.000000000000000e+00\n", b"\t1.0O0000000000000e+00\n"),
    ("rc_binary.dat", b"Flags: real", b"Flags: complex"),
], ids=["points", "variables", "colon", "index", "repeated", "value", "complex"])
def test_read_raw_rejects_a_garbled_file(tmp_path, waves, name, old, new):
    path = edited(tmp_path, waves, name, lambda data: data.replace(old, new, 1))
    assert path.read_bytes() != (waves / name).read_bytes()
    with pytest.raises(ValueError):
        measure.read_raw(path)


def test_read_raw_rejects_a_missing_variable_section(tmp_path, waves):
    def cut(data):
        start = data.index(b"Variables:\n")
        return data[:start] + data[data.index(b"Binary:\n"):]
    with pytest.raises(ValueError):
        measure.read_raw(edited(tmp_path, waves, "rc_binary.dat", cut))


# sampler_aperture

@pytest.mark.parametrize("aperture", [0.12, 0.88, 0.5])
def test_sampler_aperture_recovers_a_known_offset(aperture):
    generator = np.random.default_rng(7)
    theta = generator.uniform(0, 1, 400)
    bits = (np.mod(theta + aperture, 1.0) < 0.5).astype(int)
    found, duty, errors = measure.sampler_aperture(theta, bits)
    assert errors == 0
    assert abs(np.angle(np.exp(2j * np.pi * (found - aperture)))) / (2 * np.pi) < 0.005
    assert abs(duty - 0.5) < 0.01


def test_sampler_aperture_finds_an_unequal_duty():
    generator = np.random.default_rng(11)
    theta = generator.uniform(0, 1, 400)
    bits = (np.mod(theta + 0.2, 1.0) < 0.45).astype(int)
    found, duty, _ = measure.sampler_aperture(theta, bits)
    assert abs(found - 0.2) < 0.005
    assert abs(duty - 0.45) < 0.006


def test_sampler_aperture_tells_the_sign_of_the_offset():
    generator = np.random.default_rng(3)
    theta = generator.uniform(0, 1, 300)
    late = measure.sampler_aperture(theta, (np.mod(theta + 0.1, 1.0) < 0.5).astype(int))[0]
    early = measure.sampler_aperture(theta, (np.mod(theta - 0.1, 1.0) < 0.5).astype(int))[0]
    assert abs(late - 0.1) < 0.005
    assert abs(early - 0.9) < 0.005


def test_sampler_aperture_refuses_phases_with_gaps():
    # five clusters 0.05 cycle wide, as a ring detuned too little leaves them: every duty from
    # 0.30 to 0.45 fits with no misfit, so the aperture is not known
    theta = np.concatenate([np.linspace(0.127, 0.176, 13) + 0.2 * k for k in range(5)]) % 1.0
    bits = (np.mod(theta + 0.62, 1.0) < 0.4).astype(int)
    with pytest.raises(ValueError, match="gap"):
        measure.sampler_aperture(theta, bits)
    filled = np.linspace(0, 1, 200, endpoint=False)
    found, _, _ = measure.sampler_aperture(filled, (np.mod(filled + 0.62, 1.0) < 0.4).astype(int))
    assert abs(found - 0.62) < 0.01


@pytest.mark.parametrize("theta, bits", [
    (np.linspace(0, 1, 20), np.ones(20, dtype=int)),
    (np.linspace(0, 1, 20), np.arange(20) % 3),
    (np.linspace(0, 1, 20), np.zeros(19, dtype=int)),
    (np.array([0.1, np.nan] * 10), np.array([0, 1] * 10)),
    (np.linspace(0, 1, 4), np.array([0, 1, 0, 1])),
])
def test_sampler_aperture_rejects_bad_input(theta, bits):
    with pytest.raises(ValueError):
        measure.sampler_aperture(theta, bits)


@pytest.mark.parametrize("at, expected", [(60e-9, 0.5), (44e-9, 0.1), (76e-9, 0.9), (40e-9, 0.0)])
def test_cycle_phase_known_answer(at, expected):
    assert measure.cycle_phase([0.0, 40e-9, 80e-9], at, 40e-9) == pytest.approx(expected)


@pytest.mark.parametrize("edges, at, period", [
    ([10e-9, 50e-9], 5e-9, 40e-9),
    ([50e-9, 10e-9], 60e-9, 40e-9),
    ([10e-9, np.nan], 60e-9, 40e-9),
    ([10e-9, 50e-9], 60e-9, 0.0),
    ([10e-9, 50e-9], np.nan, 40e-9),
])
def test_cycle_phase_rejects_bad_input(edges, at, period):
    with pytest.raises(ValueError):
        measure.cycle_phase(edges, at, period)


# decision_edge

def walked(edge, duty=0.47, step=0.002, count=40, start=-0.0403):
    theta = np.mod(edge + start + step * np.arange(count), 1.0)
    bits = (np.mod(theta - edge, 1.0) < duty).astype(int)
    return theta, bits


@pytest.mark.parametrize("edge", [0.021, 0.5, 0.993])
def test_decision_edge_rising_known_answer(edge):
    theta, bits = walked(edge)
    found = measure.decision_edge(theta, bits, edge + 0.01, 0.045)
    assert abs(np.mod(found - edge + 0.5, 1.0) - 0.5) <= 0.001


def test_decision_edge_falling_known_answer():
    # the falling edge is duty after the rising one
    theta, bits = walked(0.3 + 0.47)
    theta = np.mod(theta, 1.0)
    bits = (np.mod(theta - 0.3, 1.0) < 0.47).astype(int)
    found = measure.decision_edge(theta, bits, 0.765, 0.045, rising=False)
    assert found == pytest.approx(0.77, abs=0.001)
    with pytest.raises(ValueError):
        measure.decision_edge(theta, bits, 0.765, 0.045, rising=True)


def test_decision_edge_refuses_a_gap_or_a_second_change():
    theta, bits = walked(0.2, step=0.01)
    with pytest.raises(ValueError):
        measure.decision_edge(theta, bits, 0.2, 0.045, max_gap=0.004)
    theta, bits = walked(0.2)
    bits[5] = 1
    with pytest.raises(ValueError):
        measure.decision_edge(theta, bits, 0.2, 0.045)


@pytest.mark.parametrize("theta, bits", [([0.1, 0.2], [0, 1, 1]), ([0.1, np.nan], [0, 1]), ([0.1, 0.2], [0, 2])])
def test_decision_edge_rejects_bad_input(theta, bits):
    with pytest.raises(ValueError):
        measure.decision_edge(theta, bits, 0.15, 0.045)
