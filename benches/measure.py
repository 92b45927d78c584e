"""Loop lock and power measurements"""

import os

import numpy as np


def _fail(path, message):
    raise ValueError(f"{path}: {message}")


def _header_lines(data, path):
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            _fail(path, "header ends before the data section")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        yield line, position


def read_raw(path):
    """Return the vectors of a one-plot real transient raw file, names lower-cased."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such raw file")
    with open(path, "rb") as handle:
        data = handle.read()

    # parse the header up to the data marker
    fields = {}
    names = []
    lines = _header_lines(data, path)
    for line, position in lines:
        if line.strip().lower() in ("binary:", "values:"):
            break
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            _fail(path, f"garbled header line {line!r}")
        key = key.strip().lower()
        if key == "variables":
            try:
                count = int(fields["no. variables"])
            except (KeyError, ValueError):
                _fail(path, "variable list without a valid 'No. Variables'")
            for index in range(count):
                line, position = next(lines)
                words = line.split()
                if len(words) < 3 or words[0] != str(index):
                    _fail(path, f"garbled variable line {line!r}")
                names.append(words[1].lower())
        else:
            fields[key] = value.strip()
    marker = line.strip().lower()

    # check the plot is a real transient
    if "complex" in fields.get("flags", "").lower():
        _fail(path, "complex plot, only real transients are read")
    if not names:
        _fail(path, "no variable section")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        _fail(path, "missing or garbled 'No. Variables' or 'No. Points'")
    if count != len(names) or points < 1:
        _fail(path, f"{count} variables and {points} points do not fit the file")
    if names[0] != "time":
        _fail(path, f"first variable is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        _fail(path, "repeated variable name")

    # read the values, point by point
    body = data[position:]
    if marker == "binary:":
        size = points * count * 8
        if len(body) < size:
            _fail(path, f"truncated, {len(body)} of {size} data bytes")
        if len(body) > size:
            _fail(path, "data after the first plot")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = body.split()
        if len(words) != points * (count + 1):
            _fail(path, f"{len(words)} values where {points * (count + 1)} belong")
        words = np.array(words).reshape(points, count + 1)
        try:
            indices = words[:, 0].astype(np.int64)
            table = words[:, 1:].astype(np.float64)
        except ValueError:
            _fail(path, "garbled value")
        if np.any(indices != np.arange(points)):
            _fail(path, "point indices out of order")

    return {name: table[:, column].astype(np.float64) for column, name in enumerate(names)}


def _check_waveform(t, v):
    t = np.asarray(t, dtype=np.float64)
    v = np.asarray(v, dtype=np.float64)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value arrays must be 1-D and of equal length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must be strictly increasing")
    return t, v


def _transitions(t, v, level):
    # treat a sample at the level as high, so rises and falls alternate
    high = v >= level
    change = np.flatnonzero(high[1:] != high[:-1])
    fraction = (level - v[change]) / (v[change + 1] - v[change])
    times = t[change] + fraction * (t[change + 1] - t[change])
    rising = high[change + 1]
    return times[rising], times[~rising]


def crossings(t, v, level, edge):
    """Return the times where v crosses level on the given edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _check_waveform(t, v)
    rises, falls = _transitions(t, v, level)
    return rises if edge == "rise" else falls


def pulses(t, v, level):
    """Return (start, end) of every high pulse that both starts and ends inside t."""
    t, v = _check_waveform(t, v)
    rises, falls = _transitions(t, v, level)

    # drop a pulse already high at the start
    if v[0] >= level:
        falls = falls[1:]

    return [(float(start), float(end)) for start, end in zip(rises, falls)]


def fit_grid(times):
    """Fit t_k = t0 + k period to consecutive edges; return (period, t0, residuals)."""
    times = np.asarray(times, dtype=np.float64)
    if times.ndim != 1 or times.size < 3:
        raise ValueError("fit_grid needs at least 3 edge times")

    # fit about the means to keep the sums well conditioned
    k = np.arange(times.size, dtype=np.float64)
    k_mean = k.mean()
    offset = times - times[0]
    offset_mean = offset.mean()
    period = np.sum((k - k_mean) * (offset - offset_mean)) / np.sum((k - k_mean) ** 2)
    t0 = times[0] + offset_mean - period * k_mean

    residuals = offset - (offset_mean + period * (k - k_mean))
    return float(period), float(t0), residuals


