"""Logic bench figures"""

import math

FIRST_CODE_MHZ = 575.0
CODE_STEP_MHZ = 25.0
REFUSED_CODES = (2, 7, 10, 11, 12, 13, 14, 15)
VERDICTS = ("pass", "fail")


def target_hz(code):
    """Return the ring frequency of target code k."""
    if code in REFUSED_CODES or not 0 <= code <= 15:
        raise ValueError(f"code {code} is no target")
    return (FIRST_CODE_MHZ + CODE_STEP_MHZ * code) * 1e6


def _check_times(times):
    if not times:
        raise ValueError("no samples")
    for value in times:
        if not math.isfinite(value):
            raise ValueError(f"sample time {value} is not finite")
    for earlier, later in zip(times, times[1:]):
        if later <= earlier:
            raise ValueError(f"sample times not rising at {later}")


def lock_time(samples, start_s):
    """Return the time from start_s until locked last rose, or None if the run ends unlocked.

    samples holds (time_s, locked) pairs in time order, locked being 0 or 1."""
    samples = list(samples)
    times = [time for time, _ in samples]
    _check_times(times)
    levels = [level for _, level in samples]
    if any(level not in (0, 1) for level in levels):
        raise ValueError("locked must be 0 or 1")
    if times[0] < start_s:
        raise ValueError("samples begin before the start")
    if levels[-1] != 1:
        return None

    # find the last rise
    index = len(levels) - 1
    while index > 0 and levels[index - 1] == 1:
        index -= 1
    return times[index] - start_s


def held_cycles(levels):
    """Return how many samples at the end of levels are 1."""
    count = 0
    for level in reversed(list(levels)):
        if level not in (0, 1):
            raise ValueError("locked must be 0 or 1")
        if level == 0:
            break
        count += 1
    return count


def settle_time(samples, start_s, band_s=25e-12, final_count=16):
    """Return the time from start_s until the phase error enters band_s of its final value and stays.

    samples holds (time_s, error_s) pairs in time order. The final value is the mean of the last
    final_count errors, and the settled stretch must be at least that long, else None is returned."""
    samples = list(samples)
    times = [time for time, _ in samples]
    _check_times(times)
    errors = [error for _, error in samples]
    if any(not math.isfinite(error) for error in errors):
        raise ValueError("phase error is not finite")
    if times[0] < start_s:
        raise ValueError("samples begin before the start")
    if band_s <= 0 or final_count < 1:
        raise ValueError("band and final count must be positive")
    if len(errors) < 2 * final_count:
        raise ValueError(f"{len(errors)} samples, at least {2 * final_count} needed")
    final = sum(errors[-final_count:]) / final_count

    # walk back over the settled stretch
    index = len(errors)
    while index > 0 and abs(errors[index - 1] - final) <= band_s:
        index -= 1
    if len(errors) - index < final_count:
        return None
    return times[index] - start_s


def mean_frequency(frequencies, count=32):
    """Return the mean of the last count ring frequencies."""
    values = list(frequencies)[-count:]
    if len(values) < count:
        raise ValueError(f"{len(values)} frequencies, {count} needed")
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise ValueError("frequency must be positive and finite")
    return sum(values) / count


def on_target(frequency_hz, code, tolerance_hz=1e6):
    """Return True when frequency_hz is the target of code k, so the right M and sign."""
    return abs(frequency_hz - target_hz(code)) <= tolerance_hz


def worst(values):
    """Return the largest value, inf standing for a run that never got there."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    for value in values:
        if value is None or math.isnan(value) or value < 0:
            raise ValueError(f"value {value} is no time")
    return max(values)


def format_result(case, verdict, reason="", figures=None):
    """Return the text of a case result file."""
    if verdict not in VERDICTS:
        raise ValueError(f"verdict {verdict!r}")
    lines = [f"case = {case}", f"verdict = {verdict}", f"reason = {' '.join(reason.split())}"]
    for name, value in (figures or {}).items():
        lines.append(f"{name} = {float(value):.6g}")
    return "\n".join(lines) + "\n"


def parse_result(text):
    """Return (case, verdict, reason, figures) from the text of a case result file."""
    fields = {}
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, separator, value = line.partition(" = ")
        name = name.strip()
        if not separator or not name or " " in name:
            raise ValueError(f"line {number} unreadable: {line!r}")
        if name in fields or name in figures:
            raise ValueError(f"line {number} repeats {name}")
        if name in ("case", "verdict", "reason"):
            fields[name] = value.strip()
        else:
            try:
                figures[name] = float(value)
            except ValueError:
                raise ValueError(f"line {number} has no number: {line!r}") from None
    for name in ("case", "verdict", "reason"):
        if name not in fields:
            raise ValueError(f"result has no {name}")
    if not fields["case"]:
        raise ValueError("result names no case")
    if fields["verdict"] not in VERDICTS:
        raise ValueError(f"verdict {fields['verdict']!r}")
    if fields["verdict"] == "fail" and not fields["reason"]:
        raise ValueError("a failing case gives no reason")
    return fields["case"], fields["verdict"], fields["reason"], figures
