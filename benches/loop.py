#!/usr/bin/env python3
"""HASP transistor loop bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["hasp_bias", "hasp_ring", "hasp_sampler", "hasp_div5", "hasp_aliasdiv",
         "hasp_detector", "hasp_pump_p", "hasp_pump_i", "hasp_prescaler",
         "hasp_outbuf"]

# Target k = 9: 800 MHz = 6 fs + 50 MHz, alias halved to 25 MHz
F_TARGET = 800e6
F_S = 125e6
F_REF = F_S / 5
F_ALIAS = 50e6
SWAP = 0
DIV2 = 1

# One step setting for every run, because a change of step moves the
# trapezoidal ring frequency by more than the hold range.
STEPS_PER_CYCLE = 200
STEP = 1.0 / (F_TARGET * STEPS_PER_CYCLE)

PRESET_TOLERANCE = 20e3
INITIAL_ERROR = 10e-12
FS_START = 2e-9
EDGE = 150e-12
SOURCE_OHMS = 50
LOAD = "50f"

BAND_CYCLES = 1            # reference cycles a band probe runs
PRESET_CYCLES = 7.5        # reference cycles a preset run runs
CLOSED_CYCLES = 36         # reference cycles of the closed run
JUDGED_CYCLES = 16
SETTLE_SKIP = 140e-9       # start-up of the ring and its bias left out of frequency fits
BAND_SKIP = 20e-9

PROBES = ["v(fs)", "v(xhasp.ph0)", "v(xhasp.ph4)", "v(clk_ref)",
          "v(fb)", "v(xhasp.up)", "v(xhasp.dn)", "v(xhasp.vint)",
          "v(xhasp.vprop)", "v(xhasp.vpref)", "v(ref_lost)", "v(xhasp.alias)",
          "i(vdda)", "i(vddd)"]


def log(message):
    print(f"# loop: {message}", flush=True)


def steps_for(cycles):
    return int(round(cycles / F_REF / STEP))


# Corner and inputs

class Setup:
    def __init__(self, args):
        env = os.environ
        self.corner = args.corner or env.get("SIGNOFF_CORNER", "typical")
        self.process = env.get("SIGNOFF_PROCESS", "")
        self.vdd = float(args.vdd or env.get("SIGNOFF_VDD", "1.8"))
        self.temp = env.get("SIGNOFF_TEMP", "")
        self.header = Path(args.header or env["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(args.netlist or env["SIGNOFF_NETLIST"]).resolve()
        self.workdir = Path(args.dir or env.get("SIGNOFF_DIR", "build/loop")).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.transistors_only = not args.allow_views


def check_header(setup):
    text = setup.header.read_text()
    if not re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", text, re.M):
        raise SystemExit("header sets no vdd")
    vdd = float(re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", text, re.M).group(1))
    if abs(vdd - setup.vdd) > 1e-6:
        raise SystemExit(f"header vdd {vdd} differs from the corner's {setup.vdd}")
    if setup.temp:
        temp = re.search(r"^\.temp\s+(-?[0-9.]+)", text, re.M)
        if not temp or float(temp.group(1)) != float(setup.temp):
            raise SystemExit("header temperature differs from the corner's")
    if setup.process and f"corners/{setup.process}.spice" not in text:
        raise SystemExit(f"header does not load the {setup.process} models")


def check_netlist(setup):
    text = setup.netlist.read_text()
    blocks = dict(re.findall(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.M | re.S | re.I))
    for cell in CELLS:
        body = blocks.get(cell)
        if body is None:
            raise SystemExit(f"netlist lacks {cell}")
        if setup.transistors_only:
            if "sky130_fd_pr__" not in body:
                raise SystemExit(f"{cell} has no kit devices")
            if re.search(r"^\s*[ab]\S*\s", body, re.M | re.I):
                raise SystemExit(f"{cell} holds a behavioural source or XSPICE model")


# Decks

def deck(setup, name, band, vint, pumps_on, fs_delay, steps):
    bits = [(band >> k) & 1 for k in range(4)]
    hi, lo = "vddd", "0"
    code = lambda bit: hi if bit else lo
    enable = code(1 if pumps_on else 0)
    stop = steps * STEP
    ports = " ".join([
        "vdda vddd 0 fs",
        " ".join(code(b) for b in bits),
        code(SWAP), code(DIV2),
        "0 0 0",            # gp2..gp0 at x1
        "0 0 0",            # gi2..gi0 at x1
        hi, enable, enable,  # pd_en pp_en pi_en
        "0 0 0 0",          # cal cal_up cal_dn preset
        hi,                 # run
        " ".join(f"ck{k}" for k in range(8)),
        "clk_ref fb wide ref_lost clk_pre",
    ])
    vdd = setup.vdd
    phases = " ".join(f"v(xhasp.ph{k})={vdd * (1 + np.cos(2 * np.pi * k / 8)) / 2:.4f}"
                      for k in range(8))
    loads = "\n".join(f"cload{k} ck{k} 0 {LOAD}" for k in range(8))
    return f"""* HASP loop {name}
