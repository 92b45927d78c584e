#!/usr/bin/env python3
"""Ring gains and proportional step"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from corner_runs import check_netlist, corner_header, cpu_seconds  # noqa: E402

CELLS = ["hasp_bias", "hasp_ring", "hasp_outbuf", "hasp_pump_p"]
TARGETS = {"575": 575e6, "800": 800e6}
PROBE_BANDS = [4, 7, 10, 13]

# ring runs: 20 ps steps (over 60 a cycle at 800 MHz), edges counted after the bias settles
STEP = 20e-12
STOP = 50e-9
SETTLE = 15e-9
MIN_CYCLES = 10

# small steps about vmid and vpref, and the vprop swing of x32
DELTA_INT = 0.04
DELTA_PROP = 0.04
SWING_X32 = 0.26

# pump_p pulse run: one 4 ns UP pulse, then one 4 ns DOWN pulse
PULSE_STEP = 5e-12
PULSE_STOP = 140e-9
UP_AT, DOWN_AT = 20e-9, 80e-9
BASELINE = (10e-9, 19e-9)
UP_WINDOW = (19e-9, 75e-9)
DOWN_WINDOW = (79e-9, 135e-9)

BAD_LOG = ("simulation interrupted", "timestep too small", "doanalyses:", "error:", "fatal")


def log(message):
    print(f"# gains: {message}", flush=True)


# Measurement

def bias_initial(text):
    """Return the deck with vmid and vpref of every hasp_bias instance held at half the supply by an .ic.

    The kit's xhigh_po model turns negative far above the supply, and in HSPICE compatibility mode gmin
    stepping settled the vmid divider on that second root (vmid near 390 V) even from a .nodeset. An .ic
    holds the two nodes through the operating point and releases them when the transient starts."""
    nodes = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0][0] in "xX" and fields[-1].lower() == "hasp_bias":
            if len(fields) != 10:
                raise ValueError(f"hasp_bias instance with {len(fields) - 2} ports, not 8: {line.strip()}")
            nodes += fields[6:8]
    if not nodes:
        return text
    initial = ".ic " + " ".join(f"v({node})={{vdd/2}}" for node in nodes)
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:1] and line.split()[0].lower() in (".control", ".end"):
            return "\n".join(lines[:index] + [initial] + lines[index:]) + "\n"
    raise ValueError("deck has neither .control nor .end to place its .ic before")


def ring_frequency(t, ph0, ph4, settle=SETTLE, min_cycles=MIN_CYCLES):
    """Return the mean frequency of ph0 - ph4 from its rising zero crossings after settle."""
    edges = measure.crossings(t, np.asarray(ph0) - np.asarray(ph4), 0.0, "rise")
    edges = edges[edges >= settle]
    if edges.size < min_cycles + 1:
        raise ValueError(f"only {edges.size} ring edges after {settle * 1e9:g} ns")
    period, _, _ = measure.fit_grid(edges)
    return 1.0 / period


def estimate_band(frequencies, target):
    """Return the band whose frequency, interpolated between the probed bands, is nearest target."""
    bands = sorted(frequencies)
    if len(bands) < 2:
        raise ValueError("at least two probed bands are needed")
    values = [frequencies[band] for band in bands]
    if any(b >= a for a, b in zip(values[1:], values[:-1])):
        raise ValueError("frequency does not rise with the band")
    grid = np.arange(16)
    slope_low = (values[1] - values[0]) / (bands[1] - bands[0])
    slope_high = (values[-1] - values[-2]) / (bands[-1] - bands[-2])
    estimate = np.interp(grid, bands, values)
    estimate = np.where(grid < bands[0], values[0] + slope_low * (grid - bands[0]), estimate)
    estimate = np.where(grid > bands[-1], values[-1] + slope_high * (grid - bands[-1]), estimate)
    return int(grid[np.argmin(np.abs(estimate - target))])


def nearest_band(frequencies, target):
    """Return the measured band nearest target, which must have a measured neighbour on the far side."""
    if not frequencies:
        raise ValueError("no band measured")
    best = min(frequencies, key=lambda band: abs(frequencies[band] - target))
    side = best + 1 if frequencies[best] < target else best - 1
    if 0 <= side <= 15 and side not in frequencies:
        raise ValueError(f"band {best} is nearest {target / 1e6:g} MHz but band {side} was not measured")
    return best


def gain(f_high, f_low, delta):
    """Return the gain in Hz/V from frequencies at +delta and -delta."""
    if not delta > 0:
        raise ValueError("delta must be positive")
    for value in (f_high, f_low):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"frequency {value!r} is not a measured frequency")
    return (f_high - f_low) / (2 * delta)


def pulse_area(t, v, window, baseline):
    """Return the area of v over window after removing its mean over baseline, in V s."""
    t, v = measure._check_waveform(t, v)
    for start, end in (window, baseline):
        if not (t[0] <= start < end <= t[-1]):
            raise ValueError(f"window {start:g} to {end:g} s lies outside the run")
    rest = (t >= baseline[0]) & (t <= baseline[1])
    if np.count_nonzero(rest) < 2:
        raise ValueError("baseline holds fewer than two points")
    level = np.trapezoid(v[rest], t[rest]) / (t[rest][-1] - t[rest][0])
    inside = (t >= window[0]) & (t <= window[1])
    return float(np.trapezoid(v[inside] - level, t[inside]))


def step_ps(kvco, area, frequency):
    """Return the phase step in ps of a pulse of the given vprop area, for kvco in Hz/V."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency!r} is not a measured frequency")
    return kvco * area / frequency * 1e12


