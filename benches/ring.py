#!/usr/bin/env python3
"""Ring range and band overlap"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gains  # noqa: E402

CELLS = ["hasp_bias", "hasp_ring", "hasp_outbuf"]
BANDS = 16

# integral window at 1.71 V, scaled with the corner's supply
WINDOW = (0.5, 1.2)
WINDOW_SUPPLY = 1.71

# band 0 at the bottom of the window runs near 70 MHz, so the runs are longer than the gains bench's
STOP = 90e-9
MIN_CYCLES = 3


def log(message):
    print(f"# ring: {message}", flush=True)


def supply_of(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header, re.M | re.I)
    if not match:
        raise ValueError("header sets no numeric vdd")
    return float(match.group(1))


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


def swap_cell(netlist, view, cell="hasp_ring"):
    """Return the netlist with the subcircuit `cell` replaced by the one in the view's text."""
    pattern = re.compile(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)
    found = pattern.findall(view)
    if len(found) != 1:
        raise ValueError(f"the view holds {len(found)} subcircuits {cell}, not one")
    if len(pattern.findall(netlist)) != 1:
        raise ValueError(f"the netlist holds no single subcircuit {cell}")
    return pattern.sub(lambda _: found[0], netlist)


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
        points = [(band, level, 0) for band in range(BANDS) for level in (bottom, top)]
        runs = iter(bench.ring(points, "bands", stop=STOP, min_cycles=MIN_CYCLES, vint_from_vmid=False))
        low, high = [], []
        for band in range(BANDS):
            low.append(next(runs))
            high.append(next(runs))
            log(f"band {band}: {low[-1] / 1e6:.2f} to {high[-1] / 1e6:.2f} MHz")
        low_hz, high_hz, overlap = band_range(low, high)

        # top band at vint = vmid, the reach that the range plan asks of the wire-loaded schematic
        top_band = bench.ring([(BANDS - 1, 0, 0)], "top", stop=STOP, min_cycles=MIN_CYCLES)[0]
        log(f"band {BANDS - 1} at vint = vmid: {top_band / 1e6:.2f} MHz")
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


if __name__ == "__main__":
    main()
