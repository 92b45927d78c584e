#!/usr/bin/env python3
"""Ring range and band overlap"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gains  # noqa: E402
import measure  # noqa: E402

CELLS = ["hasp_bias", "hasp_ring", "hasp_outbuf"]
BANDS = 16

# integral window at 1.71 V, scaled with the corner's supply
WINDOW = (0.5, 1.2)
WINDOW_SUPPLY = 1.71

# Runs at 300 MHz and above start with ph0 and ph4 50 mV either side of half the supply, from which the drawn
# ring at typical is within 0.1 % of its frequency after 8 ns. That settle is divided by the ring's speed
# against the expected table and held within 6 to 15 ns, because the bias settles faster in a faster ring.
# Slower runs keep the fixed runs' start, ph0 low and ph4 high, and are measured after 15 ns, because from the
# split start band 0 runs up to 1.4 % slow for its first cycles.
LOW_START_BELOW = 300e6
LOW_START_SETTLE = 15e-9
SPLIT = 0.05
SPLIT_SETTLE = 8e-9
SHORTEST_SETTLE = 6e-9

# A split-start run whose second half of cycles runs more than 0.3 % off its first half is still settling, as
# bands 3 to 6 at vint = vmid do, and is run again from the low-high start.
SETTLED_WITHIN = 3e-3

# Each run holds four cycles at the slowest frequency planned for it, with 100 steps a cycle at the fastest.
# No step is under the fixed runs' 20 ps, because a finer step moved the top bands by about 0.1 % band by band
# and the least overlap at fast by 0.4 points.
CYCLES = 4
STEPS_PER_CYCLE = 100
SHORTEST_STEP = 20e-12

# The drawn ring's band table at typical in MHz, with vint at the window's bottom and top and at vmid. It
# only sizes the runs. Log-scaled to two ends measured first, it gives each run's expected frequency, and the
# run is planned for 15 % either way of it.
EXPECTED_LOW_MHZ = (65.1, 133.3, 206.7, 286.4, 366.1, 447.2, 525.5, 601.0,
                    668.2, 736.6, 801.4, 863.2, 921.0, 977.0, 1030.0, 1080.0)
EXPECTED_HIGH_MHZ = (193.1, 271.7, 352.4, 433.7, 511.2, 587.3, 659.4, 728.1,
                     789.4, 851.9, 910.9, 967.4, 1020.2, 1070.7, 1118.5, 1163.2)
EXPECTED_VMID_MHZ = (131.7, 205.3, 282.5, 363.0, 441.5, 520.1, 595.1, 667.1,
                     731.2, 796.5, 858.3, 917.4, 972.6, 1025.7, 1076.0, 1124.6)
MARGIN = 1.15

# the targets' range, which the bands must cover with no gap
TARGET_LOW = 570e6
TARGET_HIGH = 800e6

# band 0 at the window's bottom and band 15 at its top, planned for every corner and view
END_PLANS = ((55e6, 110e6), (800e6, 2e9))


def log(message):
    print(f"# ring: {message}", flush=True)


def supply_of(header):
    return gains.header_supply(header)


def window_at(supply):
    """Return the integral window's ends at the given supply."""
    if not supply > 0:
        raise ValueError(f"supply {supply!r} is not positive")
    return tuple(end * supply / WINDOW_SUPPLY for end in WINDOW)