.include {setup.header}
.include {setup.netlist}
.include {ROOT / 'spice' / 'hasp.spice'}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* fs through 50 ohm with real edges
vfs fs_source 0 PULSE(0 {vdd} {FS_START + fs_delay:.6e} {EDGE} {EDGE} {0.5 / F_S - EDGE:.6e} {1 / F_S:.6e})
rfs fs_source fs {SOURCE_OHMS}

xhasp {ports} hasp
{loads}

* preset, loss timer cleared as in a loop that has seen its reference, and the
* phases set to a snapshot of the fundamental mode to start the ring
.ic v(xhasp.vint)={vint:.6f} v(xhasp.xdetector.timer)=0
.ic {phases}

* The beta multiplier has more than one operating point. Guide the operating
* point to the running one, which the start-up circuit reaches on a supply ramp.
.nodeset v(xhasp.xbias.pg)={vdd - 0.78:.3f}

.options method=trap bypass=1 klu
.save {' '.join(PROBES)}
.control
set num_threads=1
set filetype=binary
tran {STEP:.6e} {stop:.6e} 0 {STEP:.6e}
write {name}.raw
quit 0
.endc
.end
"""


def simulate(setup, name, **kw):
    path = setup.workdir / f"{name}.sp"
    path.write_text(deck(setup, name, **kw))
    raw = setup.workdir / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(setup.workdir / f"{name}.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=setup.workdir,
                                stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    logtext = (setup.workdir / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or not raw.exists():
        raise SystemExit(f"ngspice failed in {name} (exit {result.returncode})")
    for bad in ("simulation interrupted", "timestep too small", "doanalyses:"):
        if bad in logtext.lower():
            raise SystemExit(f"ngspice reports '{bad}' in {name}")
    data = measure.read_raw(raw)

    # drop repeated time points that ngspice writes at some breakpoints
    keep = np.concatenate(([True], np.diff(data["time"]) > 0))
    data = {name: values[keep] for name, values in data.items()}
    missing = [p for p in PROBES if p.lower() not in data]
    if missing:
        raise SystemExit(f"{name}: raw file lacks {missing}")
    return data, cpu


# Waveform views

def ring_edges(data, start=SETTLE_SKIP):
    t = data["time"]
    diff = data["v(xhasp.ph0)"] - data["v(xhasp.ph4)"]
    edges = measure.crossings(t, diff, 0.0, "rise")
    return edges[edges >= start]


def edges_of(data, node, vdd, edge="rise"):
    return measure.crossings(data["time"], data[node], vdd / 2, edge)


def ring_frequency(data, start=SETTLE_SKIP):
    edges = ring_edges(data, start)
    period, _, _ = measure.fit_grid(edges)
    return 1.0 / period


# Band and preset search

def probe_band(setup, vmid, band):
    data, cpu = simulate(setup, f"band{band:02d}", band=band, vint=vmid,
                         pumps_on=False, fs_delay=0.0,
                         steps=steps_for(BAND_CYCLES))
    f = ring_frequency(data, BAND_SKIP)
    log(f"band {band}: {f / 1e6:.2f} MHz at vint = vmid ({cpu:.0f} s)")
    return f


def choose_band(setup, vmid):
    low, high = 0, 15
    seen = {}
    while low < high:
        middle = (low + high + 1) // 2
        seen[middle] = probe_band(setup, vmid, middle)
        if seen[middle] <= F_TARGET:
            low = middle
        else:
            high = middle - 1
    for band in (low, low + 1):
        if 0 <= band <= 15 and band not in seen:
            seen[band] = probe_band(setup, vmid, band)
    candidates = [b for b in (low, low + 1) if b in seen]
    return min(candidates, key=lambda b: abs(seen[b] - F_TARGET)), seen


def find_preset(setup, band, vmid, kvco_guess):
    points = []
    runs = []
    vint = vmid
    for attempt in range(6):
        data, cpu = simulate(setup, f"preset{attempt}", band=band, vint=vint,
                             pumps_on=False, fs_delay=0.0,
                             steps=steps_for(PRESET_CYCLES))
        f = ring_frequency(data)
        log(f"preset {attempt}: vint {vint:.6f} V gives {f / 1e6:.6f} MHz "
            f"({(f - F_TARGET) / 1e3:+.1f} kHz, {cpu:.0f} s)")
        points.append((vint, f))
        runs.append(data)
        if abs(f - F_TARGET) <= PRESET_TOLERANCE:
            return vint, f, runs
        if len(points) == 1:
            slope = kvco_guess
        else:
            (v0, f0), (v1, f1) = points[-2], points[-1]
            slope = (f1 - f0) / (v1 - v0) if v1 != v0 else kvco_guess
            if slope <= 0:
                raise SystemExit("ring frequency does not rise with vint")
        vint = vint + (F_TARGET - f) / slope
    raise SystemExit("preset search did not reach 20 kHz in six runs")


# Phase alignment

def decisions(data, vdd):
    """Ring phase at every fs rising edge and the sampler's decision on it."""
    fs_rise = edges_of(data, "v(fs)", vdd, "rise")
    crossings = ring_edges(data)
    period = 1.0 / ring_frequency(data)
    theta, bits = [], []
    for edge in fs_rise:
        last = crossings[crossings <= edge]
        settled = edge + 0.75 / F_S
        if len(last) == 0 or settled > data["time"][-1]:
            continue
        theta.append(((edge - last[-1]) / period) % 1.0)
        bits.append(int(np.interp(settled, data["time"], data["v(xhasp.alias)"]) > vdd / 2))
    return np.array(theta), np.array(bits)


