#!/usr/bin/env python3
"""Ring tuning curves plot and band table"""

import re
import sys
from pathlib import Path

CORNERS = ("typical", "slow", "fast")
BANDS = 16


def read_bands(log):
    """Return (window, [(low_hz, high_hz)] for the 16 bands) from a ring bench command log."""
    window = re.search(r"# ring: window ([0-9.]+) to ([0-9.]+) V", log)
    if not window:
        raise ValueError("the log gives no integral window")
    bands = {}
    for match in re.finditer(r"# ring: band (\d+): ([0-9.]+) to ([0-9.]+) MHz", log):
        bands[int(match.group(1))] = (float(match.group(2)) * 1e6, float(match.group(3)) * 1e6)
    if sorted(bands) != list(range(BANDS)):
        raise ValueError(f"the log gives bands {sorted(bands)}, not 0 to {BANDS - 1}")
    return (float(window.group(1)), float(window.group(2))), [bands[band] for band in range(BANDS)]


def band_table(runs):
    """Return a markdown table: each band's drawn range at every corner and its ratio to the wire-loaded view.

    The ratio is the drawn ring's frequency over the wire-loaded schematic's, the lower of the two
    window ends."""
    head = "| Band | " + " | ".join(f"{corner} (MHz)" for corner in CORNERS) + " | Ratio " + " / ".join(CORNERS) + " |"
    rows = [head, "|---|" + "---|" * (len(CORNERS) + 1)]
    for band in range(BANDS):
        ranges, ratios = [], []
        for corner in CORNERS:
            low, high = runs["ring", corner][1][band]
            wired_low, wired_high = runs["ring_wired", corner][1][band]
            ranges.append(f"{low / 1e6:.1f} to {high / 1e6:.1f}")
            ratios.append(f"{min(low / wired_low, high / wired_high):.3f}")
        rows.append(f"| {band} | " + " | ".join(ranges) + " | " + " / ".join(ratios) + " |")
    return "\n".join(rows)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_tuning.py SIGNOFF_SPEC_FOLDER OUT.png")
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read both views at each corner
    runs = {}
    for corner in CORNERS:
        for bench in ("ring", "ring_wired"):
            log = folder / bench / corner / "command.log"
            print(f"# plot: reading {log}", flush=True)
            try:
                runs[bench, corner] = read_bands(log.read_text())
            except (OSError, ValueError) as error:
                raise SystemExit(f"plot_tuning: {log}: {error}")

    # one panel a corner, drawn ring solid, wire-loaded schematic dashed
    figure, axes = plt.subplots(1, 3, figsize=(12, 4.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for bench, style, colour in (("ring_wired", "--", "0.65"), ("ring", "-", "C0")):
            (bottom, top), bands = runs[bench, corner]
            for low, high in bands:
                axis.plot([bottom, top], [low / 1e6, high / 1e6], style, color=colour, linewidth=1)
        axis.axhline(800, color="C3", linewidth=0.8)
        axis.set_title(corner)
        axis.set_xlabel("vint (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("ring frequency (MHz)")
    axes[0].plot([], [], "-", color="C0", label="drawn ring (extracted)")
    axes[0].plot([], [], "--", color="0.65", label="wire-loaded schematic")
    axes[0].legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"# plot: wrote {out}")

    # band table for the datasheet
    print(band_table(runs))


if __name__ == "__main__":
    main()