def band_range(low, high):
    """Return (low, high, overlap_pct) from each band's frequency at the bottom and the top of the window.

    The range is the longest run of bands in which each band starts below the top of the band under it.
    The overlap of two adjacent bands is in percent of the mean of their spans, and the least over all
    adjacent pairs is returned."""
    if len(low) != len(high) or len(low) < 2:
        raise ValueError("need the window ends of at least two bands")
    for band, (bottom, top) in enumerate(zip(low, high)):
        if not (0 < bottom < top):
            raise ValueError(f"band {band} does not rise across the window ({bottom!r} to {top!r})")
    for band in range(len(low) - 1):
        if not low[band + 1] > low[band]:
            raise ValueError(f"band {band + 1} starts below band {band}")

    # find the longest run of overlapping bands
    runs, start = [], 0
    for band in range(1, len(low)):
        if low[band] > high[band - 1]:
            runs.append((start, band - 1))
            start = band
    runs.append((start, len(low) - 1))
    first, last = max(runs, key=lambda run: high[run[1]] - low[run[0]])

    # least overlap of adjacent bands
    overlaps = []
    for band in range(len(low) - 1):
        span = ((high[band] - low[band]) + (high[band + 1] - low[band + 1])) / 2
        overlaps.append(100 * (high[band] - low[band + 1]) / span)
    return low[first], max(high[first:last + 1]), min(overlaps)


def band_gaps(low, high, bottom=TARGET_LOW, top=TARGET_HIGH):
    """Return the total width in Hz of the frequencies from bottom to top that no band covers.

    Band n covers low[n] to high[n], its frequencies at the window's two ends."""
    if len(low) != len(high) or not low:
        raise ValueError("need the window ends of every band")
    if not (math.isfinite(bottom) and math.isfinite(top) and 0 < bottom < top):
        raise ValueError(f"target range {bottom!r} to {top!r} does not rise")
    for band, (start, end) in enumerate(zip(low, high)):
        if not (math.isfinite(start) and math.isfinite(end) and 0 < start < end):
            raise ValueError(f"band {band} does not rise across the window ({start!r} to {end!r})")

    # sweep the covered intervals in order of their starts
    gaps, reached = 0.0, bottom
    for start, end in sorted(zip(low, high)):
        if start > reached:
            gaps += min(start, top) - reached
        reached = max(reached, end)
        if reached >= top:
            break
    return gaps + max(top - reached, 0.0)


def swap_cell(netlist, view, cell="hasp_ring"):
    """Return the netlist with the subcircuit `cell` replaced by the one in the view's text."""
    pattern = re.compile(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)
    found = pattern.findall(view)
    if len(found) != 1:
        raise ValueError(f"the view holds {len(found)} subcircuits {cell}, not one")
    if len(pattern.findall(netlist)) != 1:
        raise ValueError(f"the netlist holds no single subcircuit {cell}")
    return pattern.sub(lambda _: found[0], netlist)


# Run sizes

def significant(value, digits, up):
    """Return value rounded up or down to the given number of significant digits."""
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{value!r} is not a positive number")
    exponent = math.floor(math.log10(value)) - digits + 1
    count = round(value / 10.0 ** exponent, 6)
    return float(f"{math.ceil(count) if up else math.floor(count)}e{exponent}")


@dataclass(frozen=True)
class Plan:
    step: float
    stop: float
    settle: float
    split: float | None


def run_plan(lowest, highest, speed=1.0, low_start=False):
    """Return the Plan of a run whose ring is planned to run between lowest and highest in Hz, in a ring that
    runs `speed` times the expected table, from the low-high start if low_start or the range lies under
    LOW_START_BELOW and from the split start otherwise.

    The step gives STEPS_PER_CYCLE a cycle at highest, or SHORTEST_STEP where that is longer. The stop leaves
    CYCLES cycles after the settle at lowest. Both are rounded to three digits, the step down and the stop up."""
    for value in (lowest, highest, speed):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"planned frequency or speed {value!r} is not a positive number")
    if lowest > highest:
        raise ValueError(f"planned range {lowest:g} to {highest:g} Hz is upside down")
    if low_start or math.sqrt(lowest * highest) < LOW_START_BELOW:
        settle, split = LOW_START_SETTLE, None
    else:
        settle, split = min(max(SPLIT_SETTLE / speed, SHORTEST_SETTLE), LOW_START_SETTLE), SPLIT
    step = max(1 / (STEPS_PER_CYCLE * highest), SHORTEST_STEP)
    return Plan(significant(step, 3, up=False), significant(settle + CYCLES / lowest, 3, up=True), settle, split)