def grid_error(times, period):
    """Return edge errors against a grid of the given period, mean removed."""
    times = np.asarray(times, dtype=np.float64)
    if times.ndim != 1 or times.size < 1:
        raise ValueError("grid_error needs at least one edge time")
    if not period > 0:
        raise ValueError("period must be positive")
    error = (times - times[0]) - period * np.arange(times.size)
    return error - error.mean()


def judge_lock(edge_times, pulse_widths, f_target, ppm=50, max_pulse=8e-9, max_residual=25e-12):
    """Judge lock over the window from ring rising edges and detector pulse widths."""
    if not f_target > 0:
        raise ValueError("f_target must be positive")
    period, _, residuals = fit_grid(edge_times)
    widths = np.asarray(pulse_widths, dtype=np.float64)

    # measure each criterion
    freq_hz = 1.0 / period
    freq_ppm = (freq_hz - f_target) / f_target * 1e6
    max_pulse_s = float(widths.max()) if widths.size else 0.0
    max_residual_s = float(np.abs(residuals).max())
    dither_pp_s = float(np.ptp(grid_error(edge_times, 1.0 / f_target)))

    # compare so that a NaN fails
    locked = (max_pulse_s <= max_pulse
              and abs(freq_ppm) <= ppm
              and max_residual_s <= max_residual)

    return {
        "locked": 1 if locked else 0,
        "freq_hz": float(freq_hz),
        "freq_ppm": float(freq_ppm),
        "max_pulse_s": max_pulse_s,
        "max_residual_s": max_residual_s,
        "dither_pp_s": dither_pp_s,
    }


def mean_power(t, v, i, t0, t1):
    """Return the mean of v*i over [t0, t1]; i is the current the supply delivers.

    Pass -i(vsource) for an ngspice voltage source, whose branch current is
    negative while it delivers power.
    """
    t, v = _check_waveform(t, v)
    i = np.asarray(i, dtype=np.float64)
    if i.shape != t.shape:
        raise ValueError("current and time arrays must be of equal length")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window [{t0}, {t1}] is not inside [{t[0]}, {t[-1]}]")

    # cut the power waveform to the window
    power = v * i
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))

    # integrate by trapezoids
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(energy / (t1 - t0))


def settle_time(cycle_times, cycle_errors, band):
    """Return the first cycle time from which every |error| stays within band, or None."""
    cycle_times = np.asarray(cycle_times, dtype=np.float64)
    cycle_errors = np.asarray(cycle_errors, dtype=np.float64)
    if cycle_times.shape != cycle_errors.shape or cycle_times.ndim != 1:
        raise ValueError("cycle times and errors must be 1-D and of equal length")

    # find the last cycle outside the band, NaN included
    outside = np.flatnonzero(~(np.abs(cycle_errors) <= band))
    if outside.size == 0:
        return float(cycle_times[0]) if cycle_times.size else None
    last = outside[-1]
    if last == cycle_times.size - 1:
        return None
    return float(cycle_times[last + 1])


def sampler_aperture(theta, bits, step=1e-3):
    """Fit bit = [frac(theta + aperture) < duty] to sampled decisions.

    theta is the ring phase in cycles at each clock edge, measured from the
    rising crossing of the differential input; bits are the decisions.
    Returns (aperture, duty, errors), aperture in cycles in [0, 1).
    """
    theta = np.asarray(theta, dtype=np.float64)
    bits = np.asarray(bits)
    if theta.shape != bits.shape or theta.ndim != 1:
        raise ValueError("phases and decisions must be 1-D and of equal length")
    if theta.size < 8:
        raise ValueError("too few decisions to fit an aperture")
    if not np.all(np.isfinite(theta)) or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("phases must be finite and decisions 0 or 1")
    if bits.min() == bits.max():
        raise ValueError("decisions never change, so the aperture is unknown")

    # count misfits over a grid of apertures and duties
    apertures = np.arange(0.0, 1.0, step)
    best = None
    for duty in np.arange(0.30, 0.701, 0.005):
        shifted = np.mod(theta[None, :] + apertures[:, None], 1.0)
        misfits = np.sum((shifted < duty) != (bits[None, :] == 1), axis=1)
        if best is None or misfits.min() < best[0]:
            best = (misfits.min(), duty, misfits)
    errors, duty, misfits = best

    # take the circular middle of the best apertures
    angles = 2 * np.pi * apertures[misfits == errors]
    middle = np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi)
    return float(np.mod(middle, 1.0)), float(duty), int(errors)
