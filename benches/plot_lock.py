#!/usr/bin/env python3
"""Lock transient plot"""

import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

F_TARGET = 800e6
F_REF = 25e6


def ring_phase_settle(data):
    # the settle run's ring is a phase integral against the 800 MHz grid, in cycles
    t = data["time"]
    return t, -data["v(xhasp.xring.theta)"] / F_TARGET


def ring_phase_check(data):
    t = data["time"]
    edges = measure.crossings(t, data["v(xhasp.ph0)"] - data["v(xhasp.ph4)"], 0.0, "rise")
    edges = edges[edges > 25e-9]
    return edges, measure.grid_error(edges, 1 / F_TARGET)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUT.png")
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read both runs
    print(f"# plot: reading {folder / 'settle.raw'} and {folder / 'check.raw'}", flush=True)
    settle = measure.read_raw(folder / "settle.raw")
    check = measure.read_raw(folder / "check.raw")

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8))

    # settle run, phase against the final phase
    t, phase = ring_phase_settle(settle)
    held = t >= t[-1] - 16 / F_REF
    axes[0].plot(t * 1e6, (phase - phase[held].mean()) * 1e12, lw=0.6, label="ring phase (ps)")
    axes[0].axvspan(t[held][0] * 1e6, t[-1] * 1e6, color="0.9")
    axes[0].plot(settle["time"] * 1e6, (settle["v(xhasp.vprop)"] - settle["v(xhasp.vpref)"]) * 1e3,
                 lw=0.3, label="vprop - vpref (mV)")
    axes[0].set_title("settle run: fitted ring and dividers, other blocks on transistors", fontsize=8)
    axes[0].legend(loc="upper right", fontsize=6)

    # check run, every block on transistors
    edges, error = ring_phase_check(check)
    axes[1].plot(edges * 1e6, error * 1e12, lw=0.6, label="ring edge against 800 MHz grid (ps)")
    axes[1].plot(check["time"] * 1e6, (check["v(xhasp.vprop)"] - check["v(xhasp.vpref)"]) * 1e3,
                 lw=0.3, label="vprop - vpref (mV)")
    axes[1].set_title("check run: every block on transistors", fontsize=8)
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="upper right", fontsize=6)

    figure.suptitle("HASP loop at typical, 800 MHz (drawn ring; shaded: the held cycles of the settle run)", fontsize=9)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    print(f"# plot: wrote {out}", flush=True)


if __name__ == "__main__":
    main()