def planned_range(expected, margin=MARGIN):
    """Return the range a run is planned for around its expected frequency."""
    if not (math.isfinite(expected) and expected > 0):
        raise ValueError(f"expected frequency {expected!r} is not a positive number")
    return expected / margin, expected * margin


def expected(values_mhz, ends_mhz, ends_hz):
    """Return values_mhz in Hz, log-scaled so that the two table values ends_mhz land on the measured ends_hz."""
    (first, last), (bottom, top) = ends_mhz, ends_hz
    if not (math.isfinite(bottom) and math.isfinite(top) and 0 < bottom < top):
        raise ValueError(f"measured ends {bottom!r} and {top!r} Hz do not rise")
    if not 0 < first < last:
        raise ValueError(f"table ends {first!r} and {last!r} MHz do not rise")
    return [bottom * (top / bottom) ** (math.log(value / first) / math.log(last / first)) for value in values_mhz]


def rough_frequency(t, ph0, ph4):
    """Return the mean frequency over every rising crossing of ph0 - ph4 in the run, to size a run again."""
    edges = measure.crossings(t, np.asarray(ph0) - np.asarray(ph4), 0.0, "rise")
    if edges.size < 3:
        raise ValueError(f"only {edges.size} ring edges in the whole run")
    return (edges.size - 1) / (edges[-1] - edges[0])


def drift(t, ph0, ph4, settle):
    """Return the mean frequency of the later half of the cycles after settle over that of the earlier half,
    less one, from the rising crossings of ph0 - ph4."""
    edges = measure.crossings(t, np.asarray(ph0) - np.asarray(ph4), 0.0, "rise")
    edges = edges[edges >= settle]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} ring edges after {settle * 1e9:g} ns")
    middle = edges.size // 2
    earlier = middle / (edges[middle] - edges[0])
    later = (edges.size - 1 - middle) / (edges[-1] - edges[middle])
    return later / earlier - 1