def summarize(kvco_p, frequency, up_area, down_area):
    """Return the steps of every target for an UP and a DOWN pulse, their least and greatest, and the sign.

    kvco_p and frequency map each target name to Hz/V and Hz. The sign is 1 only when every gain is
    positive, the UP pulse raises vprop and the DOWN pulse lowers it."""
    if set(kvco_p) != set(frequency) or not kvco_p:
        raise ValueError("gains and frequencies must cover the same targets")
    steps = {}
    for name in kvco_p:
        steps[f"step_ps_{name}"] = step_ps(kvco_p[name], up_area, frequency[name])
        steps[f"step_down_ps_{name}"] = -step_ps(kvco_p[name], down_area, frequency[name])
    values = list(steps.values())
    sign = int(all(value > 0 for value in kvco_p.values()) and up_area > 0 and down_area < 0)
    return steps, min(values), max(values), sign


# Decks

def header_supply(header):
    """Return the supply that the corner header sets with .param vdd."""
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header, re.M | re.I)
    if not match:
        raise ValueError("header sets no numeric vdd")
    return float(match.group(1))


def per_point(value, points, what):
    """Return value once for each point, from one number or a sequence of one a point."""
    values = list(value) if isinstance(value, (list, tuple)) else [value] * len(points)
    if len(values) != len(points):
        raise ValueError(f"{len(values)} {what} values for {len(points)} points")
    for item in values:
        if not (isinstance(item, (int, float)) and math.isfinite(item) and item > 0):
            raise ValueError(f"{what} {item!r} is not a positive time")
    return values


def ring_deck(header, netlist, points, name, stop=STOP, vint_from_vmid=True, step=STEP, split=None):
    """Return a deck that runs the ring once for each (band, dvint, dvprop) and writes point<n>.raw.

    dvint is an offset from vmid, or with vint_from_vmid false the vint voltage itself. stop, step and
    vint_from_vmid hold for every run or are sequences with one value a point. Every run starts from ph0 low and ph4 high, or with split in volts from ph0 and ph4
    that far below and above half the supply."""
    supply = header_supply(header)
    stops = per_point(stop, points, "stop")
    steps = per_point(step, points, "step")
    from_vmid = list(vint_from_vmid) if isinstance(vint_from_vmid, (list, tuple)) else [vint_from_vmid] * len(points)
    if len(from_vmid) != len(points):
        raise ValueError(f"{len(from_vmid)} vint references for {len(points)} points")

    # Each run alters the sources in place, because a reset would read the kit's models again (over a
    # second a run); every tran still starts from its own operating point.
    runs = []
    for index, (band, dvint, dvprop) in enumerate(points):
        if band not in range(16):
            raise ValueError(f"point {index}: band {band!r} is not a code from 0 to 15")
        if not steps[index] < stops[index]:
            raise ValueError(f"point {index}: step {steps[index]:g} s is not under its stop {stops[index]:g} s")
        bits = "".join(f"alter vb{bit} dc = {supply * (int(band) >> bit & 1):g}\n" for bit in range(4))
        runs.append(f"""{bits}alter eint gain = {1 if from_vmid[index] else 0}
alter vdint dc = {dvint:g}
alter vdprop dc = {dvprop:g}
tran {steps[index]:.4g} {stops[index]:.4g} 0 {steps[index]:.4g}
write {name}_point{index}.raw v(ph0) v(ph4)
destroy all""")
    loads = "".join(f"xbuf{k} vddd vss ph{k} ck{k} tap{k} hasp_outbuf\n"
                    f"cck{k} ck{k} vss 50f\nctap{k} tap{k} vss 4f\nCw_ph{k} ph{k} vss 8f\n" for k in range(8))
    control = "\n".join(runs)
    if split is None:
        start = ".ic v(ph0)=0 v(ph4)={vdd}"
    elif isinstance(split, (int, float)) and 0 < split < 0.5:
        start = f".ic v(ph0)={{vdd/2-{split:g}}} v(ph4)={{vdd/2+{split:g}}}"
    else:
        raise ValueError(f"start split {split!r} is not a voltage between 0 and 0.5 V")
    return f"""* hasp_bias, hasp_ring and buffers, {name}
{header}.include {netlist}
.options method=trap bypass=0

* supplies, band code and run through 50 ohm
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vss vss 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vrun runs 0 {{vdd}}
rb0 b0 band0 50
rb1 b1 band1 50
rb2 b2 band2 50
rb3 b3 band3 50
rrun runs run 50

* bias feeds the ring, the pump bias outputs into their mirror diodes
xbias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias
xd_pp ib_pp ib_pp vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_pi ib_pi ib_pi vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_vmid vmid vss 10f
Cw_vpref vpref vss 6f
Cw_ib_ring ib_ring vss 5f

* vint and vprop offset from vmid and vpref, each through 1 kohm (eint's gain is 0 where vint is set alone)
eint int_ref 0 vmid 0 1
vdint int_src int_ref 0
rint int_src vint 1k
eprop prop_ref 0 vpref 0 1
vdprop prop_src prop_ref 0
rprop prop_src vprop 1k
Cw_vint vint vss 10f
Cw_vprop vprop vss 6f

xring vdda vss band0 band1 band2 band3 vint vmid vprop vpref run ib_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 hasp_ring

* every phase drives one output buffer with its 50 fF
{loads}
{start}

.control
set num_threads=1
set filetype=binary
{control}
quit 0
.endc
.end
"""


