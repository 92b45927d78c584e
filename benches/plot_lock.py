#!/usr/bin/env python3
"""Lock transient plot"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

F_TARGET = 800e6
F_REF = 25e6


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUT.png")
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read the closed run
    print(f"# plot: reading {folder / 'closed.raw'}", flush=True)
    data = measure.read_raw(folder / "closed.raw")
    t = data["time"]
    diff = data["v(xhasp.ph0)"] - data["v(xhasp.ph4)"]
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[edges > 20e-9]

    # phase of every ring edge against the ideal 800 MHz grid of the last 16 cycles
    window = edges[edges >= t[-1] - 16 / F_REF]
    _, t0, _ = measure.fit_grid(window)
    period = 1 / F_TARGET
    phase = edges - (t0 + np.round((edges - t0) / period) * period)

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    axes[0].plot(edges * 1e6, phase * 1e12, lw=0.6)
    axes[0].set_ylabel("ring phase (ps)")
    axes[0].axvspan(window[0] * 1e6, window[-1] * 1e6, color="0.9")
    axes[1].plot(t * 1e6, (data["v(xhasp.vint)"] - data["v(xhasp.vint)"][0]) * 1e3,
                 label="vint change")
    axes[1].plot(t * 1e6, (data["v(xhasp.vprop)"] - data["v(xhasp.vpref)"]) * 1e3,
                 lw=0.4, label="vprop - vpref")
    axes[1].set_ylabel("mV")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="upper right", fontsize=7)
    figure.suptitle("Lock at typical, transistor loop (shaded: judged cycles)", fontsize=9)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    print(f"# plot: wrote {out}", flush=True)


if __name__ == "__main__":
    main()