def alignment_error(data, vdd, aperture):
    """Continuous error of the feedback edge in alias time, fb late positive."""
    fs_rise = edges_of(data, "v(fs)", vdd, "rise")
    ref_rise = edges_of(data, "v(clk_ref)", vdd, "rise")
    fb_rise = edges_of(data, "v(fb)", vdd, "rise")
    crossings = ring_edges(data)
    period = 1.0 / F_TARGET
    errors = []
    for ref in ref_rise[ref_rise > SETTLE_SKIP + 10e-9]:
        # sample just before the reference edge, where the bang-bang toggles
        before = fs_rise[fs_rise < ref]
        fb_near = fb_rise[np.abs(fb_rise - ref) < 0.5 / F_REF]
        if len(before) == 0 or len(fb_near) == 0:
            continue
        critical = before[-1]
        sample = fs_rise[fs_rise < fb_near[0]][-1]
        last = crossings[crossings <= sample]
        if len(last) == 0:
            continue

        # phase the sampler really saw, and the edge's place within its bin
        theta = ((sample - last[-1]) / period + aperture) % 1.0
        if theta >= 0.5:
            theta -= 1.0

        # one ring cycle of phase moves an alias edge by one alias period
        errors.append(sample - theta / F_ALIAS - critical)
    if not errors:
        raise SystemExit("no reference and feedback edges to align")
    return float(np.median(errors))


def fs_delay_for(alias_error):
    ratio = F_TARGET / F_ALIAS
    wanted = INITIAL_ERROR * ratio
    fb_period_vco = 2.0 / F_TARGET if DIV2 else 1.0 / F_TARGET
    delay = (alias_error - wanted) / ratio
    return delay % fb_period_vco


# Closed run and judgement