def pulse_deck(header, netlist, name):
    up_edge = UP_AT
    down_edge = DOWN_AT
    return f"""* hasp_bias and hasp_pump_p, one x1 pulse each way, {name}
{header}.include {netlist}
.options method=trap bypass=0

* supplies
vdda vdda 0 {{vdd}}
vss vss 0 0

* bias feeds the pump, the other bias outputs into their mirror diodes
xbias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias
xd_ring ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_pi ib_pi ib_pi vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_ib_pp ib_pp vss 8f
xpump vdda vss up upb dn dnb gp0 gp1 gp2 pp_en ref_lost ib_pp vprop vpref hasp_pump_p

* V-to-I input gates and top-level wires on vprop and vpref
xgp nsp vprop nsp nsp sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 nf=1 mult=3 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgr nsr vpref nsr nsr sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 nf=1 mult=3 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
vsp nsp 0 {{vdd*0.75}}
vsr nsr 0 {{vdd*0.75}}
Cw_vprop vprop vss 6f
Cw_vpref vpref vss 6f

* 4 ns pulses with 150 ps edges through 50 ohm, gear x1
vup ups 0 pulse(0 {{vdd}} {up_edge:g} 150p 150p 3.85n 1u)
rup ups up 50
vupb upbs 0 pulse({{vdd}} 0 {up_edge:g} 150p 150p 3.85n 1u)
rupb upbs upb 50
vdn dns 0 pulse(0 {{vdd}} {down_edge:g} 150p 150p 3.85n 1u)
rdn dns dn 50
vdnb dnbs 0 pulse({{vdd}} 0 {down_edge:g} 150p 150p 3.85n 1u)
rdnb dnbs dnb 50
vgp0 gp0 0 0
vgp1 gp1 0 0
vgp2 gp2 0 0
ven pp_en 0 {{vdd}}
vrl ref_lost 0 0

.control
set num_threads=1
set filetype=binary
tran {PULSE_STEP:.4g} {PULSE_STOP:.4g} 0 {PULSE_STEP:.4g}
write {name}.raw v(vprop) v(vpref)
quit 0
.endc
.end
"""


