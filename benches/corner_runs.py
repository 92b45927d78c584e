"""Corner header, netlist check and band search for command benches"""

import os
import re
import resource
from pathlib import Path

INCLUDE = re.compile(r"(\.(?:include|lib)\s+)(['\"]?)([^'\"\s]+)['\"]?(.*)", re.I)


def cpu_seconds():
    """Return the CPU time of this process and its finished children, user and system."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def corner_header(text, folder, temp=None):
    """Return the corner header with relative includes made absolute, and its .temp set to temp if given."""
    if not re.search(r"^\.temp\s", text, re.M | re.I):
        raise ValueError("header sets no .temp")
    if not re.search(r"^\.param\s+vdd\s*=", text, re.M | re.I):
        raise ValueError("header sets no vdd")
    lines = []
    for line in text.splitlines():
        if temp is not None and re.match(r"\.temp\s", line, re.I):
            line = f".temp {temp}"
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(3)):
            path = (Path(folder) / match.group(3)).resolve()
            line = f"{match.group(1)}{match.group(2)}{path}{match.group(2)}{match.group(4)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def check_netlist(text, cells):
    """Raise ValueError unless every cell is in the netlist as kit transistors alone."""
    blocks = dict(re.findall(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.M | re.S | re.I))
    for cell in cells:
        body = blocks.get(cell)
        if body is None:
            raise ValueError(f"netlist lacks {cell}")

        # skip the port list
        body = body.partition("\n")[2]
        if "sky130_fd_pr__" not in body:
            raise ValueError(f"{cell} has no kit devices")
        if re.search(r"^\s*[ab]\S*\s", body, re.M | re.I):
            raise ValueError(f"{cell} holds a behavioural source or XSPICE model")


def nearest_band(frequency_of, target, first, runs, stride=2):
    """Return (band, frequencies) for the band whose frequency is nearest target.

    The frequency must rise with the band. A secant guess from first and the band stride away
    towards the target is followed by steps of one until adjacent bands bracket the target or the
    range ends. A stride of one finds a band in two runs when first is already next to the target."""
    seen = {}

    def run(band):
        if band not in seen:
            if len(seen) == runs:
                raise RuntimeError(f"no band found in {runs} runs")
            seen[band] = frequency_of(band)
        return seen[band]

    # secant guess from two bands
    low = run(first)
    other = min(15, first + stride) if low < target else max(0, first - stride)
    if other == first:
        return first, dict(seen)
    slope = (run(other) - low) / (other - first)
    if slope <= 0:
        raise RuntimeError(f"frequency does not rise from band {min(first, other)} to {max(first, other)}")
    band = int(min(15, max(0, round(first + (target - low) / slope))))

    # step until adjacent bands bracket the target or the range ends
    while True:
        run(band)
        below = [b for b in seen if seen[b] <= target]
        above = [b for b in seen if seen[b] >= target]
        if below and above and min(above) - max(below) <= 1:
            break
        if not above:
            if max(seen) == 15:
                break
            band = max(seen) + 1
        elif not below:
            if min(seen) == 0:
                break
            band = min(seen) - 1
        else:
            band = max(below) + 1
    candidates = [b for b in (max(below, default=None), min(above, default=None)) if b is not None]
    return min(candidates, key=lambda b: abs(seen[b] - target)), dict(seen)
