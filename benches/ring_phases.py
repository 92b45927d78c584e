#!/usr/bin/env python3
"""Phase spacing of the ring alone"""

import os
import re
import sys
from pathlib import Path

PHASES = 8
CYCLES = 20


def read_figures(text):
    """Return {name: value} of the 'name = number' lines that ngspice's measures printed."""
    figures = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        try:
            figures[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return figures


def spacing_error_deg(crossings, period):
    """Return the worst spacing of the differential crossings from 360/N degrees.

    crossings holds one crossing time of each phase pair within about a cycle, in any order."""
    if len(crossings) < 2:
        raise ValueError("need at least two crossings")
    if not period > 0:
        raise ValueError(f"period {period!r} is not positive")
    origin = crossings[0]
    offsets = sorted(((time - origin) % period) for time in crossings)
    gaps = [later - earlier for earlier, later in zip(offsets, offsets[1:])]
    gaps.append(period - offsets[-1] + offsets[0])
    if min(gaps) <= 0:
        raise ValueError("two crossings coincide")
    ideal = period / len(crossings)
    return max(abs(gap - ideal) for gap in gaps) / period * 360


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        figures = read_figures(log.read_text(errors="replace"))
        names = ["top_start", "top_end"] + [f"cross{phase}" for phase in range(PHASES)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"run.log lacks {', '.join(missing)}")
        period = (figures["top_end"] - figures["top_start"]) / CYCLES
        error = spacing_error_deg([figures[f"cross{phase}"] for phase in range(PHASES)], period)
    except (OSError, ValueError) as error:
        sys.exit(f"ring_phases: {error}")
    print(f"phase_error_deg = {error:.4f}")


if __name__ == "__main__":
    main()