class Bench:
    def __init__(self, cells=CELLS, folder="build/gains"):
        env = os.environ
        self.header_path = Path(env["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(env.get("SIGNOFF_DIR", folder)).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = corner_header(self.header_path.read_text(), self.header_path.parent)
        check_netlist(self.netlist.read_text(), cells)

    def simulate(self, text, name):
        (self.folder / f"{name}.sp").write_text(text)
        with open(self.folder / f"{name}.log", "w") as out:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                    stdout=out, stderr=subprocess.STDOUT)
        logtext = (self.folder / f"{name}.log").read_text(errors="replace").lower()
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed in {name} (exit {result.returncode})")
        for bad in BAD_LOG:
            if bad in logtext:
                raise RuntimeError(f"ngspice reports '{bad}' in {name}")

    def waveforms(self, raw, stop):
        if not raw.exists():
            raise RuntimeError(f"{raw.name} was not written")
        data = measure.read_raw(raw)
        t = data["time"]
        if t[-1] < stop * (1 - 1e-6):
            raise RuntimeError(f"{raw.name} stopped at {t[-1] * 1e9:.3f} ns")

        # drop repeated time points at breakpoints
        keep = np.concatenate(([True], np.diff(t) > 0))
        return {key: value[keep] for key, value in data.items()}

    def ring_waves(self, points, name, stop=STOP, vint_from_vmid=True, step=STEP, split=None):
        """Run the ring once for each point and return each run's waveforms."""
        stops = per_point(stop, points, "stop")
        for index in range(len(points)):
            (self.folder / f"{name}_point{index}.raw").unlink(missing_ok=True)
        self.simulate(ring_deck(self.header, self.netlist, points, name, stops, vint_from_vmid, step, split),
                      name)
        return [self.waveforms(self.folder / f"{name}_point{index}.raw", stops[index]) for index in range(len(points))]

    def ring(self, points, name, stop=STOP, min_cycles=MIN_CYCLES, vint_from_vmid=True, step=STEP, settle=SETTLE):
        runs = self.ring_waves(points, name, stop, vint_from_vmid, step)
        return [ring_frequency(data["time"], data["v(ph0)"], data["v(ph4)"], settle=settle, min_cycles=min_cycles)
                for data in runs]

    def pulse(self, name):
        raw = self.folder / f"{name}.raw"
        raw.unlink(missing_ok=True)
        self.simulate(pulse_deck(self.header, self.netlist, name), name)
        data = self.waveforms(raw, PULSE_STOP)
        t, difference = data["time"], data["v(vprop)"] - data["v(vpref)"]
        return pulse_area(t, difference, UP_WINDOW, BASELINE), pulse_area(t, difference, DOWN_WINDOW, BASELINE)


def main():
    try:
        bench = Bench()
    except (KeyError, OSError, ValueError) as error:
        raise SystemExit(f"gains: {error}")

    try:
        # probe four bands, then measure the bands beside each estimate
        seen = dict(zip(PROBE_BANDS, bench.ring([(band, 0, 0) for band in PROBE_BANDS], "probe")))
        for band in PROBE_BANDS:
            log(f"band {band} at vint = vmid runs at {seen[band] / 1e6:.2f} MHz")
        wanted = set()
        for target in TARGETS.values():
            guess = estimate_band(seen, target)
            wanted |= {band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 15}
        extra = sorted(wanted - set(seen))
        if extra:
            seen.update(zip(extra, bench.ring([(band, 0, 0) for band in extra], "bands")))
            for band in extra:
                log(f"band {band} at vint = vmid runs at {seen[band] / 1e6:.2f} MHz")
        bands = {name: nearest_band(seen, target) for name, target in TARGETS.items()}

        # step vint and vprop each way on both bands, and swing vprop by the x32 step on 800 MHz
        points = []
        for name in TARGETS:
            band = bands[name]
            points += [(band, DELTA_INT, 0), (band, -DELTA_INT, 0), (band, 0, DELTA_PROP), (band, 0, -DELTA_PROP)]
        points += [(bands["800"], 0, SWING_X32), (bands["800"], 0, -SWING_X32)]
        runs = iter(bench.ring(points, "steps"))
        kvco_i, kvco_p = {}, {}
        for name in TARGETS:
            kvco_i[name] = gain(next(runs), next(runs), DELTA_INT)
            kvco_p[name] = gain(next(runs), next(runs), DELTA_PROP)
            log(f"{name} MHz: band {bands[name]}, Kvco_i {kvco_i[name] / 1e6:.2f} MHz/V, "
                f"Kvco_p {kvco_p[name] / 1e6:.2f} MHz/V")
        linearity = gain(next(runs), next(runs), SWING_X32) / kvco_p["800"]
        log(f"800 MHz: gain over +-{SWING_X32:g} V is {linearity:.3f} of the small-step gain")

        # pump_p's x1 pulse on vprop against vpref
        up_area, down_area = bench.pulse("pulse")
        log(f"x1 pulse area {up_area * 1e12:.3f} mV ns up, {down_area * 1e12:.3f} mV ns down")
        frequency = {name: seen[bands[name]] for name in TARGETS}
        steps, low, high, sign = summarize(kvco_p, frequency, up_area, down_area)
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"gains: {error}")

    for name in TARGETS:
        print(f"band_{name} = {bands[name]}")
        print(f"f_{name}_mhz = {frequency[name] / 1e6:.3f}")
    for name in TARGETS:
        print(f"kvco_i_{name} = {kvco_i[name] / 1e6:.3f}")
    for name in TARGETS:
        print(f"kvco_p_{name} = {kvco_p[name] / 1e6:.3f}")
    print(f"area_up_mv_ns = {up_area * 1e12:.4f}")
    print(f"area_down_mv_ns = {down_area * 1e12:.4f}")
    for key, value in steps.items():
        print(f"{key} = {value:.4f}")
    print(f"step_ps_min = {low:.4f}")
    print(f"step_ps_max = {high:.4f}")
    print(f"prop_sign = {sign}")
    print(f"kvco_p_x32_ratio = {linearity:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
