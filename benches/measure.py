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


def sampler_aperture(theta, bits, step=1e-3, max_gap=0.05):
    """Fit bit = [frac(theta + aperture) < duty] to sampled decisions.

    theta is the ring phase in cycles at each clock edge, measured from the
    rising crossing of the differential input; bits are the decisions.
    Returns (aperture, duty, errors), aperture in cycles in [0, 1).
    The phases must cover the cycle with no gap wider than max_gap, because a
    decision edge inside a gap could sit anywhere in it.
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
    ordered = np.sort(np.mod(theta, 1.0))
    gap = max(np.max(np.diff(ordered), initial=0.0), ordered[0] + 1.0 - ordered[-1])
    if gap > max_gap:
        raise ValueError(f"the phases leave a gap of {gap:.3f} cycle, so the aperture is undetermined")

    # count misfits over a grid of apertures and duties
    apertures = np.arange(0.0, 1.0, step)
    duties = np.arange(0.30, 0.701, step)
    shifted = np.mod(theta[None, :] + apertures[:, None], 1.0)
    misfits = np.array([np.sum((shifted < duty) != (bits[None, :] == 1), axis=1) for duty in duties])
    errors = misfits.min()

    # Take the circular middle of the apertures that fit best at any duty, so the rising boundary
    # is not pulled by a duty grid that misses the falling one, then the middle of the duties there.
    angles = 2 * np.pi * apertures[(misfits == errors).any(axis=0)]
    middle = np.mod(np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi), 1.0)
    column = misfits[:, int(np.argmin(np.abs(np.angle(np.exp(2j * np.pi * (apertures - middle))))))]
    fitting = duties[column == column.min()]
    return float(middle), float(np.mean(fitting)), int(errors)


def decision_edge(theta, bits, center, span, rising=True, max_gap=0.004):
    """Phase in cycles, near center, at which the decisions change: 0 below and 1 above for a rising
    edge, 1 below and 0 above for a falling one. Only decisions within span of center count; they
    must change exactly once, and the two decisions either side of the change must lie within
    max_gap of each other."""
    theta = np.asarray(theta, dtype=np.float64)
    bits = np.asarray(bits)
    if theta.shape != bits.shape or theta.ndim != 1:
        raise ValueError("phases and decisions must be 1-D and of equal length")
    if not np.all(np.isfinite(theta)) or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("phases must be finite and decisions 0 or 1")
    if not (np.isfinite(center) and 0 < span < 0.5 and max_gap > 0):
        raise ValueError("center must be finite, span inside (0, 0.5) and max_gap positive")
    offset = np.mod(theta - center + 0.5, 1.0) - 0.5
    near = np.abs(offset) <= span
    order = np.argsort(offset[near])
    x, b = offset[near][order], bits[near][order]
    expect = (0, 1) if rising else (1, 0)
    changes = np.flatnonzero(np.diff(b) != 0)
    if changes.size != 1 or (b[0], b[-1]) != expect:
        raise ValueError(f"the decisions near {center:.4f} cycle do not change once from {expect[0]} to {expect[1]}")
    k = changes[0]
    if x[k + 1] - x[k] > max_gap:
        raise ValueError(f"the decision edge lies in a gap of {x[k + 1] - x[k]:.4f} cycle")
    return float(np.mod(center + 0.5 * (x[k] + x[k + 1]), 1.0))


def high_time(t, v, level, start, end):
    """Return the time v spends at or above level within [start, end]."""
    t, v = _check_waveform(t, v)
    if not t[0] <= start < end <= t[-1]:
        raise ValueError(f"window [{start}, {end}] is not inside [{t[0]}, {t[-1]}]")
    rises, falls = _transitions(t, v, level)
    edges = sorted([(float(x), 1) for x in rises] + [(float(x), -1) for x in falls])
    high = np.interp(start, t, v) >= level
    total, since = 0.0, start
    for time, kind in edges:
        if time <= start:
            continue
        if time >= end:
            break
        if kind < 0 and high:
            total += time - since
        high = kind > 0
        since = time
    if high:
        total += end - since
    return total


def net_pulse(t, up, down, level, start, end):
    """Return UP high time minus DOWN high time within [start, end]."""
    return high_time(t, up, level, start, end) - high_time(t, down, level, start, end)


def excursion(t, v, start, end):
    """Return the largest change of v from its value at start within [start, end], with its sign."""
    t, v = _check_waveform(t, v)
    if not t[0] <= start < end <= t[-1]:
        raise ValueError(f"window [{start}, {end}] is not inside [{t[0]}, {t[-1]}]")
    inside = (t > start) & (t <= end)
    base = np.interp(start, t, v)
    change = np.concatenate((v[inside], [np.interp(end, t, v)])) - base
    return float(change[np.argmax(np.abs(change))])


def phase_errors(refs, feedbacks, sample_edges, ring_rises, period, aperture, alias_period, ref_period,
                 alias_sign=1, duty=0.5):
    """Phase error of each reference cycle of an alias-locked loop, ring late positive.

    The feedback edge nearest each reference edge came from the last sample edge before it. The
    ring phase that the sampler saw there, past its decision boundary, puts the alias edge back to
    where a continuous sampler would have made it; its distance from the last sample edge before the
    reference edge, in alias time, divided by the alias-to-ring period ratio, is the error.

    A negative alias (alias_sign -1) walks the sampled phase backwards, so its rising alias edge
    comes at the boundary duty past the aperture, and a late ring makes an early alias edge."""
    refs = np.asarray(refs, dtype=np.float64)
    feedbacks = np.asarray(feedbacks, dtype=np.float64)
    sample_edges = np.asarray(sample_edges, dtype=np.float64)
    ring_rises = np.asarray(ring_rises, dtype=np.float64)
    if not (period > 0 and alias_period > period and ref_period > 0):
        raise ValueError("periods must be positive and the alias slower than the ring")
    if not 0 <= aperture < 1:
        raise ValueError("aperture must be in [0, 1) of a cycle")
    if alias_sign not in (1, -1) or not 0 < duty < 1:
        raise ValueError("alias_sign must be 1 or -1 and duty inside (0, 1)")
    sample_period = np.median(np.diff(sample_edges)) if sample_edges.size > 1 else np.nan
    cycles = []
    for ref in refs:
        near = feedbacks[(feedbacks >= ref - ref_period / 2) & (feedbacks < ref + ref_period / 2)]
        cycle = {"ref": float(ref), "count": int(near.size), "feedback": None, "error": None, "place_ok": False}
        critical = sample_edges[sample_edges < ref]
        if near.size and critical.size:
            feedback = near[np.argmin(np.abs(near - ref))]
            cycle["feedback"] = float(feedback)
            cycle["place_ok"] = bool(abs(feedback - ref) < sample_period)
            source = sample_edges[sample_edges < feedback]
            last = ring_rises[ring_rises <= source[-1]] if source.size else ring_rises[:0]
            if last.size:
                seen = (source[-1] - last[-1]) / period + aperture
                theta = (seen if alias_sign > 0 else duty - seen) % 1.0
                if theta >= 0.5:
                    theta -= 1.0
                alias_edge = source[-1] - theta * alias_period
                cycle["error"] = float(alias_sign * (alias_edge - critical[-1]) * period / alias_period)
        cycles.append(cycle)
    return cycles


def fs_shift(error, aim, period, cycles):
    """Delay of the sample clock that moves a phase error to aim; the error falls as the clock is delayed."""
    if not (period > 0 and cycles >= 1):
        raise ValueError("period and cycles must be positive")
    if not (np.isfinite(error) and np.isfinite(aim)):
        raise ValueError("error and aim must be finite")
    return float((error - aim) % (cycles * period))


def next_vint(runs, slope, target, min_span):
    """vint for the next open-loop run from the runs so far, each (vint, measured frequency).

    When runs lie on both sides of target, with the highest vint below it under the lowest vint
    above it, it halves that bracket, because readings a few kHz apart step unevenly with vint and
    a secant between them can cycle. Otherwise it steps from the last run along the secant of the
    last two, or along slope when there is one run or their frequencies lie closer than min_span,
    where the secant is mostly noise."""
    runs = [tuple(map(float, run)) for run in runs]
    if not runs or not all(len(run) == 2 and np.isfinite(run).all() for run in runs):
        raise ValueError("need at least one finite open-loop run (vint, frequency)")
    if not (np.isfinite(slope) and slope > 0 and min_span >= 0):
        raise ValueError("slope must be positive and min_span not negative")
    below = [vint for vint, frequency in runs if frequency < target]
    above = [vint for vint, frequency in runs if frequency > target]
    if below and above and max(below) < min(above):
        return float((max(below) + min(above)) / 2)
    v2, f2 = runs[-1]
    if len(runs) > 1:
        v1, f1 = runs[-2]
        if v1 != v2 and abs(f2 - f1) >= min_span:
            secant = (f2 - f1) / (v2 - v1)
            if secant <= 0:
                raise ValueError("frequency does not rise with vint between the last two runs")
            slope = secant
    return float(v2 + (target - f2) / slope)


def windowed_frequency(edges, windows, min_edges=4):
    """Frequency of edges that a phase step may move between windows, from one period fitted to
    every window with an intercept of its own. windows holds (start, end) times."""
    edges = np.asarray(edges, dtype=np.float64)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be finite and increasing")
    if len(windows) < 1:
        raise ValueError("no window to fit")
    rows, times = [], []
    for index, (start, end) in enumerate(windows):
        if not end > start:
            raise ValueError(f"window {index} does not rise from {start!r} to {end!r}")
        inside = edges[(edges >= start) & (edges <= end)]
        if inside.size < min_edges:
            raise ValueError(f"window {index} holds {inside.size} edges, fewer than {min_edges}")
        period = np.median(np.diff(inside))
        if np.any(np.abs(np.diff(inside) / period - 1) > 0.2):
            raise ValueError(f"window {index} has a missed or doubled edge")
        for count, edge in enumerate(inside):
            row = np.zeros(len(windows) + 1)
            row[0], row[1 + index] = count, 1.0
            rows.append(row)
            times.append(edge - inside[0])
    solution = np.linalg.lstsq(np.array(rows), np.array(times), rcond=None)[0]
    return float(1.0 / solution[0])


def dither_pp(edge_times, period):
    """Return the peak-to-peak deviation of edge times from an ideal grid of the given period."""
    times = np.asarray(edge_times, dtype=np.float64)
    if times.ndim != 1 or times.size < 3 or not np.all(np.isfinite(times)):
        raise ValueError("dither needs at least 3 finite edge times")
    if np.any(np.diff(times) <= 0):
        raise ValueError("edge times must increase")
    return float(np.ptp(grid_error(times, period)))


def judge_check(cycles, min_after, deadband, min_pulse=0.5e-9):
    """Judge a short closed run started near lock, cycle by cycle.

    Each cycle holds count (feedback edges), place_ok, error (ring late positive), pulse (UP minus
    DOWN time) and proportional (signed excursion of vprop - vpref). It passes with one feedback edge
    a cycle in its place, pulses and proportional excursions that follow the error's sign until the
    pulses first reverse, an error that shrank by then, and at least min_after cycles from that reversal."""
    if not cycles:
        raise ValueError("no cycles to judge")
    for cycle in cycles:
        for key in ("count", "place_ok", "error", "pulse", "proportional"):
            if key not in cycle:
                raise ValueError(f"cycle lacks {key}")
    sign = lambda value, band: 0 if value is None or not np.isfinite(value) or abs(value) <= band else int(np.sign(value))
    count_ok = all(c["count"] == 1 and c["place_ok"] and c["error"] is not None for c in cycles)
    pulses = [sign(c["pulse"], min_pulse) for c in cycles]

    # first reversal of the pulses
    reversal = None
    if pulses[0] != 0:
        for index in range(1, len(cycles)):
            if pulses[index] == -pulses[0]:
                reversal = index
                break

    # sign before the reversal
    sign_ok = pulses[0] != 0 and reversal is not None
    for cycle, pulse in zip(cycles[:reversal], pulses[:reversal]):
        error = sign(cycle["error"], deadband)
        if pulse != pulses[0] or (error != 0 and error != pulse) or sign(cycle["proportional"], 0.0) != pulse:
            sign_ok = False
    if sign_ok:
        first, last = cycles[0]["error"], cycles[reversal]["error"]
        sign_ok = first is not None and last is not None and abs(last) < abs(first)

    after = len(cycles) - reversal if reversal is not None else 0
    return {"count_ok": count_ok, "sign_ok": sign_ok, "reversal": reversal, "after_reversal": after,
            "reversal_ok": after >= min_after, "passed": count_ok and sign_ok and after >= min_after}



def cycle_phase(edges, at, period):
    """Fraction of a period from the last edge before a time to that time."""
    edges = np.asarray(edges, dtype=np.float64)
    if not (period > 0 and np.isfinite(at)):
        raise ValueError("period must be positive and the time finite")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be finite and increasing")
    before = edges[edges <= at]
    if before.size == 0:
        raise ValueError("no edge before the time")
    return float((at - before[-1]) / period)
