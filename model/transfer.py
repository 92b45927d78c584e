"""HASP sampled loop transfer"""

import math

import numpy as np

from model.loop import FREF_HZ, PULSE_S

# gain of a bang-bang detector under Gaussian jitter, per second of error
DETECTOR_GAIN = math.sqrt(2 / math.pi)
SEARCH_POINTS = 4000


def integral_step_s(params, f_target):
    """Phase, in seconds at the target, that one x1 4 ns integral pulse adds over a reference period."""
    current = 0.5 * (params.i_up_a + params.i_dn_a)
    frequency_step = current * PULSE_S / params.c_int_f * params.kvco_i_hz_per_v
    return frequency_step / FREF_HZ / f_target


def gains(params, f_target):
    """(Kp, Ki) of the sampled loop at x1 with the detector linearised at sigma_d."""
    if not f_target > 0:
        raise ValueError("f_target must be positive")
    kp = DETECTOR_GAIN * params.step_p_s / params.sigma_d_s
    ki = DETECTOR_GAIN * integral_step_s(params, f_target) / params.sigma_d_s
    return kp, ki


def closed_loop(kp, ki, frequencies):
    """H = L/(1 + L) with L(z) = [Kp + Ki z/(z - 1)]/(z - 1), z on the unit circle at fref."""
    f = np.asarray(frequencies, dtype=float)
    z = np.exp(2j * np.pi * f / FREF_HZ)
    loop = (kp + ki * z / (z - 1)) / (z - 1)
    return loop / (1 + loop)


def jtf(params, f_target, frequencies):
    return closed_loop(*gains(params, f_target), frequencies)


def _magnitude_db(kp, ki, f):
    return 20 * np.log10(np.abs(closed_loop(kp, ki, f)))


def bandwidth_hz(params, f_target):
    """Lowest frequency where |H| falls to -3 dB, searched up to fref/2."""
    kp, ki = gains(params, f_target)
    grid = np.linspace(FREF_HZ / 2 / SEARCH_POINTS, FREF_HZ / 2, SEARCH_POINTS)
    below = np.flatnonzero(_magnitude_db(kp, ki, grid) < -3.0)
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"|H| does not cross -3 dB inside fref/2 (Kp {kp:.4g}, Ki {ki:.4g})")

    # bisect between the last grid point above and the first below
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _magnitude_db(kp, ki, middle) < -3.0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def peaking_db(params, f_target):
    kp, ki = gains(params, f_target)
    grid = np.linspace(FREF_HZ / 2 / SEARCH_POINTS, FREF_HZ / 2, SEARCH_POINTS)
    peak = float(np.max(_magnitude_db(kp, ki, grid)))
    return max(peak, 0.0)
