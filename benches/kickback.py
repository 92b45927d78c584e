#!/usr/bin/env python3
"""Sampler kickback on the ring"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from corner_runs import check_netlist, cpu_seconds, nearest_band  # noqa: E402

CELLS = ["hasp_bias", "hasp_ring", "hasp_outbuf", "hasp_sampler"]
TARGET = 800e6
FIRST_BAND = 9
BAND_RUNS = 6
FS_PERIOD = 8e-9

# band probes: 50 steps a cycle, fs held
# A probe only has to tell bands 40 to 95 MHz apart, and the 1 to 3 ps of start-up phase left at
# 8 ns moves its frequency by under 0.1 MHz.
PROBE_STEP = 25e-12
PROBE_STOP = 28e-9
PROBE_SETTLE = 8e-9
PROBE_CYCLES = 10

# judged runs: 200 steps a ring cycle, twelve fs cycles after the start has settled
# From the snapshot .ic below the ring's phase is within 0.05 ps of its settled grid at 20 ns and
# within the measure's own floor by 24 ns at every corner, so the window opens after three fs cycles.
STEPS_PER_CYCLE = 200
SETTLE = 24e-9
WINDOW_FS_CYCLES = 12
MIN_FS_CYCLES = 10

# tap routes as in the top level
TAP_WIRES = {0: "4f", 1: "0.5f", 2: "4f", 3: "0.5f", 4: "4f", 5: "0.5f", 6: "0.5f", 7: "0.5f"}


def log(message):
    print(f"# kickback: {message}", flush=True)


# Measurement

def edge_times(t, ph0, ph4, start, stop=None):
    """Return the rising crossings of ph0 - ph4 through zero between start and stop."""
    t = np.asarray(t, dtype=np.float64)
    difference = np.asarray(ph0, dtype=np.float64) - np.asarray(ph4, dtype=np.float64)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(difference))):
        raise ValueError("waveform holds a value that is not finite")
    edges = measure.crossings(t, difference, 0.0, "rise")
    keep = edges >= start
    if stop is not None:
        keep &= edges <= stop
    return edges[keep]


def grid_residual(edges, min_span=MIN_FS_CYCLES * FS_PERIOD):
    """Fit edges to a uniform grid; return (peak-to-peak residual, period).

    The edges must span at least min_span and be spaced evenly within 20 %, so a missed or doubled
    crossing fails rather than passing as a large residual."""
    edges = np.asarray(edges, dtype=np.float64)
    if edges.ndim != 1 or edges.size < 3:
        raise ValueError(f"{edges.size} ring edges, at least 3 are needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edge time that is not finite")
    spacing = np.diff(edges)
    if np.any(spacing <= 0):
        raise ValueError("edge times are not increasing")
    span = edges[-1] - edges[0]
    if span < min_span * (1 - 1e-9):
        raise ValueError(f"edges span {span * 1e9:.2f} ns, under the {min_span * 1e9:.2f} ns needed")
    median = np.median(spacing)
    if np.any(np.abs(spacing / median - 1) > 0.2):
        raise ValueError("edge spacing jumps by over 20 %, a crossing is missing or doubled")
    period, _, residuals = measure.fit_grid(edges)
    return float(np.ptp(residuals)), period


def ring_frequency(t, ph0, ph4, start, min_cycles=16):
    """Return the mean frequency of ph0 - ph4 from its rising crossings after start."""
    edges = edge_times(t, ph0, ph4, start)
    if edges.size < min_cycles + 1:
        raise ValueError(f"only {edges.size} ring edges after {start * 1e9:g} ns")
    period, _, _ = measure.fit_grid(edges)
    return 1.0 / period


def first_band(vdd):
    """Return the band to start the search from, by the corner's supply.

    On the drawn ring band 12 lies nearest 800 MHz at 1.71 V (slow), 7 at 1.89 V (fast) and 9 at
    1.8 V; the probes still choose the band."""
    if vdd < 1.75:
        return 12
    if vdd > 1.85:
        return 7
    return FIRST_BAND


def sampler_activity(data, vdd, start, stop):
    """Return the rising fs edges and the sense amplifier decisions between start and stop.

    A decision is a fall of the lower of outp and outn through vdd/2, which every evaluation makes
    whatever the alias does."""
    t = data["time"]
    clocks = measure.crossings(t, data["v(fs)"], vdd / 2, "rise")
    lower = np.minimum(data["v(xsampler.outp)"], data["v(xsampler.outn)"])
    decisions = measure.crossings(t, lower, vdd / 2, "fall")
    return tuple(int(np.count_nonzero((times >= start) & (times <= stop))) for times in (clocks, decisions))


# Decks

def deck(header, netlist, band, fs_running, step, stop, name):
    codes = "\n".join(f"vb{k} band{k} 0 {'{vdd}' if (band >> k) & 1 else 0}" for k in range(4))
    buffers = "\n".join(f"xoutbuf{k} vddd vss ph{k} ck{k} tap{k} hasp_outbuf\n"
                        f"cck{k} ck{k} vss 50f\n"
                        f"cw_ph{k} ph{k} vss 8f\n"
                        f"cw_tap{k} tap{k} vss {TAP_WIRES[k]}" for k in range(8))
    if fs_running:
        fs = "vfs fss 0 pulse(0 {vdd} 2n 150p 150p 3.85n 8n)"
    else:
        fs = "vfs fss 0 0"
    return f"""* hasp kickback of the sampler on the ring, {name}
.include {header}
.include {netlist}
.options method=trap bypass=0

* supplies and static codes
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vss vss 0 0
{codes}
vrun run 0 {{vdd}}