def judge(setup, data):
    t = data["time"]
    vdd = setup.vdd
    end = t[-1]
    start = end - JUDGED_CYCLES / F_REF
    edges = ring_edges(data)
    window = edges[edges >= start]
    widths = []
    for node in ("v(xhasp.up)", "v(xhasp.dn)"):
        for rise, fall in measure.pulses(t, data[node], vdd / 2):
            if rise >= start:
                widths.append(fall - rise)

        # a pulse still open at the end counts to the end
        high = data[node] > vdd / 2
        if high[-1]:
            rises = measure.crossings(t, data[node], vdd / 2, "rise")
            opened = rises[-1] if len(rises) else t[0]
            widths.append(end - max(opened, start))
    report = measure.judge_lock(window, widths, F_TARGET)
    supply = vdd * (-data["i(vdda)"] - data["i(vddd)"])
    report["power_w"] = measure.mean_power(t, np.full_like(t, 1.0), supply, start, end)

    # phase error each reference cycle against the judged grid
    period, t0, _ = measure.fit_grid(window)
    refs = edges_of(data, "v(clk_ref)", vdd, "rise")
    cycle_times, cycle_errors = [], []
    for ref in refs:
        near = edges[np.argmin(np.abs(edges - ref))] if len(edges) else None
        if near is None:
            continue
        k = np.round((near - t0) / period)
        cycle_times.append(ref)
        cycle_errors.append(near - (t0 + k * period))
    settled = measure.settle_time(np.array(cycle_times), np.array(cycle_errors), 25e-12)
    report["settle_s"] = settled
    report["initial_error_s"] = cycle_errors[1] if len(cycle_errors) > 1 else float("nan")
    return report


def main():
    parser = argparse.ArgumentParser(description="HASP transistor loop bench")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--corner")
    parser.add_argument("--vdd")
    parser.add_argument("--allow-views", action="store_true",
                        help="accept behavioural views while debugging")
    parser.add_argument("--closed-only", nargs=3, metavar=("BAND", "VINT", "DELAY"),
                        help="skip the search and close the loop at this preset (debugging)")
    parser.add_argument("--cycles", type=float, default=CLOSED_CYCLES,
                        help="reference cycles of the closed run (debugging)")
    args = parser.parse_args()
    setup = Setup(args)
    log(f"corner {setup.corner}, vdd {setup.vdd} V, in {setup.workdir}")
    check_header(setup)
    check_netlist(setup)

    vmid = setup.vdd / 2
    if args.closed_only:
        band, vint, delay = int(args.closed_only[0]), float(args.closed_only[1]), float(args.closed_only[2])
        return closed(setup, band, vint, delay, args.cycles)
    band, seen = choose_band(setup, vmid)
    log(f"band {band} chosen")
    kvco_guess = 150e6
    vint, f_open, runs = find_preset(setup, band, vmid, kvco_guess)
    print(f"preset_band = {band}")
    print(f"preset_vint_v = {vint:.6f}")
    print(f"preset_error_khz = {(f_open - F_TARGET) / 1e3:.3f}")

    # sampler aperture from every open-loop run, then the phase of the last
    theta, bits = zip(*(decisions(run, setup.vdd) for run in runs))
    aperture, duty, misfits = measure.sampler_aperture(np.concatenate(theta),
                                                       np.concatenate(bits))
    log(f"sampler aperture {aperture / F_TARGET * 1e12:.1f} ps after the fs "
        f"crossing, duty {duty:.3f}, {misfits} misfit decisions")
    print(f"aperture_ps = {aperture / F_TARGET * 1e12:.1f}")
    alias_error = alignment_error(runs[-1], setup.vdd, aperture)
    delay = fs_delay_for(alias_error)
    log(f"open-loop feedback error {alias_error * 1e9:+.3f} ns of alias time, "
        f"fs delayed by {delay * 1e12:.1f} ps")

    closed(setup, band, vint, delay, args.cycles)


def closed(setup, band, vint, delay, cycles):
    steps = steps_for(cycles)
    log(f"closed run: {cycles} reference cycles, {steps} steps")
    data, cpu = simulate(setup, "closed", band=band, vint=vint, pumps_on=True,
                         fs_delay=delay, steps=steps)
    report = judge(setup, data)

    print(f"locked = {int(report['locked'])}")
    print(f"power_mw = {report['power_w'] * 1e3:.3f}")
    print(f"dither_pp_ps = {report['dither_pp_s'] * 1e12:.2f}")
    print(f"freq_ppm = {report['freq_ppm']:.2f}")
    print(f"max_pulse_ns = {report['max_pulse_s'] * 1e9:.3f}")
    print(f"max_residual_ps = {report['max_residual_s'] * 1e12:.2f}")
    if report["settle_s"] is not None:
        print(f"settle_ns = {report['settle_s'] * 1e9:.1f}")
    else:
        log("phase error never settled within 25 ps")
    print(f"initial_error_ps = {report['initial_error_s'] * 1e12:.1f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
