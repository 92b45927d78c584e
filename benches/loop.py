#!/usr/bin/env python3
"""HASP transistor loop bench"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

# Put the project root first, because benches/model.py would otherwise shadow the model package.
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loop_views as views  # noqa: E402
import measure  # noqa: E402
from model.loop import Controls, Loop, Params  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "hasp.spice"
CELLS = ["hasp_bias", "hasp_ring", "hasp_sampler", "hasp_div5", "hasp_aliasdiv",
         "hasp_detector", "hasp_pump_p", "hasp_pump_i", "hasp_prescaler",
         "hasp_outbuf"]
FORM_VARIABLE = "HASP_LOOP_FORM"

# Target k = 9: 800 MHz = 6 fs + 50 MHz, alias halved to 25 MHz
F_TARGET = 800e6
F_S = 125e6
F_REF = F_S / 5
F_ALIAS = 50e6
SWAP = 0
DIV2 = 1

# Transistor decks keep one step setting, because a change of step moves the
# trapezoidal ring frequency by more than the hold range (design review R8).
STEP = 1.0 / (F_TARGET * 200)
# The settle run's ring is a phase integral, so its step only has to serve the
# sampler at each fs edge, where the fs source's breakpoints refine it anyway.
SETTLE_STEP = 50e-12
FIT_STEP = 1.0 / (F_TARGET * 100)
DIVIDER_STEP = 10e-12

FS_START = 2e-9
EDGE = 150e-12
SOURCE_OHMS = 50
LOAD = "50f"
ENABLE_EDGE = 100e-12
ENABLE_SLACK = 0.1            # of a reference cycle about mid-cycle

# Counts of every run
BAND_RUNS = 6
BAND_STEP_GUESS = 53e6
FIT_SKIP_CYCLES = 10          # ring cycles left out of a fit run, then fitted over
FIT_CYCLES = 20
KVCO_DELTA = 0.02
DIVIDER_FS_CYCLES = 16
VIEW_CALIBRATIONS = 2
OPEN_STOP = FS_START + 1.5 / F_REF
OPEN_SKIP = FS_START + 18e-9  # start of the frequency fit of an open-loop run
OPEN_DETUNE = -2.5e6          # first whole-deck run, so that the two runs span a secant
APERTURE_DETUNE = 400e3       # settle-deck sweep of the sampler's decisions
APERTURE_SAMPLES = 160     # decisions a sweep: the aperture is known to half a sample, 3.9 ps
APERTURE_RUNS = 4
APERTURE_PROBE = OPEN_SKIP + 80e-9  # stop of a probe that measures the sweep's detune
START_TIME = FS_START + 10e-9  # the detector starts in the first reference cycle after it
SETTLE_CYCLES = 40
HELD_CYCLES = 16
CHECK_CYCLES = 10
ONE_RUN_CYCLES = 40
MIN_AFTER_REVERSAL = 5

# Model comparison with the check run
PULSE_UNIT = 4e-9
MODEL_ENABLE_DELAY = 0.5 / F_REF
MODEL_LEAD_CYCLES = 2         # detector period, then the pump period, before the first judged cycle
PUMP_I_DESIGN = 0.1e-6        # x1 integral pump current of the plan's Loop budget
PUMP_CAL_DESIGN = 20e-6
C_INT = 40e-12
MIN_GAIN_CYCLES = 8

SETTLE_ERROR = 40e-12
CHECK_ERROR = 10e-12
PRESET_TOLERANCE = 20e3
ALIGN_LIMIT = 100e-12       # third open-loop run against the aim
SETTLE_BAND = 25e-12
SIGN_DEADBAND = 1e-12

DIVIDERS = (("xdiv5", "hasp_div5"), ("xaliasdiv", "hasp_aliasdiv"))
STORAGE = re.compile(r"(_m|_mb|_mk|_s|^q\d*|^q\d*b|^qb)$")

PROBES = ["v(fs)", "v(clk_ref)", "v(fb)", "v(xhasp.up)", "v(xhasp.dn)", "v(xhasp.vint)",
          "v(xhasp.vprop)", "v(xhasp.vpref)", "v(xhasp.alias)", "i(vdda)", "i(vddd)"]


def log(message):
    print(f"# loop: {message}", flush=True)


class BenchFailure(Exception):
    pass


# Corner and inputs

class Setup:
    def __init__(self, header, netlist, folder, corner="typical", vdd=None, temp=None, process=None):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.corner = corner
        header_text = self.header.read_text()
        found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.M | re.I)
        if not found:
            raise BenchFailure("header sets no vdd")
        self.header_vdd = float(found.group(1))
        self.vdd = float(vdd) if vdd not in (None, "") else self.header_vdd
        self.temp = temp
        self.process = process
        self.header_text = header_text
        self.netlist_text = self.netlist.read_text()
        self.top = views.TopLevel(TOP.read_text())
        self.cpu = {}
        self.divider_start = None

    def check(self, transistors=True):
        if abs(self.header_vdd - self.vdd) > 1e-6:
            raise BenchFailure(f"header vdd {self.header_vdd} differs from the corner's {self.vdd}")
        if self.temp not in (None, ""):
            temp = re.search(r"^\.temp\s+(-?[0-9.]+)", self.header_text, re.M)
            if not temp or float(temp.group(1)) != float(self.temp):
                raise BenchFailure("header temperature differs from the corner's")
        if self.process and f"corners/{self.process}.spice" not in self.header_text:
            raise BenchFailure(f"header does not load the {self.process} models")
        blocks = dict(re.findall(r"^\.subckt\s+(\S+)(.*?)^\.ends", self.netlist_text, re.M | re.S | re.I))
        for cell in CELLS:
            body = blocks.get(cell)
            if body is None:
                raise BenchFailure(f"netlist lacks {cell}")
            body = re.sub(r"^.*\n(\+.*\n)*", "", body, count=1)
            if transistors:
                if "sky130_fd_pr__" not in body:
                    raise BenchFailure(f"{cell} has no kit devices")
                if re.search(r"^\s*[ab]\S*\s", body, re.M | re.I):
                    raise BenchFailure(f"{cell} holds a behavioural source or XSPICE model")


# Decks

def code_net(bit):
    return "vddd" if bit else "0"


def enable_source(name, net, vdd, at):
    if at is None:
        return f"v{name} {net} 0 0"
    if at <= 0:
        return f"v{name} {net} 0 {vdd}"
    return f"v{name} {net} 0 PWL(0 0 {at:.6e} 0 {at + ENABLE_EDGE:.6e} {vdd})"


def drivers(setup, ports, band, fs_delay, detector_at, pumps_at, fs_held=False):
    """Sources and loads for whichever hasp ports a deck exposes."""
    vdd = setup.vdd
    nets = {"vss": "0", "fs": "0" if fs_held else "fs", "swap": code_net(SWAP), "div2": code_net(DIV2), "run": "vddd",
            "cal": "0", "cal_up": "0", "cal_dn": "0", "preset": "0"}
    for k in range(3):
        nets[f"gp{k}"] = "0"
        nets[f"gi{k}"] = "0"
    for k in range(4):
        nets[f"band{k}"] = code_net((band >> k) & 1)
    lines = [f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}"]
    if "fs" in ports and not fs_held:
        lines += [f"vfs fs_source 0 PULSE(0 {vdd} {FS_START + fs_delay:.6e} {EDGE} {EDGE} "
                  f"{0.5 / F_S - EDGE:.6e} {1 / F_S:.6e})",
                  f"rfs fs_source fs {SOURCE_OHMS}"]
    for port, at in (("pd_en", detector_at), ("pp_en", pumps_at), ("pi_en", pumps_at)):
        if port in ports:
            lines.append(enable_source(port, port, vdd, at))
    for port in ports:
        if re.fullmatch(r"ck\d+", port):
            lines.append(f"cload_{port} {port} 0 {LOAD}")
    connected = [nets.get(port, port) for port in ports]
    return lines, connected


def ring_ic(setup, prefix="xhasp"):
    vdd = setup.vdd
    return " ".join(f"v({prefix}.ph{k})={vdd * (1 + np.cos(2 * np.pi * k / 8)) / 2:.4f}" for k in range(8))


def timer_ic(setup):
    # loss timer cleared, as in a loop that has seen its reference
    body = re.search(r"^\.subckt\s+hasp_detector\s.*?^\.ends", setup.netlist_text, re.M | re.S | re.I)
    if body and re.search(r"\btimer\b", body.group(0)):
        return ".ic v(xhasp.xdetector.timer)=0"
    return ""


def deck_text(setup, name, body, step, stop, saves, cells=True):
    include = [f".include {setup.header}"]
    if cells:
        include.append(f".include {setup.netlist}")
    return "\n".join([
        f"* HASP loop bench, {name}",
        *include,
        *body,
        ".options method=trap bypass=0",
        f".save {' '.join(saves)}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        f"write {name}.raw",
        "rusage all",
        "quit 0",
        ".endc",
        ".end",
        ""])


def ring_fit_deck(setup, name, band, vint, vprop_offset, stop=None):
    """Bias, ring, buffers and their loads with vint and vprop driven.

    fs is held low for a fit run; given a stop, it runs and clocks the sampler."""
    top = setup.top
    keep = ["xbias", "xring", *top.buffers()]
    keep += [instance for instance in ("xsampler", "xprescaler") if instance in top.instances]

    # pump bias outputs into diode loads
    loads = [f"xd_{net} {net} {net} vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
             for net in ("ib_pp", "ib_pi")]
    part, ports = top.part(keep, loads, ["ib_pp", "ib_pi"], exposed=["vint", "vprop", "vpref"])
    clocked = stop is not None
    lines, connected = drivers(setup, ports, band, 0.0, None, None, fs_held=not clocked)
    if not clocked:
        stop = (FIT_SKIP_CYCLES + FIT_CYCLES + 1) / F_TARGET * 1.25
    saves = ["v(xhasp.ph0)", "v(xhasp.ph4)"] + [f"v(xhasp.{net})" for net in top.sampler_inputs()]
    if clocked:
        saves += ["v(fs)", f"v(xhasp.{top.alias_net()})"]
    body = [f".include {TOP}", part,
            *lines,
            f"vvint vint 0 {vint:.6f}",
            "evprop vprop offset vpref 0 1",
            f"voffset offset 0 {vprop_offset:.6f}",
            f"xhasp {' '.join(connected)} hasp_part",
            f".ic {ring_ic(setup)}"]
    return deck_text(setup, name, body, FIT_STEP, stop, saves), stop


def dividers_fit_deck(setup, name):
    """div5 and the alias divider loaded by the detector, fs and a 50 MHz alias from 50 ohm."""
    top = setup.top
    alias = top.alias_net()
    part, ports = top.part(["xdiv5", "xaliasdiv", "xdetector"], [], [], exposed=[alias])
    lines, connected = drivers(setup, ports, 0, 0.0, None, None)
    vdd = setup.vdd
    stop = FS_START + DIVIDER_FS_CYCLES / F_S
    body = [f".include {TOP}", part, *lines,
            f"valias alias_source 0 PULSE(0 {vdd} {FS_START + 1.3e-9:.6e} {EDGE} {EDGE} "
            f"{0.5 / F_ALIAS - EDGE:.6e} {1 / F_ALIAS:.6e})",
            f"ralias alias_source {alias} {SOURCE_OHMS}",
            f"xhasp {' '.join(connected)} hasp_part", timer_ic(setup)]
    saves = ["v(fs)", f"v({alias})", "v(clk_ref)", "v(xhasp.strobe_early)", "v(xhasp.strobe_late)", "v(fb)"]
    for instance, cell in DIVIDERS:
        saves += [f"v(xhasp.{instance}.{node})" for node in views.internal_nodes(setup.netlist_text, cell)]
    return deck_text(setup, name, body, DIVIDER_STEP, stop, saves), stop


def view_calibration_deck(setup, name, div5_fit, alias_fit):
    """The divider views alone, on the same stimulus as their fit."""
    div5_ports = views.subckt_ports(setup.netlist_text, "hasp_div5")
    alias_ports = views.subckt_ports(setup.netlist_text, "hasp_aliasdiv")
    vdd = setup.vdd
    stop = FS_START + DIVIDER_FS_CYCLES / F_S
    by_port = {"vddd": "vddd", "vss": "0", "fs": "fs", "ref": "clk_ref", "strobe_early": "strobe_early",
               "strobe_late": "strobe_late", "alias": "alias", "div2": code_net(DIV2), "fb": "fb"}
    body = [views.div5_view(div5_ports, div5_fit, vdd),
            views.aliasdiv_view(alias_ports, alias_fit, vdd),
            f"vddd vddd 0 {vdd}",
            f"vfs fs_source 0 PULSE(0 {vdd} {FS_START:.6e} {EDGE} {EDGE} {0.5 / F_S - EDGE:.6e} {1 / F_S:.6e})",
            f"rfs fs_source fs {SOURCE_OHMS}",
            "cfs fs 0 15f",
            f"valias alias_source 0 PULSE(0 {vdd} {FS_START + 1.3e-9:.6e} {EDGE} {EDGE} "
            f"{0.5 / F_ALIAS - EDGE:.6e} {1 / F_ALIAS:.6e})",
            f"ralias alias_source alias {SOURCE_OHMS}",
            "calias alias 0 4f",
            views.instance_line("xdiv5", "loop_div5_view", div5_ports, by_port),
            views.instance_line("xaliasdiv", "loop_aliasdiv_view", alias_ports, by_port),
            f".ic {views.div5_ic('xdiv5')} {views.aliasdiv_ic('xaliasdiv')}"]
    saves = ["v(fs)", "v(alias)", "v(clk_ref)", "v(strobe_early)", "v(strobe_late)", "v(fb)"]
    return deck_text(setup, name, body, DIVIDER_STEP, stop, saves, cells=False), stop


def settle_part(setup, ring_fit, div5_fit, alias_fit):
    """Bias, sampler, detector and pumps on transistors; ring, div5 and alias divider as views."""
    top = setup.top
    taps = top.sampler_inputs()
    div5 = top.instances["xdiv5"]
    aliasdiv = top.instances["xaliasdiv"]
    div5_ports = views.subckt_ports(setup.netlist_text, "hasp_div5")
    alias_ports = views.subckt_ports(setup.netlist_text, "hasp_aliasdiv")
    if len(div5_ports) != len(div5.nets) or len(alias_ports) != len(aliasdiv.nets):
        raise BenchFailure("top level and netlist disagree on the divider ports")
    extra = [views.ring_view(ring_fit, F_TARGET, taps),
             views.div5_view(div5_ports, div5_fit, setup.vdd),
             views.aliasdiv_view(alias_ports, alias_fit, setup.vdd),
             f"xring vint vmid vprop vpref vss {' '.join(taps)} loop_ring_view",
             views.instance_line("xdiv5", "loop_div5_view", div5_ports, dict(zip(div5_ports, div5.nets))),
             views.instance_line("xaliasdiv", "loop_aliasdiv_view", alias_ports, dict(zip(alias_ports, aliasdiv.nets))),
             # ring bias input as a diode load
             "xd_ring ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    nets = set(taps) | set(div5.nets) | set(aliasdiv.nets) | {"vint", "vmid", "vprop", "vpref", "ib_ring"}
    return top.part(["xbias", "xsampler", "xdetector", "xpump_p", "xpump_i"], extra, nets)


def settle_deck(setup, name, band, vint, theta, fs_delay, stop, enables, fits, parity=0):
    part, ports = settle_part(setup, *fits)
    lines, connected = drivers(setup, ports, band, fs_delay, *(enables or (None, None)))
    taps = setup.top.sampler_inputs()
    body = [part, *lines,
            f"xhasp {' '.join(connected)} hasp_part",
            f".ic v(xhasp.vint)={vint:.6f} v(xhasp.xring.theta)={theta:.6f}",
            f".ic {views.div5_ic('xhasp.xdiv5')} {views.aliasdiv_ic('xhasp.xaliasdiv', parity, DIV2)}",
            timer_ic(setup)]
    saves = PROBES + ["v(xhasp.xring.theta)"] + [f"v(xhasp.{net})" for net in taps]
    return deck_text(setup, name, body, SETTLE_STEP, stop, saves), stop


def whole_deck(setup, name, band, vint, fs_delay, stop, enables, divider_ic=""):
    """Every block on transistors, joined by the top level.

    divider_ic sets the starting state of div5 and the alias divider, whose flops can otherwise
    sit at their balance point in the operating point."""
    ports = setup.top.ports
    lines, connected = drivers(setup, ports, band, fs_delay, *(enables or (None, None)))
    body = [f".include {TOP}", *lines,
            f"xhasp {' '.join(connected)} hasp",
            f".ic v(xhasp.vint)={vint:.6f}",
            f".ic {ring_ic(setup)}",
            divider_ic,
            timer_ic(setup)]
    saves = PROBES + ["v(xhasp.ph0)", "v(xhasp.ph4)"]
    for instance, cell in DIVIDERS:
        saves += [f"v(xhasp.{instance}.{node})" for node in views.internal_nodes(setup.netlist_text, cell)]
    return deck_text(setup, name, body, STEP, stop, saves), stop


def enable_times(refs, fs_delay):
    """Detector on halfway between reference edges, the pumps one reference cycle later.

    refs are the reference edges of an open-loop run of the same deck. A tri-state detector
    enabled between a reference edge and a late feedback edge pairs each feedback edge with the
    next reference edge and holds 36 ns pulses of the wrong sign, so the enable comes mid-cycle."""
    later = refs[refs >= START_TIME]
    if later.size == 0:
        raise BenchFailure("no reference edge after the start-up")
    detector = later[0] + fs_delay + 0.5 / F_REF
    return detector, detector + 1 / F_REF


def check_enable(data, vdd, detector_at, name):
    """The detector enable must fall mid-cycle between the run's own reference edges."""
    refs = measure.crossings(data["time"], data["v(clk_ref)"], vdd / 2, "rise")
    phase = measure.cycle_phase(refs, detector_at, 1 / F_REF)
    log(f"{name}: detector enabled {phase / F_REF * 1e9:.2f} ns after its reference edge")
    if abs(phase - 0.5) > ENABLE_SLACK:
        raise BenchFailure(f"{name}: detector enabled {phase / F_REF * 1e9:.2f} ns after a reference edge, "
                           f"not mid-cycle")


