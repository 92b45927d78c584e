#!/usr/bin/env python3
"""Ring frequency drift from -40 to 105 C"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from corner_runs import check_netlist, corner_header, cpu_seconds, nearest_band  # noqa: E402

CELLS = ["hasp_bias", "hasp_ring", "hasp_outbuf"]
TARGET = 800e6
FIRST_BAND = 8
BAND_RUNS = 8
COLD, ROOM, HOT = -40, 27, 105

# 60 ns at 25 ps, about 50 steps a cycle near 800 MHz
STEP = 25e-12
STOP = 60e-9
SETTLE = 20e-9
MIN_CYCLES = 16

# every phase runs 8 fF of wire to one output buffer into 50 fF, and the taps see their wire
LOADS = "".join(f"cwph{k} ph{k} vss 8f\nxbuf{k} vdda vss ph{k} ck{k} tap{k} hasp_outbuf\n"
                f"cck{k} ck{k} vss 50f\nctap{k} tap{k} vss 4f\n" for k in range(8))


def log(message):
    print(f"# drift: {message}", flush=True)


# Measurement

def ring_frequency(t, ph0, ph4, settle=SETTLE, min_cycles=MIN_CYCLES):
    """Return the mean frequency of ph0 - ph4 from its rising zero crossings after settle."""
    edges = measure.crossings(t, np.asarray(ph0) - np.asarray(ph4), 0.0, "rise")
    edges = edges[edges >= settle]
    if edges.size < min_cycles + 1:
        raise ValueError(f"only {edges.size} ring edges after {settle * 1e9:g} ns")
    period, _, _ = measure.fit_grid(edges)
    return 1.0 / period


# Decks

def deck(header, netlist, band, name):
    codes = "\n".join(f"vb{k} band{k} 0 {'{vdd}' if (band >> k) & 1 else 0}" for k in range(4))
    return f"""* hasp_bias and hasp_ring drift, {name}
{header}.include {netlist}
.options method=trap bypass=0

* supplies and static codes
vdda vdda 0 {{vdd}}
vss vss 0 0
{codes}
vrun run 0 {{vdd}}

* bias feeds the ring, vint at vmid and vprop at vpref
xbias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias
xd_pp ib_pp ib_pp vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_pi ib_pi ib_pi vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring vdda vss band0 band1 band2 band3 vmid vmid vpref vpref run ib_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 hasp_ring

{LOADS}
.ic v(ph0)=0 v(ph4)={{vdd}}
.save v(ph0) v(ph4)

.control
set num_threads=1
set filetype=binary
tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}
write {name}.raw
quit 0
.endc
.end
"""


class Bench:
    def __init__(self):
        env = os.environ
        self.header_path = Path(env["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(env.get("SIGNOFF_DIR", "build/drift")).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.header_path.read_text()
        check_netlist(self.netlist.read_text(), CELLS)

    def frequency(self, band, temp, name):
        text = deck(corner_header(self.header, self.header_path.parent, temp), self.netlist, band, name)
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
        if t[-1] < STOP * (1 - 1e-6):
            raise RuntimeError(f"{name} stopped at {t[-1] * 1e9:.3f} ns")

        # drop repeated time points at breakpoints
        keep = np.concatenate(([True], np.diff(t) > 0))
        return ring_frequency(t[keep], data["v(ph0)"][keep], data["v(ph4)"][keep])


def main():
    try:
        bench = Bench()
    except (KeyError, OSError, ValueError) as error:
        raise SystemExit(f"drift: {error}")

    try:
        # find the band nearest 800 MHz at room temperature
        def probe(band):
            frequency = bench.frequency(band, ROOM, f"band{band}_room")
            log(f"band {band} at {ROOM} C runs at {frequency / 1e6:.2f} MHz")
            return frequency

        band, _ = nearest_band(probe, TARGET, FIRST_BAND, BAND_RUNS)
        log(f"band {band} is nearest {TARGET / 1e6:g} MHz")

        # same band and vint, cold then hot
        cold = bench.frequency(band, COLD, "cold")
        log(f"{COLD} C: {cold / 1e6:.2f} MHz")
        hot = bench.frequency(band, HOT, "hot")
        log(f"{HOT} C: {hot / 1e6:.2f} MHz")
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"drift: {error}")

    print(f"band = {band}")
    print(f"cold_mhz = {cold / 1e6:.3f}")
    print(f"hot_mhz = {hot / 1e6:.3f}")
    print(f"drift_mhz = {(hot - cold) / 1e6:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