* bias feeds the ring, vint at vmid and vprop at vpref
xbias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias
xd_pp ib_pp ib_pp vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_pi ib_pi ib_pi vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring vdda vss band0 band1 band2 band3 vmid vmid vpref vpref run ib_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 hasp_ring
cw_vmid vmid vss 10f
cw_vpref vpref vss 6f
cw_ib_ring ib_ring vss 5f

* eight output buffers with their 50 fF loads
{buffers}

* sampler on tap0 and tap4, fs at 125 MHz with 150 ps edges through 50 ohm
{fs}
rfs fss fs 50
cw_fs fs vss 15f
xsampler vdda vss fs tap0 tap4 alias hasp_sampler
cw_alias alias vss 4f
calias alias vss 5f

* start the ring from a snapshot of its fundamental mode
.ic v(ph0)=0 v(ph1)={{vdd*0.1464}} v(ph2)={{vdd/2}} v(ph3)={{vdd*0.8536}}
.ic v(ph4)={{vdd}} v(ph5)={{vdd*0.8536}} v(ph6)={{vdd/2}} v(ph7)={{vdd*0.1464}}
.save v(ph0) v(ph4) v(fs) v(xsampler.outp) v(xsampler.outn)

.control
set num_threads=1
set filetype=binary
tran {step:.9g} {stop:.9g} 0 {step:.9g}
write {name}.raw
quit 0
.endc
.end
"""


class Bench:
    def __init__(self):
        env = os.environ
        self.header = Path(env["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(env.get("SIGNOFF_DIR", "build/kickback")).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if not self.header.is_file():
            raise ValueError(f"no header at {self.header}")
        check_netlist(self.netlist.read_text(), CELLS)

    def run(self, band, fs_running, step, stop, name):
        """Run one deck; return its saved vectors with repeated points dropped."""
        text = deck(self.header, self.netlist, band, fs_running, step, stop, name)
        (self.folder / f"{name}.sp").write_text(text)
        raw = self.folder / f"{name}.raw"
        raw.unlink(missing_ok=True)
        with open(self.folder / f"{name}.log", "w") as out:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                    stdout=out, stderr=subprocess.STDOUT)
        logtext = (self.folder / f"{name}.log").read_text(errors="replace").lower()
        if result.returncode != 0 or not raw.exists():
            raise RuntimeError(f"ngspice failed in {name} (exit {result.returncode})")
        for bad in ("simulation interrupted", "timestep too small", "doanalyses:", "error:"):
            if bad in logtext:
                raise RuntimeError(f"ngspice reports '{bad}' in {name}")
        data = measure.read_raw(raw)
        t = data["time"]
        if t[-1] < stop * (1 - 1e-6):
            raise RuntimeError(f"{name} stopped at {t[-1] * 1e9:.3f} ns")
        keep = np.concatenate(([True], np.diff(t) > 0))
        names = ("time", "v(ph0)", "v(ph4)", "v(fs)", "v(xsampler.outp)", "v(xsampler.outn)")
        return {name: data[name][keep] for name in names}


def main():
    try:
        bench = Bench()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, OSError, ValueError) as error:
        raise SystemExit(f"kickback: {error}")

    try:
        # find the band nearest 800 MHz with fs held
        probes = {}

        def probe(band):
            data = bench.run(band, False, PROBE_STEP, PROBE_STOP, f"band{band}")
            probes[band] = ring_frequency(data["time"], data["v(ph0)"], data["v(ph4)"], PROBE_SETTLE,
                                          PROBE_CYCLES)
            log(f"band {band} runs at {probes[band] / 1e6:.2f} MHz")
            return probes[band]

        band, _ = nearest_band(probe, TARGET, first_band(vdd), BAND_RUNS, stride=1)
        log(f"band {band} is nearest {TARGET / 1e6:g} MHz")
        cycle = 1.0 / probes[band]
        step = cycle / STEPS_PER_CYCLE
        stop = SETTLE + WINDOW_FS_CYCLES * FS_PERIOD + cycle

        # same band with fs running, then held
        figures = {}
        for label, running in (("running", True), ("held", False)):
            log(f"fs {label}: {stop * 1e9:.0f} ns at {step * 1e12:.3f} ps a step")
            data = bench.run(band, running, step, stop, f"fs_{label}")
            window = (SETTLE, SETTLE + WINDOW_FS_CYCLES * FS_PERIOD)
            clocks, decisions = sampler_activity(data, vdd, *window)
            log(f"fs {label}: {clocks} fs edges and {decisions} sampler decisions in the window")
            if running and (clocks < WINDOW_FS_CYCLES - 1 or decisions < clocks - 1):
                raise RuntimeError("the sampler was not deciding on every fs edge")
            if not running and (clocks or decisions):
                raise RuntimeError("fs or the sampler moved while fs was held")
            edges = edge_times(data["time"], data["v(ph0)"], data["v(ph4)"], *window)
            peak, period = grid_residual(edges)
            log(f"fs {label}: {edges.size} edges, {1e-6 / period:.3f} MHz, residual {peak * 1e12:.3f} ps pp")
            figures[label] = (peak, period)
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"kickback: {error}")

    print(f"band = {band}")
    print(f"running_mhz = {1e-6 / figures['running'][1]:.3f}")
    print(f"held_mhz = {1e-6 / figures['held'][1]:.3f}")
    print(f"kickback_pp_ps = {figures['running'][0] * 1e12:.3f}")
    print(f"held_pp_ps = {figures['held'][0] * 1e12:.3f}")

    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