def stop_time(cycles, pumps_at):
    # the last judged cycle needs its pulses and the proportional node's reply
    return pumps_at + (cycles - 0.5) / F_REF + 12e-9


# Runs

def simulate(setup, name, text, stop, needed):
    path = setup.folder / f"{name}.sp"
    path.write_text(text)
    raw = setup.folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(setup.folder / f"{name}.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=setup.folder,
                                stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    setup.cpu[name] = cpu
    text_log = (setup.folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or not raw.exists():
        raise BenchFailure(f"ngspice failed in {name} (exit {result.returncode})")
    for bad in ("simulation interrupted", "timestep too small", "doanalyses:", "singular matrix", "error:"):
        if bad in text_log.lower():
            raise BenchFailure(f"ngspice reports '{bad}' in {name}")
    data = measure.read_raw(raw)
    keep = np.concatenate(([True], np.diff(data["time"]) > 0))
    data = {key: values[keep] for key, values in data.items()}
    missing = [probe for probe in needed if probe.lower() not in data]
    if missing:
        raise BenchFailure(f"{name}: raw file lacks {missing}")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchFailure(f"{name} stopped at {data['time'][-1] * 1e9:.3f} ns")
    points = data["time"].size
    transient = re.search(r"Transient analysis time = (\S+)", text_log)
    elapsed = re.search(r"Total elapsed time \(seconds\) = (\S+)", text_log)
    transient = float(transient.group(1)) if transient else float("nan")
    elapsed = float(elapsed.group(1)) if elapsed else float("nan")
    log(f"{name}: {points} time points, {cpu:.0f} s CPU; transient {transient:.0f} s "
        f"({transient / points * 1e3:.2f} ms a point), setup and models {elapsed - transient:.0f} s")
    return data


def saves_of(text):
    return re.search(r"^\.save\s+(.*)$", text, re.M).group(1).split()


def run_deck(setup, name, made):
    text, stop = made
    return simulate(setup, name, text, stop, saves_of(text))


# Ring fit

def ring_fit_run(setup, name, band, vint, vprop_offset):
    data = run_deck(setup, name, ring_fit_deck(setup, name, band, vint, vprop_offset))
    t = data["time"]
    edges = measure.crossings(t, data["v(xhasp.ph0)"] - data["v(xhasp.ph4)"], 0.0, "rise")
    edges = edges[edges >= FIT_SKIP_CYCLES * 1.25 / F_TARGET]
    if edges.size < FIT_CYCLES // 2:
        raise BenchFailure(f"{name}: ring gave {edges.size} edges")
    period, _, _ = measure.fit_grid(edges)
    return 1.0 / period, data, edges


def fit_ring(setup):
    vmid = setup.vdd / 2
    seen = {}

    def probe(band):
        if band not in seen:
            if len(seen) == BAND_RUNS:
                raise BenchFailure(f"no band found in {BAND_RUNS} runs")
            seen[band] = ring_fit_run(setup, f"ring_band{band:02d}", band, vmid, 0.0)
            log(f"ring fit run: band {band} at vint = vmid gives {seen[band][0] / 1e6:.2f} MHz")
        return seen[band][0]

    # secant guess, then single steps until 800 MHz is bracketed
    band = 8
    frequency = probe(band)
    band = int(min(15, max(0, band + round((F_TARGET - frequency) / BAND_STEP_GUESS))))
    while True:
        probe(band)
        below = [b for b in seen if seen[b][0] <= F_TARGET]
        above = [b for b in seen if seen[b][0] >= F_TARGET]
        if below and above and min(above) - max(below) <= 1:
            break
        if (not above and max(seen) == 15) or (not below and min(seen) == 0):
            break
        band = max(below) + 1 if below and (not above or min(above) - max(below) > 1) else min(above) - 1
        band = min(15, max(0, band))
    candidates = [b for b in seen if b in (max(below, default=-1), min(above, default=99))]
    band = min(candidates, key=lambda b: abs(seen[b][0] - F_TARGET))
    f0, data, edges = seen[band]

    # gains about vmid on the chosen band
    f_int, _, _ = ring_fit_run(setup, "ring_kvco_i", band, vmid + KVCO_DELTA, 0.0)
    f_prop, _, _ = ring_fit_run(setup, "ring_kvco_p", band, vmid, KVCO_DELTA)
    kvco_i = (f_int - f0) / KVCO_DELTA
    kvco_p = (f_prop - f0) / KVCO_DELTA
    if kvco_i <= 0 or kvco_p <= 0:
        raise BenchFailure(f"ring gains are not positive: Kvco_i {kvco_i:.3e}, Kvco_p {kvco_p:.3e}")

    # tap waveforms against the ring phase
    t = data["time"]
    taps = {}
    for net in setup.top.sampler_inputs():
        wave = data[f"v(xhasp.{net})"]
        inside = wave[t >= edges[0]]
        taps[net] = views.tap_shape(t, edges, wave, float(inside.min()), float(inside.max()))
    fit = {"band": band, "f0": f0, "vint0": vmid, "kvco_i": kvco_i, "kvco_p": kvco_p, "taps": taps}
    fit["preset"] = vmid + (F_TARGET - f0) / kvco_i
    log(f"ring fit: band {band}, {f0 / 1e6:.3f} MHz at vmid, Kvco_i {kvco_i / 1e6:.1f} MHz/V, "
        f"Kvco_p {kvco_p / 1e6:.1f} MHz/V, preset vint {fit['preset']:.5f} V")
    for net, tap in taps.items():
        log(f"ring fit: {net} high from {tap['middle'] - tap['width'] / 2:+.3f} to "
            f"{tap['middle'] + tap['width'] / 2:+.3f} cycle, {tap['slope'] / 1e9:.2f} V/ns")
    return fit


# Divider fits

def quiet_state(data, vdd, clock, high, prefix, nodes):
    """Node values in the middle of the last whole phase of a clock at the given level.

    Every flop node must then sit within a quarter of the supply of a rail."""
    t = data["time"]
    rises = measure.crossings(t, data[clock], vdd / 2, "rise")
    falls = measure.crossings(t, data[clock], vdd / 2, "fall")
    starts, ends = (rises, falls) if high else (falls, rises)
    moments = [0.5 * (start + ends[ends > start][0]) for start in starts if (ends > start).any()]
    if not moments:
        raise BenchFailure(f"{clock} has no whole {'high' if high else 'low'} phase")
    state = {node: float(np.interp(moments[-1], t, data[f"v({prefix}.{node})"])) for node in nodes}
    balanced = [node for node, value in state.items() if STORAGE.search(node) and 0.25 < value / vdd < 0.75]
    if balanced:
        raise BenchFailure(f"{prefix} is not settled at {moments[-1] * 1e9:.2f} ns: {', '.join(balanced)}")
    return state


def ic_line(prefix, state):
    return ".ic " + " ".join(f"v({prefix}.{node})={value:.4f}" for node, value in state.items())


def divider_start(data, setup):
    """.ic lines that start div5 (fs low) and the alias divider (alias high) in the fit run's settled state.

    The whole deck holds fs low and the sampler holds alias high until fs starts."""
    vdd = setup.vdd
    div5 = quiet_state(data, vdd, "v(fs)", False, "xhasp.xdiv5",
                       views.internal_nodes(setup.netlist_text, "hasp_div5"))
    alias = quiet_state(data, vdd, f"v({setup.top.alias_net()})", True, "xhasp.xaliasdiv",
                        views.internal_nodes(setup.netlist_text, "hasp_aliasdiv"))
    return {"div5": ic_line("xhasp.xdiv5", div5), "aliasdiv": ic_line("xhasp.xaliasdiv", alias)}


def fit_dividers(setup):
    data = run_deck(setup, "dividers_fit", dividers_fit_deck(setup, "dividers_fit"))
    setup.divider_start = divider_start(data, setup)
    log("dividers fit: whole-deck runs start from " + setup.divider_start["div5"][4:])
    log("dividers fit: whole-deck runs start from " + setup.divider_start["aliasdiv"][4:])
    measured = divider_timing(data, setup.vdd, setup.top.alias_net(), "fb")
    div5_fit, alias_fit = stage_fits(measured, setup.vdd)
    for output, item in measured.items():
        log(f"dividers fit: {output} delay {item['delay'] * 1e12:.1f} ps, {item['slope'] / 1e9:.2f} V/ns"
            + (f", high in states {div5_fit[output]['states']}" if output in div5_fit else ""))

    # calibrate the view delays on the views alone
    for attempt in range(VIEW_CALIBRATIONS):
        name = f"views_cal{attempt}"
        view_data = run_deck(setup, name, view_calibration_deck(setup, name, div5_fit, alias_fit))
        got = divider_timing(view_data, setup.vdd, "alias", "fb")
        for output in ("ref", "strobe_early", "strobe_late", "fb"):
            target = div5_fit[output] if output in div5_fit else alias_fit
            miss = measured[output]["delay"] - got[output]["delay"]
            log(f"{name}: {output} view delay {got[output]['delay'] * 1e12:.1f} ps, "
                f"{miss * 1e12:+.1f} ps from the transistors")
            target["miss"] = miss
            if attempt + 1 < VIEW_CALIBRATIONS:
                target["tau"] = max(2e-12, target["tau"] + miss / np.log(2))
    return div5_fit, alias_fit


def divider_timing(data, vdd, alias_node, fb_name):
    t = data["time"]
    half = vdd / 2
    fs_falls = measure.crossings(t, data["v(fs)"], half, "fall")
    alias_rises = measure.crossings(t, data[f"v({alias_node})"], half, "rise")
    result = {}
    for output, node in (("ref", "v(clk_ref)"), ("strobe_early", "v(xhasp.strobe_early)" if "v(xhasp.strobe_early)" in data else "v(strobe_early)"),
                         ("strobe_late", "v(xhasp.strobe_late)" if "v(xhasp.strobe_late)" in data else "v(strobe_late)"),
                         ("fb", f"v({fb_name})")):
        rises = measure.crossings(t, data[node], half, "rise")
        falls = measure.crossings(t, data[node], half, "fall")
        triggers = alias_rises if output == "fb" else fs_falls
        delays = np.concatenate((views.edge_delays(triggers, rises), views.edge_delays(triggers, falls)))
        if delays.size < 2 or not np.all((delays > 0) & (delays < 2e-9)):
            raise BenchFailure(f"{output} does not follow its clock within 2 ns")
        slopes = []
        for edge in np.concatenate((rises, falls)):
            k = np.searchsorted(t, edge)
            slopes.append(abs(data[node][k] - data[node][k - 1]) / (t[k] - t[k - 1]))
        item = {"delay": float(np.mean(delays)), "slope": float(np.median(slopes)), "rises": rises, "falls": falls}
        if output != "fb":
            item["pattern"] = views.div5_pattern(fs_falls, rises, falls)
        else:
            toggles = [np.sum((alias_rises > a) & (alias_rises < b)) for a, b in zip(rises[:-1], rises[1:])]
            if DIV2 and (len(toggles) < 1 or any(count != 2 for count in toggles)):
                raise BenchFailure("alias divider does not halve the alias")
        result[output] = item
    return result


def stage_fits(measured, vdd):
    ref_rise, _ = measured["ref"]["pattern"]
    div5_fit = {}
    for output in ("ref", "strobe_early", "strobe_late"):
        rise, width = measured[output]["pattern"]
        first = (views.DIV5_REF_STATE + rise - ref_rise) % 5
        tau, w = views.output_stage(measured[output]["delay"], measured[output]["slope"], vdd)
        div5_fit[output] = {"states": [(first + k) % 5 for k in range(width)], "tau": tau, "width": w}
    tau, w = views.output_stage(measured["fb"]["delay"], measured["fb"]["slope"], vdd)
    return div5_fit, {"tau": tau, "width": w}


# Phase error, sampler aperture and alignment

def ring_edges_of(data, settle=False):
    t = data["time"]
    if settle:
        phase = F_TARGET * t + data["v(xhasp.xring.theta)"]
        count = np.floor(phase)
        change = np.flatnonzero(np.diff(count) > 0)
        return t[change] + (count[change + 1] - phase[change]) / (phase[change + 1] - phase[change]) * (t[change + 1] - t[change])
    return measure.crossings(t, data["v(xhasp.ph0)"] - data["v(xhasp.ph4)"], 0.0, "rise")


def decisions(data, vdd, ring_rises, start):
    """Ring phase at every fs rising edge and the sampler's decision on it."""
    t = data["time"]
    fs_rises = measure.crossings(t, data["v(fs)"], vdd / 2, "rise")
    period = measure.fit_grid(ring_rises[ring_rises >= start])[0]
    theta, bits = [], []
    for edge in fs_rises[fs_rises >= start]:
        last = ring_rises[ring_rises <= edge]
        settled = edge + 0.75 / F_S
        if last.size == 0 or settled > t[-1]:
            continue
        theta.append(((edge - last[-1]) / period) % 1.0)
        bits.append(int(np.interp(settled, t, data["v(xhasp.alias)"]) > vdd / 2))
    return np.array(theta), np.array(bits)


def cycle_view(data, vdd, settle, aperture):
    """Per reference cycle: reference edge, feedback edges near it, phase error (ring late positive)."""
    t = data["time"]
    half = vdd / 2
    fs_rises = measure.crossings(t, data["v(fs)"], half, "rise")
    refs = measure.crossings(t, data["v(clk_ref)"], half, "rise")
    fbs = measure.crossings(t, data["v(fb)"], half, "rise")
    rises = ring_edges_of(data, settle)
    period = 1.0 / F_TARGET
    refs = refs[refs > fs_rises[0] + 1 / F_S] if fs_rises.size else refs
    return measure.phase_errors(refs, fbs, fs_rises, rises, period, aperture, 1 / F_ALIAS, 1 / F_REF)


def fit_aperture(data, vdd, settle, start):
    rises = ring_edges_of(data, settle)
    theta, bits = decisions(data, vdd, rises, start)
    aperture, duty, misfits = measure.sampler_aperture(theta, bits)
    return aperture, duty, misfits


def open_error(data, vdd, settle, aperture, drift):
    """Phase error that a closed run of the same deck will start its pumps with, and their enable times."""
    cycles = cycle_view(data, vdd, settle, aperture)
    usable = [c for c in cycles if c["error"] is not None]
    if len(usable) < 1:
        raise BenchFailure("no reference cycle to align on")
    times = np.array([c["ref"] for c in usable])
    errors = np.array([c["error"] for c in usable])

    # take the open-loop phase back to the start of the run at its own frequency
    slope = -(ring_frequency(data, settle) - F_TARGET) / F_TARGET
    intercept = float(np.median(errors - slope * times))
    refs = measure.crossings(data["time"], data["v(clk_ref)"], vdd / 2, "rise")
    _, pumps_at = enable_times(refs, 0.0)
    return intercept + drift * pumps_at, slope, refs


def first_shift(data, vdd, settle, aperture, aim, drift, label):
    """fs delay from an undelayed open-loop run; a delay moves the error only within one ring cycle."""
    expected, slope, _ = open_error(data, vdd, settle, aperture, drift)
    delay = measure.fs_shift(expected, aim, 1.0 / F_TARGET, 1)
    log(f"{label}: open-loop error {expected * 1e12:+.1f} ps expected at the pump enable "
        f"(open-loop drift {slope * 1e6:+.2f} ps/us), fs to be delayed by {delay * 1e12:.1f} ps")
    return delay


def second_shift(data, vdd, settle, aperture, aim, drift, delay, label):
    """Refined fs delay and divider parity from an open-loop run with fs already delayed.

    The alias divider's state from the operating point decides which alias edge it passes, so a
    run may land one ring cycle from the aim. The divider then starts in its other state."""
    expected, slope, refs = open_error(data, vdd, settle, aperture, drift)
    period = 1.0 / F_TARGET
    miss = (expected - aim + period / 2) % period - period / 2
    parity = int(abs(expected - aim) > period / 2)
    delay = delay + miss
    enables = enable_times(refs, miss)
    log(f"{label}: open-loop error {expected * 1e12:+.1f} ps expected at the pump enable, "
        f"{'other' if parity else 'same'} divider state, fs delayed by {delay * 1e12:.1f} ps")
    return delay, parity, enables


def flipped_divider(data, vdd, nodes):
    """.ic line that starts the transistor alias divider one toggle away from its operating point."""
    t = data["time"]
    alias = data["v(xhasp.alias)"]
    high = alias[0] > vdd / 2
    rises = measure.crossings(t, alias, vdd / 2, "rise")
    falls = measure.crossings(t, alias, vdd / 2, "fall")
    quiet = []
    for rise in rises:
        if high:
            after = falls[falls > rise]
            if after.size:
                quiet.append(0.5 * (rise + after[0]))
        else:
            before = falls[falls < rise]
            if before.size:
                quiet.append(0.5 * (before[-1] + rise))
    if len(quiet) < 2:
        raise BenchFailure("too few alias edges to read the divider's other state")
    states = [{node: float(np.interp(when, t, data[f"v(xhasp.xaliasdiv.{node})"])) for node in nodes}
              for when in quiet[-2:]]
    start = {node: float(data[f"v(xhasp.xaliasdiv.{node})"][0]) for node in nodes}
    distance = [sum(abs(state[node] - start[node]) for node in nodes) for state in states]
    other = states[int(np.argmax(distance))]
    if max(distance) < vdd:
        raise BenchFailure("alias divider shows no second state")
    return ".ic " + " ".join(f"v(xhasp.xaliasdiv.{node})={value:.4f}" for node, value in other.items())


# Judgement

def pulse_widths(data, vdd, start, end):
    t = data["time"]
    widths = []
    for node in ("v(xhasp.up)", "v(xhasp.dn)"):
        for rise, fall in measure.pulses(t, data[node], vdd / 2):
            if rise >= start and rise < end:
                widths.append(fall - rise)
        if data[node][-1] > vdd / 2:
            rises = measure.crossings(t, data[node], vdd / 2, "rise")
            opened = rises[-1] if rises.size else t[0]
            if opened < end:
                widths.append(end - max(opened, start))
    return widths


def power_w(data, vdd, start, end):
    t = data["time"]
    current = -data["i(vdda)"] - data["i(vddd)"]
    return measure.mean_power(t, np.full_like(t, vdd), current, start, end)


def judge_held(data, vdd, pumps_at, aperture, settle):
    """Lock criterion over the last held cycles, and the settling of the phase error from the pump enable."""
    t = data["time"]
    end = t[-1]
    start = end - HELD_CYCLES / F_REF
    rises = ring_edges_of(data, settle)
    report = measure.judge_lock(rises[rises >= start], pulse_widths(data, vdd, start, end), F_TARGET)
    report["power_w"] = power_w(data, vdd, start, end)
    cycles = [c for c in cycle_view(data, vdd, settle, aperture) if c["error"] is not None]
    times = np.array([c["ref"] for c in cycles])
    errors = np.array([c["error"] for c in cycles])
    after = times >= pumps_at
    held = times >= start
    if not (after.any() and held.any()):
        raise BenchFailure("no judged reference cycle after the pump enable")

    # settling against the final phase, the mean error of the held cycles
    report["final_error_s"] = float(errors[held].mean())
    settled = measure.settle_time(times[after], errors[after] - report["final_error_s"], SETTLE_BAND)
    report["settle_s"] = None if settled is None else settled - pumps_at
    report["initial_error_s"] = errors[after][0]
    return report


def judge_check(data, vdd, pumps_at, aperture):
    cycles = cycle_view(data, vdd, False, aperture)
    judged = [c for c in cycles if c["ref"] >= pumps_at][:CHECK_CYCLES]
    if len(judged) < CHECK_CYCLES:
        raise BenchFailure(f"check run has {len(judged)} of {CHECK_CYCLES} judged reference cycles")
    t = data["time"]
    half = vdd / 2
    for cycle in judged:
        window = (cycle["ref"] - 0.5 / F_REF, min(cycle["ref"] + 0.5 / F_REF, t[-1]))
        cycle["pulse"] = measure.net_pulse(t, data["v(xhasp.up)"], data["v(xhasp.dn)"], half, *window)
        cycle["proportional"] = measure.excursion(t, data["v(xhasp.vprop)"] - data["v(xhasp.vpref)"],
                                                  cycle["ref"] - 6e-9, cycle["ref"] + 10e-9)
    report = measure.judge_check(judged, MIN_AFTER_REVERSAL, SIGN_DEADBAND)
    report["cycles"] = judged
    report["initial_error_s"] = judged[0]["error"]
    if report["reversal"] is not None:
        start = judged[report["reversal"]]["ref"] - 0.5 / F_REF
        end = judged[-1]["ref"] + 0.5 / F_REF
        rises = ring_edges_of(data)
        window = rises[(rises >= start) & (rises <= end)]
        report["dither_pp_s"] = measure.dither_pp(window, 1 / F_TARGET)
        report["power_w"] = power_w(data, vdd, start, min(end, t[-1]))
    return report


# The two runs

def sweep_aperture(setup, ring_fit):
    """Sampler aperture from transistor ring, buffers and sampler with the ring slightly detuned.

    At 800 MHz the fs edges see only five phases of the ring, which leaves the aperture 0.2 cycle
    wide, so the ring drifts through the cycle instead. The sampler kicks the buffers' taps at
    each fs edge, which a tap view driven by a B-source would not feel."""
    sweep = ring_fit["preset"] + APERTURE_DETUNE / ring_fit["kvco_i"]

    # The preset comes from Kvco_i at vmid, which can be far from the slope at the preset, so
    # short probes of the same deck measure the detune and move the sweep point until it lies
    # within 25 % of its aim.
    points = []
    for attempt in range(APERTURE_RUNS):
        name = f"aperture_probe{attempt}"
        data = run_deck(setup, name, ring_fit_deck(setup, name, ring_fit["band"], sweep, 0.0, APERTURE_PROBE))
        detune = ring_frequency(data) - F_TARGET
        log(f"{name}: vint {sweep:.5f} V detunes the ring by {detune / 1e3:+.1f} kHz")
        if abs(detune - APERTURE_DETUNE) <= 0.25 * APERTURE_DETUNE:
            break
        points.append((sweep, detune))
        slope = ring_fit["kvco_i"]
        if len(points) > 1:
            (v0, d0), (v1, d1) = points[-2:]
            if v1 != v0 and (d1 - d0) / (v1 - v0) > 0:
                slope = (d1 - d0) / (v1 - v0)
        sweep += (APERTURE_DETUNE - detune) / slope
    else:
        raise BenchFailure(f"the aperture sweep's detune stayed at {detune / 1e3:+.1f} kHz "
                           f"after {APERTURE_RUNS} probes")

    name = "aperture"
    stop = FS_START + (APERTURE_SAMPLES + 6) / F_S
    data = run_deck(setup, name, ring_fit_deck(setup, name, ring_fit["band"], sweep, 0.0, stop))
    try:
        aperture, duty, misfits = fit_aperture(data, setup.vdd, False, FS_START + 1 / F_REF)
    except ValueError as error:
        raise BenchFailure(f"{name}: {error}") from error
    log(f"{name}: sampler aperture {aperture / F_TARGET * 1e12:.1f} ps after the fs crossing, "
        f"duty {duty:.3f}, {misfits} misfit decisions")
    return aperture


def settle_run(setup, ring_fit, div5_fit, alias_fit):
    fits = (ring_fit, div5_fit, alias_fit)
    band, vint = ring_fit["band"], ring_fit["preset"]

    aperture = sweep_aperture(setup, ring_fit)

    # open loop undelayed, then delayed, for the phase and the divider state
    name = "settle_open0"
    data = run_deck(setup, name, settle_deck(setup, name, band, vint, 0.0, 0.0, OPEN_STOP, None, fits))
    delay = first_shift(data, setup.vdd, True, aperture, SETTLE_ERROR, 0.0, name)
    name = "settle_open1"
    data = run_deck(setup, name, settle_deck(setup, name, band, vint, 0.0, delay, OPEN_STOP, None, fits))
    delay, parity, enables = second_shift(data, setup.vdd, True, aperture, SETTLE_ERROR, 0.0, delay, name)

    # closed run from the preset
    name = "settle"
    stop = stop_time(SETTLE_CYCLES, enables[1])
    data = run_deck(setup, name, settle_deck(setup, name, band, vint, 0.0, delay, stop, enables, fits, parity))
    report = judge_held(data, setup.vdd, enables[1], aperture, True)
    report["aperture"] = aperture
    report["prop_gain_v"] = proportional_gain(data, setup.vdd, enables[1])
    log(f"settle run: pump_p gives {report['prop_gain_v'] * 1e3:.3f} mV of vprop - vpref per second of net pulse")
    return report


def ring_frequency(data, settle=False):
    rises = ring_edges_of(data, settle)
    rises = rises[rises >= OPEN_SKIP]
    return 1.0 / measure.fit_grid(rises)[0]


def aligned_start(setup, ring_fit, aperture):
    """Two open-loop runs on the whole deck: vint within 20 kHz, aperture, fs delay and divider state."""
    band, kvco_i = ring_fit["band"], ring_fit["kvco_i"]
    vint = ring_fit["preset"] + OPEN_DETUNE / kvco_i

    start = setup.divider_start
    pinned = start["div5"] + "\n" + start["aliasdiv"]

    # first run detuned, undelayed
    name = "open0"
    data = run_deck(setup, name, whole_deck(setup, name, band, vint, 0.0, OPEN_STOP, None, pinned))
    check_start(data, setup.vdd, name)
    first = (vint, ring_frequency(data))
    log(f"{name}: vint {vint:.6f} V gives {first[1] / 1e6:.6f} MHz ({(first[1] - F_TARGET) / 1e3:+.1f} kHz)")

    delay = first_shift(data, setup.vdd, False, aperture, CHECK_ERROR, 0.0, name)

    # second run at the corrected vint, delayed
    vint = vint + (F_TARGET - first[1]) / kvco_i
    name = "open1"
    data = run_deck(setup, name, whole_deck(setup, name, band, vint, delay, OPEN_STOP, None, pinned))
    check_start(data, setup.vdd, name)
    second = (vint, ring_frequency(data))
    log(f"{name}: vint {vint:.6f} V gives {second[1] / 1e6:.6f} MHz ({(second[1] - F_TARGET) / 1e3:+.1f} kHz)")
    vint, predicted = measure.preset_from_two([first, second], kvco_i, F_TARGET)
    log(f"open-loop runs: vint {vint:.6f} V predicted at {(predicted - F_TARGET) / 1e3:+.2f} kHz")
    drift = -(predicted - F_TARGET) / F_TARGET
    delay, parity, enables = second_shift(data, setup.vdd, False, aperture, CHECK_ERROR, drift, delay, name)
    divider_ic = pinned
    if parity:
        nodes = views.internal_nodes(setup.netlist_text, "hasp_aliasdiv")
        divider_ic = start["div5"] + "\n" + flipped_divider(data, setup.vdd, nodes)

    # third run at the check run's own vint, delay and divider state
    name = "open2"
    data = run_deck(setup, name, whole_deck(setup, name, band, vint, delay, OPEN_STOP, None, divider_ic))
    expected, _, _ = open_error(data, setup.vdd, False, aperture, drift)
    miss = expected - CHECK_ERROR
    if abs(miss) > ALIGN_LIMIT:
        raise BenchFailure(f"{name}: open-loop error {expected * 1e12:+.1f} ps, {miss * 1e12:+.1f} ps from the aim")
    delay = delay + miss
    log(f"{name}: open-loop error {expected * 1e12:+.2f} ps expected at the pump enable, "
        f"fs delayed by {delay * 1e12:.2f} ps")
    return vint, predicted, aperture, delay, enables, divider_ic


def check_start(data, vdd, name):
    # the alias divider is pinned in its alias-high state
    if data["v(xhasp.alias)"][0] < vdd / 2:
        raise BenchFailure(f"{name}: alias starts low, against the alias divider's starting state")


def check_run(setup, ring_fit, settle):
    vint, predicted, aperture, delay, enables, divider_ic = aligned_start(setup, ring_fit, settle["aperture"])
    name = "check"
    stop = stop_time(CHECK_CYCLES, enables[1])
    data = run_deck(setup, name, whole_deck(setup, name, ring_fit["band"], vint, delay, stop, enables, divider_ic))
    check_enable(data, setup.vdd, enables[0], name)
    report = judge_check(data, setup.vdd, enables[1], aperture)
    report.update(vint=vint, predicted=predicted, aperture=aperture)
    report["passed"] = report["passed"] and abs(predicted - F_TARGET) <= PRESET_TOLERANCE
    return report


def one_run(setup, ring_fit, aperture):
    vint, predicted, aperture, delay, enables, divider_ic = aligned_start(setup, ring_fit, aperture)
    name = "one_run"
    stop = stop_time(ONE_RUN_CYCLES, enables[1])
    data = run_deck(setup, name, whole_deck(setup, name, ring_fit["band"], vint, delay, stop, enables, divider_ic))
    check_enable(data, setup.vdd, enables[0], name)
    return judge_held(data, setup.vdd, enables[1], aperture, False)


# Model against the check run

def proportional_gain(data, vdd, pumps_at):
    """Area of vprop - vpref per unit of net detector pulse, fitted over the reference cycles of a run.

    The fit takes a constant area a cycle as well, so that an offset of vprop from vpref drops out."""
    t = data["time"]
    refs = measure.crossings(t, data["v(clk_ref)"], vdd / 2, "rise")
    half = 0.5 / F_REF
    refs = refs[(refs - half >= pumps_at) & (refs + half <= t[-1])]
    if refs.size < MIN_GAIN_CYCLES:
        raise BenchFailure(f"{refs.size} reference cycles to fit the proportional gain, fewer than {MIN_GAIN_CYCLES}")
    difference = data["v(xhasp.vprop)"] - data["v(xhasp.vpref)"]
    pulses, areas = [], []
    for ref in refs:
        inside = (t >= ref - half) & (t <= ref + half)
        areas.append(np.trapezoid(difference[inside], t[inside]))
        pulses.append(measure.net_pulse(t, data["v(xhasp.up)"], data["v(xhasp.dn)"], vdd / 2, ref - half, ref + half))
    pulses = np.array(pulses)
    if np.ptp(pulses) < PULSE_UNIT:
        raise BenchFailure("net pulses too alike to fit the proportional gain")
    gain, _ = np.polyfit(pulses, np.array(areas), 1)
    if not gain > 0:
        raise BenchFailure(f"proportional gain {gain:.3e} V is not positive")
    return float(gain)


def model_params(ring_fit, prop_gain_v, vdd, corner):
    """Model figures of this corner: the ring fit's band and gains, the settle run's pump_p.

    Only the fitted band is used, so the other bands are filled at the guessed band step."""
    band = ring_fit["band"]
    bands = tuple(ring_fit["f0"] + BAND_STEP_GUESS * (b - band) for b in range(16))
    return Params(corner=corner, band_hz=bands, kvco_i_hz_per_v=ring_fit["kvco_i"],
                  step_p_s=ring_fit["kvco_p"] * prop_gain_v * PULSE_UNIT / F_TARGET,
                  i_up_a=PUMP_I_DESIGN, i_dn_a=PUMP_I_DESIGN, i_cal_a=PUMP_CAL_DESIGN, c_int_f=C_INT,
                  leak_a=0.0, vmid_v=vdd / 2, window_v=(0.0, vdd))


def model_cycles(params, band, f_start, initial_error, cycles):
    """Model run in the check run's order: the detector enabled mid-cycle, the pumps mid-cycle one
    reference cycle later, then the judged cycles from the first reference edge after that.

    Returns one cycle a reference edge with the check run's keys, the pulse taken as UP after the edge
    minus DOWN before it."""
    drift = (f_start - F_TARGET) / f_start * MODEL_LEAD_CYCLES / F_REF
    model = Loop(params, vint_v=params.vint_for(band, f_start), phase_s=initial_error + drift)
    lead = Controls(band=band, swap=SWAP, div2=DIV2, run=1, pd_en=1)
    model.period(lead, MODEL_ENABLE_DELAY)
    last = model.period(Controls(**{**vars(lead), "pp_en": 1, "pi_en": 1}), MODEL_ENABLE_DELAY)
    judged = []
    for _ in range(cycles):
        cycle = model.period(Controls(**{**vars(lead), "pp_en": 1, "pi_en": 1}))
        pulse = cycle.up_s - last.dn_s
        judged.append({"ref": cycle.t_start, "count": 1, "place_ok": True, "error": cycle.error_s,
                       "pulse": pulse, "proportional": pulse})
        last = cycle
    return judged


def slew(errors, reversal):
    """Least-squares slope of the error, per cycle, from the first cycle through the first reversal."""
    errors = np.asarray(errors, dtype=np.float64)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a finite 1-D sequence")
    if reversal is None or int(reversal) != reversal or not 1 <= reversal < errors.size:
        raise ValueError(f"reversal {reversal!r} is not a cycle after the first")
    cycles = np.arange(reversal + 1, dtype=np.float64)
    return float(np.polyfit(cycles, errors[:reversal + 1], 1)[0])


def agreement(check_errors, check_reversal, model_errors, model_reversal, initial=None):
    """Model against the check run, in percent of the check run's initial error (or of initial).

    A slew off by d per cycle misses by d times the check run's cycles to reversal, and a reversal off
    by n cycles misses by n steps of the check run's slew; the larger miss is taken."""
    check_slew = slew(check_errors, check_reversal)
    model_slew = slew(model_errors, model_reversal)
    initial = float(check_errors[0] if initial is None else initial)
    if not (math.isfinite(initial) and initial != 0):
        raise ValueError("the check run starts with no phase error")
    slew_miss = abs(model_slew - check_slew) * check_reversal
    reversal_miss = abs(model_reversal - check_reversal) * abs(check_slew)
    return {"agreement_pct": 100 * max(slew_miss, reversal_miss) / abs(initial),
            "check_slew_s": check_slew, "model_slew_s": model_slew}


def decision_boundary(cycles):
    """Error at which the check run's detector turns from DOWN to UP, midway between the two classes.

    The aperture sweep runs open loop, so the error it calibrates can sit a few picoseconds from the
    closed loop's own decision point, which the model puts at zero."""
    ups = [c["error"] for c in cycles if c["error"] is not None and c["pulse"] > 0]
    downs = [c["error"] for c in cycles if c["error"] is not None and c["pulse"] < 0]
    if not ups or not downs:
        raise ValueError("the check run needs UP and DOWN cycles to place its decision point")
    return 0.5 * (min(ups) + max(downs))


def compare_model(setup, ring_fit, settle, check):
    params = model_params(ring_fit, settle["prop_gain_v"], setup.vdd, setup.corner)
    result = {"step_p_s": params.step_p_s, "model_reversal": None}
    if check["reversal"] is None:
        log("no comparison: the check run has no reversal")
        return result
    boundary = decision_boundary(check["cycles"])
    start = check["initial_error_s"] - boundary
    log(f"model: band {ring_fit['band']} at {ring_fit['f0'] / 1e6:.3f} MHz, Kvco_i {params.kvco_i_hz_per_v / 1e6:.1f} "
        f"MHz/V, x1 step {params.step_p_s * 1e12:.3f} ps, started at {(check['predicted'] - F_TARGET) / 1e3:+.2f} kHz "
        f"and {start * 1e12:+.2f} ps, the check run's {check['initial_error_s'] * 1e12:+.2f} ps less its "
        f"decision point at {boundary * 1e12:+.2f} ps")
    result["boundary_s"] = boundary
    judged = model_cycles(params, ring_fit["band"], check["predicted"], start, CHECK_CYCLES)
    report = measure.judge_check(judged, MIN_AFTER_REVERSAL, SIGN_DEADBAND)
    log("model, cycle by cycle (error ps, net pulse ns): " + ", ".join(
        f"{c['error'] * 1e12:+.2f} {c['pulse'] * 1e9:+.0f}" for c in judged))
    result["model_reversal"] = report["reversal"]
    if report["reversal"] is None:
        log("no comparison: the model has no reversal")
        return result

    # errors as seen from each side's own decision point; the percentage keeps the check run's error
    check_errors = [c["error"] - boundary for c in check["cycles"]]
    result.update(agreement(check_errors, check["reversal"], [c["error"] for c in judged], report["reversal"],
                            check["initial_error_s"]))
    return result


# Report

def figure(name, value, unit_scale=1.0, digits=2):
    if value is None or not np.isfinite(value):
        log(f"{name} has no value")
        print(f"{name} = nan")
        return
    print(f"{name} = {value * unit_scale:.{digits}f}")


def report_check(check):
    log("check run, cycle by cycle (error ps, net pulse ns, vprop - vpref excursion mV, feedback edges):")
    for index, cycle in enumerate(check["cycles"]):
        log(f"  {index}: {cycle['error'] * 1e12 if cycle['error'] is not None else float('nan'):+7.2f} "
            f"{cycle['pulse'] * 1e9:+6.2f} {cycle['proportional'] * 1e3:+7.2f} {cycle['count']} "
            f"{'' if cycle['place_ok'] else 'misplaced'}")
    for key in ("count_ok", "sign_ok", "reversal_ok"):
        log(f"check run: {key.replace('_ok', '')} {'passes' if check[key] else 'fails'}")


def main():
    parser = argparse.ArgumentParser(description="HASP transistor loop bench")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS"))
    parser.add_argument("--form", choices=["two-run", "one-run", "inputs"],
                        default=os.environ.get(FORM_VARIABLE, "two-run"))
    args = parser.parse_args()
    if not args.header or not args.netlist:
        raise SystemExit("loop: give --header and --netlist, or run it from signoff")

    try:
        setup = Setup(args.header, args.netlist, args.dir, args.corner, args.vdd, args.temp, args.process)
        setup.folder.mkdir(parents=True, exist_ok=True)
        setup.check()
        log(f"corner {setup.corner}, vdd {setup.vdd} V, {args.form} form, in {setup.folder}")
        if args.form == "inputs":
            log(f"header and netlist checked; run the one-run form by hand on {setup.header} and {setup.netlist}")
            return 0

        ring_fit = fit_ring(setup)
        if args.form == "one-run":
            fit_dividers(setup)
            report = one_run(setup, ring_fit, sweep_aperture(setup, ring_fit))
            print(f"locked = {report['locked']}")
            figure("power_mw", report["power_w"], 1e3, 3)
            figure("dither_pp_ps", report["dither_pp_s"], 1e12)
            figure("freq_ppm", report["freq_ppm"])
            figure("max_pulse_ns", report["max_pulse_s"], 1e9, 3)
            figure("max_residual_ps", report["max_residual_s"], 1e12)
            figure("settle_ns", report["settle_s"], 1e9, 1)
            figure("initial_error_ps", report["initial_error_s"], 1e12)
            figure("final_error_ps", report["final_error_s"], 1e12)
            print_cpu(setup)
            return 0

        div5_fit, alias_fit = fit_dividers(setup)
        settle = settle_run(setup, ring_fit, div5_fit, alias_fit)
        log(f"settle run: locked {settle['locked']}, {settle['freq_ppm']:+.2f} ppm, pulses up to "
            f"{settle['max_pulse_s'] * 1e9:.2f} ns, edges within {settle['max_residual_s'] * 1e12:.2f} ps")
        check = check_run(setup, ring_fit, settle)
        report_check(check)
        compared = compare_model(setup, ring_fit, settle, check)
    except (BenchFailure, ValueError) as failure:
        print(f"# loop: failed: {failure}", flush=True)
        return 1

    locked = int(settle["locked"] == 1 and check["passed"])
    log("figures: locked from both runs; settle_* from the settle run; initial_error_*, check_*, "
        "dither_pp_ps and power_mw from the check run; ring_* from the ring fit runs; all schematic; "
        "agreement_pct and model_* from the model against the check run")
    print(f"locked = {locked}")
    print(f"settle_locked = {settle['locked']}")
    print(f"check_passed = {int(check['passed'])}")
    figure("settle_ns", settle["settle_s"], 1e9, 1)
    figure("settle_initial_error_ps", settle["initial_error_s"], 1e12)
    figure("settle_initial_error_aim_ps", SETTLE_ERROR, 1e12)
    figure("settle_final_error_ps", settle["final_error_s"], 1e12)
    figure("settle_freq_ppm", settle["freq_ppm"])
    figure("settle_max_pulse_ns", settle["max_pulse_s"], 1e9, 3)
    figure("settle_max_residual_ps", settle["max_residual_s"], 1e12)
    figure("initial_error_ps", check["initial_error_s"], 1e12)
    figure("initial_error_aim_ps", CHECK_ERROR, 1e12)
    figure("initial_error_miss_ps", check["initial_error_s"] - CHECK_ERROR, 1e12)
    figure("check_vint_v", check["vint"], 1, 6)
    figure("check_predicted_khz", check["predicted"] - F_TARGET, 1e-3)
    print(f"check_count_ok = {int(check['count_ok'])}")
    print(f"check_sign_ok = {int(check['sign_ok'])}")
    if check["reversal"] is not None:
        print(f"check_reversal_cycle = {check['reversal']}")
    print(f"check_cycles_after_reversal = {check['after_reversal']}")
    figure("sampler_aperture_ps", settle["aperture"] / F_TARGET, 1e12)
    figure("ring_kvco_i_mhz_per_v", ring_fit["kvco_i"], 1e-6)
    figure("ring_kvco_p_mhz_per_v", ring_fit["kvco_p"], 1e-6)
    print(f"ring_band = {ring_fit['band']}")
    if check["after_reversal"] >= MIN_AFTER_REVERSAL:
        figure("dither_pp_ps", check["dither_pp_s"], 1e12)
        figure("power_mw", check["power_w"], 1e3, 3)
    else:
        log(f"check run: {check['after_reversal']} cycles after the first reversal, fewer than "
            f"{MIN_AFTER_REVERSAL}, so no dither or power")
    figure("agreement_pct", compared.get("agreement_pct"))
    figure("check_decision_point_ps", compared.get("boundary_s"), 1e12)
    figure("check_slew_ps_per_cycle", compared.get("check_slew_s"), 1e12, 3)
    figure("model_slew_ps_per_cycle", compared.get("model_slew_s"), 1e12, 3)
    if compared["model_reversal"] is not None:
        print(f"model_reversal_cycle = {compared['model_reversal']}")
    figure("model_step_p_ps", compared["step_p_s"], 1e12, 3)
    print_cpu(setup)
    return 0


def print_cpu(setup):
    groups = {"ring_fit": "ring_", "aperture": "aperture", "dividers_fit": "dividers_fit", "views": "views_cal",
              "settle_open": "settle_open", "settle": "settle", "open0": "open0", "open1": "open1", "open2": "open2",
              "check": "check", "one_run": "one_run"}
    for label, prefix in groups.items():
        runs = [name for name in setup.cpu if name.startswith(prefix) and (label != "settle" or name == "settle")]
        if runs:
            print(f"cpu_{label}_s = {sum(setup.cpu[name] for name in runs):.1f}")
    print(f"cpu_total_s = {sum(setup.cpu.values()):.1f}")


if __name__ == "__main__":
    sys.exit(main())