def run_planned(bench, points, ranges, name, labels, from_vmid=False, speed=1.0, low_start=False):
    """Return the frequency in Hz of every point, each run to the plan of its range and measured over the
    cycles after the plan's settle.

    Points that share a start share a deck. A point whose frequency lands outside its range is run once more,
    planned about the frequency it showed, and a split-start run that is still settling is run once more from
    the low-high start. A second miss fails."""
    ranges = list(ranges)
    modes = list(from_vmid) if isinstance(from_vmid, (list, tuple)) else [from_vmid] * len(points)
    low = [low_start] * len(points)
    frequencies = [None] * len(points)
    pending = list(range(len(points)))
    for attempt in (name, f"{name}_again"):
        plans = {index: run_plan(*ranges[index], speed, low[index]) for index in pending}
        missed = []
        for split in dict.fromkeys(plan.split for plan in plans.values()):
            group = [index for index in pending if plans[index].split == split]
            deck = attempt if split == SPLIT else f"{attempt}_low"
            waves = bench.ring_waves([points[index] for index in group], deck,
                                     stop=[plans[index].stop for index in group],
                                     step=[plans[index].step for index in group],
                                     vint_from_vmid=[modes[index] for index in group], split=split)
            for index, data in zip(group, waves):
                plan, (lowest, highest) = plans[index], ranges[index]
                args = data["time"], data["v(ph0)"], data["v(ph4)"]
                try:
                    frequency = gains.ring_frequency(*args, settle=plan.settle, min_cycles=CYCLES - 1)
                    inside = lowest <= frequency <= highest
                except ValueError:
                    frequency, inside = rough_frequency(*args), False
                settling = inside and plan.split is not None and abs(drift(*args, plan.settle)) > SETTLED_WITHIN
                if inside and not settling:
                    frequencies[index] = frequency
                    continue
                if attempt != name:
                    problem = "still settling" if settling else (f"outside its second plan of {lowest / 1e6:.2f} "
                                                                 f"to {highest / 1e6:.2f} MHz")
                    raise RuntimeError(f"{labels[index]} ran at {frequency / 1e6:.2f} MHz, {problem}")
                if settling:
                    log(f"{labels[index]} is still settling at {frequency / 1e6:.2f} MHz, so it is run again "
                        f"from the low-high start")
                    low[index] = True
                else:
                    log(f"{labels[index]} ran at {frequency / 1e6:.2f} MHz, outside its plan of "
                        f"{lowest / 1e6:.2f} to {highest / 1e6:.2f} MHz, so it is run again")
                    ranges[index] = planned_range(frequency)
                missed.append(index)
        pending = sorted(missed)
        if not pending:
            break
    return frequencies


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--view", type=Path, help="hasp_ring netlist to run in place of the sign-off one")
    args = parser.parse_args()
    try:
        bench = gains.Bench(CELLS, "build/ring")
        if args.view:
            swapped = bench.folder / "cells_view.spice"
            swapped.write_text(swap_cell(bench.netlist.read_text(), args.view.read_text()))
            bench.netlist = swapped
            log(f"hasp_ring from {args.view}")
        bottom, top = window_at(supply_of(bench.header))
    except (KeyError, OSError, ValueError) as error:
        raise SystemExit(f"ring: {error}")
    log(f"window {bottom:.3f} to {top:.3f} V")

    try:
        # band 0 at the window's bottom and band 15 at its top
        labels = ["band 0 at the window's bottom", f"band {BANDS - 1} at the window's top"]
        first, last = run_planned(bench, [(0, bottom, 0), (BANDS - 1, top, 0)], END_PLANS, "ends", labels)
        log(f"ends {first / 1e6:.2f} and {last / 1e6:.2f} MHz, {gains.cpu_seconds():.1f} s of CPU so far")

        # every other band end and band 15 at vint = vmid, planned from the scaled table
        scale = (EXPECTED_LOW_MHZ[0], EXPECTED_HIGH_MHZ[-1]), (first, last)
        guesses = {"bottom": expected(EXPECTED_LOW_MHZ, *scale), "top": expected(EXPECTED_HIGH_MHZ, *scale)}
        found = {(0, "bottom"): first, (BANDS - 1, "top"): last}
        ends = [(band, side) for band in range(BANDS) for side in ("bottom", "top") if (band, side) not in found]
        points = [(band, bottom if side == "bottom" else top, 0) for band, side in ends] + [(BANDS - 1, 0, 0)]
        ranges = [planned_range(guesses[side][band]) for band, side in ends]
        ranges.append(planned_range(expected(EXPECTED_VMID_MHZ[-1:], *scale)[0]))
        labels = [f"band {band} at the window's {side}" for band, side in ends] + [f"band {BANDS - 1} at vint = vmid"]
        speed = last / (EXPECTED_HIGH_MHZ[-1] * 1e6)
        *runs, top_band = run_planned(bench, points, ranges, "bands", labels, [False] * len(ends) + [True], speed)
        found.update(zip(ends, runs))
        low = [found[band, "bottom"] for band in range(BANDS)]
        high = [found[band, "top"] for band in range(BANDS)]

        for band in range(BANDS):
            log(f"band {band}: {low[band] / 1e6:.2f} to {high[band] / 1e6:.2f} MHz")
        log(f"band {BANDS - 1} at vint = vmid: {top_band / 1e6:.2f} MHz")
        low_hz, high_hz, overlap = band_range(low, high)
        gaps = band_gaps(low, high)
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"ring: {error}")

    print(f"window_low_v = {bottom:.4f}")
    print(f"window_high_v = {top:.4f}")
    print(f"band0_low_mhz = {low[0] / 1e6:.3f}")
    print(f"band15_high_mhz = {high[-1] / 1e6:.3f}")
    print(f"band15_vmid_mhz = {top_band / 1e6:.3f}")
    print(f"low_mhz = {low_hz / 1e6:.3f}")
    print(f"high_mhz = {high_hz / 1e6:.3f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"gap_mhz = {gaps / 1e6:.3f}")
    print(f"cpu_s = {gains.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
