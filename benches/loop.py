#!/usr/bin/env python3
"""HASP transistor loop bench"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from collections import namedtuple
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

F_S = 125e6
F_REF = F_S / 5
TARGET_VARIABLE = "HASP_LOOP_TARGET"
DEFAULT_TARGET = 9

# The settle run's ring is a phase integral, so its step only has to serve the
# sampler at each fs edge, where the fs source's breakpoints refine it anyway.
SETTLE_STEP = 50e-12
DIVIDER_STEP = 10e-12


STEPS_PER_CYCLE = 200.5


def target_of(code):
    """(ring frequency, signed alias, swap, div2) of target code k, the ring at 575 + 25 k MHz."""
    if isinstance(code, str):
        code = code.strip()
        if not re.fullmatch(r"\d+", code):
            raise ValueError(f"target code {code!r} is not a whole number")
        code = int(code)
    if code not in (0, 1, 3, 4, 5, 6, 8, 9):
        raise ValueError(f"target code {code!r} is refused: codes 2 and 7 give no alias, and codes run 0 to 9")
    frequency = 575e6 + 25e6 * code
    alias = frequency - round(frequency / F_S) * F_S
    return frequency, alias, int(alias < 0), int(abs(alias) > 1.5 * F_REF)


def use_target(code):
    """Set the module's target figures; every deck and measurement reads them."""
    global TARGET, F_TARGET, F_ALIAS, ALIAS_SIGN, SWAP, DIV2, STEP, FIT_STEP
    F_TARGET, alias, SWAP, DIV2 = target_of(code)
    TARGET = int(code)
    F_ALIAS = abs(alias)
    ALIAS_SIGN = 1 if alias > 0 else -1

    # Transistor decks keep one step setting, because a change of step moves the
    # trapezoidal ring frequency by more than the hold range (design review R8). It is a
    # 200.5th of a cycle, because at exactly 200 the ring's edges fall at the same place
    # against the steps that restart at every fs edge, and the ring's frequency then moved by
    # up to 44 kHz with a fraction of a picosecond of fs delay (5 kHz at 200.5).
    STEP = 1.0 / (F_TARGET * STEPS_PER_CYCLE)
    FIT_STEP = 1.0 / (F_TARGET * 100)


use_target(DEFAULT_TARGET)

FS_START = 2e-9
EDGE = 150e-12
SOURCE_OHMS = 50
LOAD = "50f"
ENABLE_EDGE = 100e-12
ENABLE_SLACK = 0.1            # of a reference cycle about mid-cycle

# Counts of every run
BAND_RUNS = 6
BAND_STEP_GUESS = 53e6
FIT_SKIP_CYCLES = 8           # ring cycles left out of a fit run, then fitted over
FIT_CYCLES = 14
KVCO_DELTA = 0.02
KVCO_GUESS = 150e6            # Hz/V, for the first step toward the target
DIVIDER_FS_CYCLES = 16
VIEW_CALIBRATIONS = 2
OPEN_SKIP = FS_START + 18e-9  # start of the frequency fit of a settle-deck open-loop run
# The whole deck's ring settles from its operating point with a phase tail of about 0.3 ps at
# 20 ns and under 0.05 ps from 30 ns, which biases a frequency fit that starts at 20 ns by 5 to
# 10 kHz, so its open-loop runs fit the frequency from 35 ns.
WHOLE_SKIP = 35e-9
# The aperture is found in two runs of the sampler deck. The first places 41 decisions evenly over
# the ring cycle; the second walks one phase in five across the edge that the alias's sign makes
# its rising edge, 0.002 cycle at a time over +-0.02 cycle.
COARSE_DECISIONS = 41
FINE_STEP = 0.002
FINE_SPAN = 0.02
APERTURE_SOURCE_OHMS = 50
HARMONICS = 12                # of each ring phase that drives the aperture deck
START_TIME = FS_START + 10e-9  # the settle run's detector starts in the first reference cycle after it
# The whole deck's first reference edge comes on the fourth falling fs edge, about 30 ns in, and
# is the check run's first judged cycle. The ring has settled from its operating point 20 ns in
# (the start point row), and the detector and pumps are enabled together half a reference
# cycle before it, so no pulse is cut short.
FIRST_REF_FALL = 4
JUDGE_FROM = 20e-9
SETTLE_OPEN_STOP = FS_START + 1.5 / F_REF
# 32 ns of edges, because over 16 ns the reading stepped by up to 11 kHz for 13 uV of vint
WHOLE_OPEN_STOP = WHOLE_SKIP + 32e-9
# the first two whole-deck runs need the first judged cycle's error and a rough frequency
SHORT_OPEN_STOP = FS_START + 4e-9 + (FIRST_REF_FALL - 1) / F_S + 1.25e-9 + 10e-9
SETTLE_CYCLES = 40
HELD_CYCLES = 16
CHECK_CYCLES = 10
ONE_RUN_CYCLES = 40
ONE_RUN_ERROR = 10e-12
MIN_AFTER_REVERSAL = 5

# Model comparison with the check run
PULSE_UNIT = 4e-9
MODEL_ENABLE_DELAY = 0.5 / F_REF
MODEL_LEAD_CYCLES = 1         # the period in which detector and pumps are enabled
PUMP_I_DESIGN = 75e-9         # x1 integral pump current of the design
PUMP_CAL_DESIGN = 20e-6       # the plan's calibration leg, idle while cal is low
C_INT = 40e-12
MIN_GAIN_CYCLES = 8
# The ring's frequency follows a pulse's vprop reply with a lag: at slow it stood 130 kHz up 8 to
# 16 ns after an UP pulse, 36 kHz up 16 to 25 ns after, and within a few kilohertz from 25 ns
# until the next cycle's pulses. The model starts from the check run's frequency in these windows.
QUIET_WINDOW = (25e-9, 35e-9)

SETTLE_ERROR = 40e-12
CHECK_STEPS = 2.5             # initial error of the check run in x1 steps, so it reverses in its fourth cycle
PRESET_TOLERANCE = 2.5e3      # open-loop frequency of the check run's own settings against the target
PRESET_RUNS = 8               # whole-deck open-loop runs after the two that find the fs delay
ALIGN_TOLERANCE = 1.0e-12     # miss of the aim that a run at the check run's settings may keep
MIN_SECANT = 20e3             # least frequency span of two runs whose secant replaces the ring fit's slope
ALIGN_LIMIT = 100e-12       # later open-loop runs against the aim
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


# sampler decision boundaries: rising one at phase, falling one duty later, in ring cycles
Aperture = namedtuple("Aperture", "phase duty")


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


def ring_fit_deck(setup, name, band, vint, vprop_offset):
    """Bias, ring, buffers and their loads with vint and vprop driven, fs held low."""
    top = setup.top
    keep = ["xbias", "xring", *top.buffers()]
    keep += [instance for instance in ("xsampler", "xprescaler") if instance in top.instances]

    # pump bias outputs into diode loads
    loads = [f"xd_{net} {net} {net} vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
             for net in ("ib_pp", "ib_pi")]
    part, ports = top.part(keep, loads, ["ib_pp", "ib_pi"], exposed=["vint", "vprop", "vpref"])
    lines, connected = drivers(setup, ports, band, 0.0, None, None, fs_held=True)
    stop = (FIT_SKIP_CYCLES + FIT_CYCLES + 1) / F_TARGET * 1.25
    saves = ["v(xhasp.ph0)", "v(xhasp.ph4)"] + [f"v(xhasp.{net})" for net in top.sampler_inputs()]
    body = [f".include {TOP}", part,
            *lines,
            f"vvint vint 0 {vint:.6f}",
            "evprop vprop offset vpref 0 1",
            f"voffset offset 0 {vprop_offset:.6f}",
            f"xhasp {' '.join(connected)} hasp_part",
            f".ic {ring_ic(setup)}"]
    return deck_text(setup, name, body, FIT_STEP, stop, saves), stop


def sampler_buffers(top):
    """Output buffers whose taps feed the sampler, and the ring phases they read."""
    taps = set(top.sampler_inputs())
    buffers = [name for name in top.buffers() if taps & set(top.instances[name].nets)]
    if len(buffers) != len(taps):
        raise BenchFailure(f"the sampler's inputs {sorted(taps)} come from buffers {buffers}")
    return buffers, [top.instances[name].nets[2] for name in buffers]


def aperture_deck(setup, name, waves, frequency, decisions, phase0=0.0):
    """The sampler, the buffers that feed it and the fs path, with the ring phases they read
    driven from 50 ohm by the fitted ring waveforms at the given frequency, for a count of decisions.

    waves maps each ring phase to (dc, [(amplitude, phase in degrees) of each harmonic]), with the
    rising crossing of ph0 - ph4 at time zero; phase0, in cycles, moves the waves earlier."""
    top = setup.top
    buffers, phases = sampler_buffers(top)
    if sorted(phases) != sorted(waves):
        raise BenchFailure(f"the sampler reads the ring through {phases}, but the waveforms are of {sorted(waves)}")
    # The sampler's own loads stay: div5 on fs and the alias divider on its output, both from
    # the settled state of the bench's dividers run.
    part, ports = top.part(["xsampler", "xdiv5", "xaliasdiv", *buffers], [], [], exposed=phases)
    lines, connected = drivers(setup, ports, 0, 0.0, None, None)
    if setup.divider_start is None:
        raise BenchFailure("the aperture deck needs the dividers' starting state")

    # each phase as a sum of sinusoids from 50 ohm
    for net in phases:
        dc, harmonics = waves[net]
        node = f"{net}_h0"
        lines.append(f"v{net}_h0 {node} 0 {dc:.6f}")
        for k, (amplitude, degrees) in enumerate(harmonics, start=1):
            lines.append(f"v{net}_h{k} {net}_h{k} {node} SIN(0 {amplitude:.6f} {k * frequency:.9e} 0 0 "
                         f"{(degrees + 360 * k * phase0) % 360:.4f})")
            node = f"{net}_h{k}"
        lines.append(f"r{net} {node} {net} {APERTURE_SOURCE_OHMS}")
    stop = FS_START + (decisions + 6) / F_S
    body = [f".include {TOP}", part, *lines, f"xhasp {' '.join(connected)} hasp_part",
            setup.divider_start["div5"], setup.divider_start["aliasdiv"]]
    saves = ["v(fs)", f"v(xhasp.{top.alias_net()})"] + [f"v({net})" for net in phases]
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


def first_judged(refs, fs_delay=0.0):
    """The whole deck's first judged reference edge, from the edges of a run delayed by fs_delay less."""
    later = refs[refs >= JUDGE_FROM]
    if later.size == 0:
        raise BenchFailure(f"no reference edge after {JUDGE_FROM * 1e9:g} ns")
    return later[0] + fs_delay


def check_enables(refs, fs_delay):
    """Detector and pumps on together, half a reference cycle before the first judged edge."""
    at = first_judged(refs, fs_delay) - 0.5 / F_REF
    return at, at


def check_enable(data, vdd, enabled_at, name):
    """The enable must fall half a reference cycle before the run's next reference edge."""
    refs = measure.crossings(data["time"], data["v(clk_ref)"], vdd / 2, "rise")
    later = refs[refs > enabled_at]
    if later.size == 0:
        raise BenchFailure(f"{name}: no reference edge after the enable")
    lead = (later[0] - enabled_at) * F_REF
    log(f"{name}: detector and pumps enabled {lead / F_REF * 1e9:.2f} ns before the first judged reference edge")
    if abs(lead - 0.5) > ENABLE_SLACK:
        raise BenchFailure(f"{name}: enabled {lead / F_REF * 1e9:.2f} ns before a reference edge, not mid-cycle")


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

    # A run toward the target gives Kvco_i as the secant from vmid, which is also the slope
    # the whole deck's open-loop runs step along. It is at least KVCO_DELTA from vmid.
    guess = (F_TARGET - f0) / KVCO_GUESS
    step = math.copysign(max(abs(guess), KVCO_DELTA), guess if guess else 1.0)
    f_int, data_int, edges_int = ring_fit_run(setup, "ring_kvco_i", band, vmid + step, 0.0)
    f_prop, _, _ = ring_fit_run(setup, "ring_kvco_p", band, vmid, KVCO_DELTA)
    kvco_i = (f_int - f0) / step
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

    # the phases that drive the aperture deck, from the run nearest the target
    nearest = (data, edges) if abs(f0 - F_TARGET) < abs(f_int - F_TARGET) else (data_int, edges_int)
    _, phases = sampler_buffers(setup.top)
    fit["waves"] = {net: views.harmonics(nearest[0]["time"], nearest[1], nearest[0][f"v(xhasp.{net})"], HARMONICS)
                    for net in phases}
    for net, tap in taps.items():
        log(f"ring fit: {net} high from {tap['middle'] - tap['width'] / 2:+.3f} to "
            f"{tap['middle'] + tap['width'] / 2:+.3f} cycle, {tap['slope'] / 1e9:.2f} V/ns")
    return fit


# Divider fits

def quiet_moments(data, vdd, clock, high):
    """Middles of the whole phases of a clock at the given level."""
    t = data["time"]
    rises = measure.crossings(t, data[clock], vdd / 2, "rise")
    falls = measure.crossings(t, data[clock], vdd / 2, "fall")
    starts, ends = (rises, falls) if high else (falls, rises)
    moments = [0.5 * (start + ends[ends > start][0]) for start in starts if (ends > start).any()]
    if not moments:
        raise BenchFailure(f"{clock} has no whole {'high' if high else 'low'} phase")
    return moments


def quiet_state(data, vdd, clock, high, prefix, nodes, at=None):
    """Node values in the middle of a whole phase of a clock at the given level, the last one
    unless a moment is given.

    Every flop node must then sit within a quarter of the supply of a rail."""
    t = data["time"]
    moment = quiet_moments(data, vdd, clock, high)[-1] if at is None else at
    state = {node: float(np.interp(moment, t, data[f"v({prefix}.{node})"])) for node in nodes}
    balanced = [node for node, value in state.items() if STORAGE.search(node) and 0.25 < value / vdd < 0.75]
    if balanced:
        raise BenchFailure(f"{prefix} is not settled at {moment * 1e9:.2f} ns: {', '.join(balanced)}")
    return state


def reference_moment(data, vdd, falls_before):
    """The last fs-low moment after which the reference rises on the given falling fs edge."""
    t = data["time"]
    fs_falls = measure.crossings(t, data["v(fs)"], vdd / 2, "fall")
    ref_rises = measure.crossings(t, data["v(clk_ref)"], vdd / 2, "rise")
    chosen = None
    for moment in quiet_moments(data, vdd, "v(fs)", False):
        later = ref_rises[ref_rises > moment]
        if later.size and np.count_nonzero((fs_falls > moment) & (fs_falls < later[0])) == falls_before:
            chosen = moment
    if chosen is None:
        raise BenchFailure(f"the reference never rises on the falling fs edge {falls_before} after a low phase")
    return chosen


def ic_line(prefix, state):
    return ".ic " + " ".join(f"v({prefix}.{node})={value:.4f}" for node, value in state.items())


def divider_start(data, setup):
    """.ic lines that start div5 (fs low) and the alias divider (alias high) in the fit run's settled state.

    The whole deck holds fs low and the sampler holds alias high until fs starts. div5 starts in
    the state that makes its first reference edge on the falling fs edge FIRST_REF_FALL."""
    vdd = setup.vdd
    div5 = quiet_state(data, vdd, "v(fs)", False, "xhasp.xdiv5",
                       views.internal_nodes(setup.netlist_text, "hasp_div5"),
                       at=reference_moment(data, vdd, FIRST_REF_FALL))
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
    alias_falls = measure.crossings(t, data[f"v({alias_node})"], half, "fall")
    result = {}
    for output, node in (("ref", "v(clk_ref)"), ("strobe_early", "v(xhasp.strobe_early)" if "v(xhasp.strobe_early)" in data else "v(strobe_early)"),
                         ("strobe_late", "v(xhasp.strobe_late)" if "v(xhasp.strobe_late)" in data else "v(strobe_late)"),
                         ("fb", f"v({fb_name})")):
        rises = measure.crossings(t, data[node], half, "rise")
        falls = measure.crossings(t, data[node], half, "fall")
        # an undivided alias passes both of its edges to fb
        triggers = alias_rises if output == "fb" else fs_falls
        fall_triggers = alias_falls if output == "fb" and not DIV2 else triggers
        delays = np.concatenate((views.edge_delays(triggers, rises), views.edge_delays(fall_triggers, falls)))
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


def decisions_of(data, vdd, ring_rises, start, alias="v(xhasp.alias)"):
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
        bits.append(int(np.interp(settled, t, data[alias]) > vdd / 2))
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
    return measure.phase_errors(refs, fbs, fs_rises, rises, period, aperture.phase, 1 / F_ALIAS, 1 / F_REF,
                                ALIAS_SIGN, aperture.duty)


def fit_aperture(data, vdd, rises, start, alias="v(xhasp.alias)"):
    theta, bits = decisions_of(data, vdd, rises, start, alias)
    phase, duty, misfits = measure.sampler_aperture(theta, bits)
    return Aperture(phase, duty), misfits


def open_error(data, vdd, settle, aperture, drift):
    """Phase error that a closed run of the same deck will start its judged cycles with, at drift.

    The settle run judges from its pump enable, the whole deck from its first judged reference edge."""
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
    at = enable_times(refs, 0.0)[1] if settle else first_judged(refs)
    return intercept + drift * at, slope, refs


def first_shift(data, vdd, settle, aperture, aim, drift, label):
    """fs delay from an undelayed open-loop run; a delay moves the error only within one ring cycle."""
    expected, slope, _ = open_error(data, vdd, settle, aperture, drift)
    delay = measure.fs_shift(expected, aim, 1.0 / F_TARGET, 1)
    log(f"{label}: open-loop error {expected * 1e12:+.1f} ps expected at the first judged cycle "
        f"(open-loop drift {slope * 1e6:+.2f} ps/us), fs to be delayed by {delay * 1e12:.1f} ps")
    return delay


def second_shift(data, vdd, settle, aperture, aim, drift, delay, label):
    """Refined fs delay and divider parity from an open-loop run with fs already delayed.

    The alias divider's state from the operating point decides which alias edge it passes, so a
    run may land one ring cycle from the aim. The divider then starts in its other state."""
    expected, slope, refs = open_error(data, vdd, settle, aperture, drift)
    period = 1.0 / F_TARGET
    miss = (expected - aim + period / 2) % period - period / 2
    parity = int(bool(DIV2) and abs(expected - aim) > period / 2)
    delay = delay + miss
    enables = enable_times(refs, miss) if settle else check_enables(refs, miss)
    log(f"{label}: open-loop error {expected * 1e12:+.1f} ps expected at the first judged cycle, "
        f"{'other' if parity else 'same'} divider state, fs delayed by {delay * 1e12:.1f} ps")
    return delay, parity, enables, miss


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
    report["rises"] = ring_edges_of(data)
    if report["reversal"] is not None:
        start = judged[report["reversal"]]["ref"] - 0.5 / F_REF
        end = judged[-1]["ref"] + 0.5 / F_REF
        rises = ring_edges_of(data)
        window = rises[(rises >= start) & (rises <= end)]
        report["dither_pp_s"] = measure.dither_pp(window, 1 / F_TARGET)
        report["power_w"] = power_w(data, vdd, start, min(end, t[-1]))
    return report


# The two runs

def replayed_decisions(setup, name, waves, frequency, decisions, phase0=0.0):
    """Run the aperture deck; return the fs edges, the ring phase at each and the decisions."""
    data = run_deck(setup, name, aperture_deck(setup, name, waves, frequency, decisions, phase0))
    _, phases = sampler_buffers(setup.top)
    t = data["time"]
    rises = measure.crossings(t, data[f"v({phases[0]})"] - data[f"v({phases[1]})"], 0.0, "rise")
    got = 1.0 / measure.fit_grid(rises[rises >= OPEN_SKIP])[0]
    if abs(got - frequency) > 1e-4 * frequency:
        raise BenchFailure(f"{name}: the replayed ring runs at {got / 1e6:.4f} MHz, not {frequency / 1e6:.4f} MHz")
    start = FS_START + 1 / F_REF
    edges = measure.crossings(t, data["v(fs)"], setup.vdd / 2, "rise")
    theta, bits = decisions_of(data, setup.vdd, rises, start, f"v(xhasp.{setup.top.alias_net()})")
    edges = edges[edges >= start][:theta.size]
    if edges.size != theta.size or theta.size < decisions:
        raise BenchFailure(f"{name}: {theta.size} decisions against {decisions}")
    return edges, theta, bits


def sweep_aperture(setup, ring_fit):
    """Sampler aperture from the sampler, the buffers that feed it and the fs path, with the ring
    phases replayed from the ring fit's run nearest the target.

    A first run spreads the decisions evenly over the cycle, because near the target the fs edges
    see only five phases of the ring. A second run at the target plus a little walks every fifth
    decision across the edge that makes the rising alias edge, placed there from the first run.
    The sampler kicks the buffers' taps at each fs edge, which transistor buffers feel and a
    B-source tap would not."""
    waves = ring_fit["waves"]
    whole = math.floor(F_TARGET / F_S)
    steps = round((F_TARGET / F_S - whole) * COARSE_DECISIONS)
    coarse_frequency = F_S * (whole + steps / COARSE_DECISIONS)
    edges, theta, bits = replayed_decisions(setup, "aperture_coarse", waves, coarse_frequency, COARSE_DECISIONS)
    try:
        phase, duty, misfits = measure.sampler_aperture(theta, bits, max_gap=1.5 / COARSE_DECISIONS)
    except ValueError as error:
        raise BenchFailure(f"aperture_coarse: {error}") from error
    log(f"aperture_coarse: {phase / F_TARGET * 1e12:.1f} ps after the fs crossing, duty {duty:.3f}, "
        f"{misfits} misfit decisions, decisions {1 / COARSE_DECISIONS:.4f} cycle apart")

    # place every fifth decision of the fine run just before the edge, from the coarse run's phases
    rising = ALIAS_SIGN > 0
    edge = np.mod(-phase if rising else duty - phase, 1.0)
    offset = np.angle(np.mean(np.exp(2j * np.pi * (theta - coarse_frequency * edges)))) / (2 * np.pi)
    fine_frequency = F_TARGET + FINE_STEP * F_S / 5
    phase0 = np.mod(edge - FINE_SPAN - fine_frequency * edges[0] - offset, 1.0)
    count = 5 * math.ceil(2 * FINE_SPAN / FINE_STEP) + 1
    _, theta, bits = replayed_decisions(setup, "aperture_fine", waves, fine_frequency, count, phase0)
    try:
        found = measure.decision_edge(theta, bits, edge, FINE_SPAN * 1.5, rising, 1.5 * FINE_STEP)
    except ValueError as error:
        raise BenchFailure(f"aperture_fine: {error}") from error
    aperture = Aperture(np.mod(-found, 1.0), duty) if rising else Aperture(phase, np.mod(found + phase, 1.0))
    log(f"aperture_fine: the {'rising' if rising else 'falling'} decision edge lies "
        f"{(np.mod(found - edge + 0.5, 1.0) - 0.5) / F_TARGET * 1e12:+.2f} ps from the coarse run's, so the sampler "
        f"aperture is {aperture.phase / F_TARGET * 1e12:.1f} ps after the fs crossing, duty {aperture.duty:.3f}")
    return aperture


def settle_run(setup, ring_fit, div5_fit, alias_fit):
    fits = (ring_fit, div5_fit, alias_fit)
    band, vint = ring_fit["band"], ring_fit["preset"]

    aperture = sweep_aperture(setup, ring_fit)

    # open loop undelayed, then delayed, for the phase and the divider state
    name = "settle_open0"
    data = run_deck(setup, name, settle_deck(setup, name, band, vint, 0.0, 0.0, SETTLE_OPEN_STOP, None, fits))
    delay = first_shift(data, setup.vdd, True, aperture, SETTLE_ERROR, 0.0, name)
    name = "settle_open1"
    data = run_deck(setup, name, settle_deck(setup, name, band, vint, 0.0, delay, SETTLE_OPEN_STOP, None, fits))
    delay, parity, enables, _ = second_shift(data, setup.vdd, True, aperture, SETTLE_ERROR, 0.0, delay, name)

    # closed run from the preset
    name = "settle"
    stop = stop_time(SETTLE_CYCLES, enables[1])
    data = run_deck(setup, name, settle_deck(setup, name, band, vint, 0.0, delay, stop, enables, fits, parity))
    report = judge_held(data, setup.vdd, enables[1], aperture, True)
    report["aperture"] = aperture
    report["prop_gain_v"] = proportional_gain(data, setup.vdd, enables[1])
    log(f"settle run: pump_p gives {report['prop_gain_v'] * 1e3:.3f} mV of vprop - vpref per second of net pulse")
    return report


def ring_frequency(data, settle=False, skip=None):
    rises = ring_edges_of(data, settle)
    rises = rises[rises >= (skip if skip is not None else OPEN_SKIP if settle else WHOLE_SKIP)]
    return 1.0 / measure.fit_grid(rises)[0]


def aligned_start(setup, ring_fit, aperture, aim):
    """Open-loop runs of the whole deck: the fs delay that puts the first judged cycle at aim, the
    alias divider's state, and then, at that delay, vint within PRESET_TOLERANCE of the target by
    the measured frequency.

    The fs delay sets where the solver's steps fall against the ring's edges, and that moves the
    open-loop frequency by up to about 30 kHz, while a small change of vint moves it smoothly. So
    vint is found at the check run's own delay, and the check run repeats the last run's settings."""
    band = ring_fit["band"]
    start = setup.divider_start
    pinned = start["div5"] + "\n" + start["aliasdiv"]
    runs = []

    def open_run(name, vint, delay, divider_ic, stop, skip):
        data = run_deck(setup, name, whole_deck(setup, name, band, vint, delay, stop, None, divider_ic))
        check_start(data, setup.vdd, name)
        frequency = ring_frequency(data, skip=skip)
        runs.append((vint, frequency))
        log(f"{name}: vint {vint:.6f} V gives {frequency / 1e6:.6f} MHz ({(frequency - F_TARGET) / 1e3:+.2f} kHz)")
        return data

    # first run at the ring fit's preset, undelayed, for the phase
    data = open_run("open0", ring_fit["preset"], 0.0, pinned, SHORT_OPEN_STOP, OPEN_SKIP)
    delay = first_shift(data, setup.vdd, False, aperture, aim, 0.0, "open0")

    # second run at the corrected vint, delayed, for the divider state
    vint = measure.next_vint(runs, ring_fit["kvco_i"], F_TARGET, MIN_SECANT)
    data = open_run("open1", vint, delay, pinned, SHORT_OPEN_STOP, OPEN_SKIP)
    delay, parity, enables, _ = second_shift(data, setup.vdd, False, aperture, aim, 0.0, delay, "open1")
    divider_ic = pinned
    if parity:
        nodes = views.internal_nodes(setup.netlist_text, "hasp_aliasdiv")
        divider_ic = start["div5"] + "\n" + flipped_divider(data, setup.vdd, nodes)

    # runs at the check run's own settings: the delay moves only on a miss of the aim, and vint
    # steps along the secant of the runs at the present delay
    previous, at_delay = runs[-1:], []
    for attempt in range(PRESET_RUNS):
        name = f"open{2 + attempt}"
        vint = measure.next_vint(at_delay or previous, ring_fit["kvco_i"], F_TARGET, MIN_SECANT)
        data = open_run(name, vint, delay, divider_ic, WHOLE_OPEN_STOP, WHOLE_SKIP)
        at_delay.append(runs[-1])
        drift = -(runs[-1][1] - F_TARGET) / F_TARGET
        expected, _, refs = open_error(data, setup.vdd, False, aperture, drift)
        miss = expected - aim
        log(f"{name}: open-loop error {expected * 1e12:+.2f} ps expected at the first judged cycle against "
            f"{aim * 1e12:.2f} ps")
        if abs(miss) > ALIGN_LIMIT:
            raise BenchFailure(f"{name}: open-loop error {expected * 1e12:+.1f} ps, {miss * 1e12:+.1f} ps from the aim")
        if abs(miss) > ALIGN_TOLERANCE:
            delay += miss
            previous, at_delay = at_delay[-1:], []
            log(f"{name}: fs delayed by {delay * 1e12:.2f} ps for the next run")
            continue
        if abs(runs[-1][1] - F_TARGET) <= PRESET_TOLERANCE:
            return vint, runs[-1][1], delay, check_enables(refs, 0.0), divider_ic
    raise BenchFailure(f"the open-loop runs leave the ring {(runs[-1][1] - F_TARGET) / 1e3:+.2f} kHz and the first "
                       f"judged cycle {miss * 1e12:+.2f} ps from their aims after {PRESET_RUNS + 2} runs")


def check_start(data, vdd, name):
    # the alias divider is pinned in its alias-high state
    if data["v(xhasp.alias)"][0] < vdd / 2:
        raise BenchFailure(f"{name}: alias starts low, against the alias divider's starting state")


def check_run(setup, ring_fit, settle):
    step = model_params(ring_fit, settle["prop_gain_v"], setup.vdd, setup.corner).step_p_s
    aim = CHECK_STEPS * step
    log(f"check run: aimed at {aim * 1e12:.2f} ps, {CHECK_STEPS} x1 steps of {step * 1e12:.3f} ps")
    vint, frequency, delay, enables, divider_ic = aligned_start(setup, ring_fit, settle["aperture"], aim)
    name = "check"
    stop = stop_time(CHECK_CYCLES, enables[1])
    data = run_deck(setup, name, whole_deck(setup, name, ring_fit["band"], vint, delay, stop, enables, divider_ic))
    check_enable(data, setup.vdd, enables[0], name)
    report = judge_check(data, setup.vdd, enables[1], settle["aperture"])
    report.update(vint=vint, frequency=frequency, aim=aim, aperture=settle["aperture"])
    return report


def one_run(setup, ring_fit, aperture):
    vint, _, delay, enables, divider_ic = aligned_start(setup, ring_fit, aperture, ONE_RUN_ERROR)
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
                  i_up_a=PUMP_I_DESIGN, i_dn_a=PUMP_I_DESIGN, i_cal_up_a=PUMP_CAL_DESIGN,
                  i_cal_dn_a=PUMP_CAL_DESIGN, cal_reach_up=1.0, cal_reach_dn=1.0, c_int_f=C_INT,
                  leak_a=0.0, vmid_v=vdd / 2, window_v=(0.0, vdd))


def model_cycles(params, band, f_start, initial_error, cycles):
    """Model run in the check run's order: detector and pumps enabled together mid-cycle, then the
    judged cycles from the next reference edge, the first of them initial_error from lock.

    Returns one cycle a reference edge with the check run's keys, the error ring late positive and
    the pulse taken as UP after the edge minus DOWN before it. The model counts a late feedback
    edge positive, which a negative alias makes of an early ring."""
    drift = (f_start - F_TARGET) / f_start * MODEL_LEAD_CYCLES / F_REF
    model = Loop(params, vint_v=params.vint_for(band, f_start), phase_s=ALIAS_SIGN * (initial_error + drift))
    enabled = Controls(band=band, swap=SWAP, div2=DIV2, run=1, pd_en=1, pp_en=1, pi_en=1)
    last = model.period(enabled, MODEL_ENABLE_DELAY)
    judged = []
    for _ in range(cycles):
        cycle = model.period(Controls(**vars(enabled)))
        pulse = cycle.up_s - last.dn_s
        judged.append({"ref": cycle.t_start, "count": 1, "place_ok": True, "error": ALIAS_SIGN * cycle.error_s,
                       "pulse": pulse, "proportional": pulse})
        last = cycle
    return judged


def zero_crossing(errors):
    """Cycle, interpolated between reference edges, at which the error first reaches the other sign."""
    errors = np.asarray(errors, dtype=np.float64)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a finite 1-D sequence of at least two cycles")
    if errors[0] == 0:
        raise ValueError("the first cycle has no error to cross from")
    for index in range(1, errors.size):
        if np.sign(errors[index]) != np.sign(errors[0]):
            before, after = errors[index - 1], errors[index]
            return float(index - 1 + before / (before - after))
    return None


def slew(errors, last):
    """Least-squares slope of the error, per cycle, from the first cycle through cycle last."""
    errors = np.asarray(errors, dtype=np.float64)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a finite 1-D sequence")
    if last is None or int(last) != last or not 1 <= last < errors.size:
        raise ValueError(f"cycle {last!r} is not a cycle after the first")
    cycles = np.arange(last + 1, dtype=np.float64)
    return float(np.polyfit(cycles, errors[:last + 1], 1)[0])


def agreement(check_errors, model_errors, initial=None):
    """Model against the check run, in percent of the check run's initial error (or of initial).

    Each slews to its first zero crossing. A slew off by d a cycle misses by d times the check run's
    cycles to its crossing, and a crossing off by n cycles misses by n cycles of the check run's slew;
    the larger miss is taken."""
    check_cross, model_cross = zero_crossing(check_errors), zero_crossing(model_errors)
    if check_cross is None or model_cross is None:
        raise ValueError(f"no zero crossing in the {'check run' if check_cross is None else 'model'}")
    check_slew = slew(check_errors, math.ceil(check_cross))
    model_slew = slew(model_errors, math.ceil(model_cross))
    initial = float(check_errors[0] if initial is None else initial)
    if not (math.isfinite(initial) and initial != 0):
        raise ValueError("the check run starts with no phase error")
    slew_miss = abs(model_slew - check_slew) * check_cross
    crossing_miss = abs(model_cross - check_cross) * abs(check_slew)
    return {"agreement_pct": 100 * max(slew_miss, crossing_miss) / abs(initial),
            "check_slew_s": check_slew, "model_slew_s": model_slew,
            "check_crossing": check_cross, "model_crossing": model_cross}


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
    result = {"step_p_s": params.step_p_s}
    if check["reversal"] is None:
        log("no comparison: the check run has no reversal")
        return result
    boundary = decision_boundary(check["cycles"])
    start = check["initial_error_s"] - boundary
    check_errors = [c["error"] - boundary for c in check["cycles"]]

    # the check run's own frequency between its pulses, up to its first zero crossing
    crossing = zero_crossing(check_errors)
    slewing = check["cycles"][:(math.ceil(crossing) if crossing is not None else len(check["cycles"]))]
    windows = [(c["ref"] + QUIET_WINDOW[0], c["ref"] + QUIET_WINDOW[1]) for c in slewing]
    frequency = measure.windowed_frequency(check["rises"], windows)
    result["quiet_offset_hz"] = frequency - F_TARGET
    log(f"model: band {ring_fit['band']} at {ring_fit['f0'] / 1e6:.3f} MHz, Kvco_i {params.kvco_i_hz_per_v / 1e6:.1f} "
        f"MHz/V, x1 step {params.step_p_s * 1e12:.3f} ps, started at the check run's "
        f"{(frequency - F_TARGET) / 1e3:+.2f} kHz between pulses over {len(windows)} cycles (open loop "
        f"{(check['frequency'] - F_TARGET) / 1e3:+.2f} kHz) and {start * 1e12:+.2f} ps, its "
        f"{check['initial_error_s'] * 1e12:+.2f} ps less its decision point at {boundary * 1e12:+.2f} ps")
    result["boundary_s"] = boundary
    judged = model_cycles(params, ring_fit["band"], frequency, start, CHECK_CYCLES)
    log("model, cycle by cycle (error ps, net pulse ns): " + ", ".join(
        f"{c['error'] * 1e12:+.2f} {c['pulse'] * 1e9:+.0f}" for c in judged))

    # errors as seen from each side's own decision point; the percentage keeps the check run's error
    try:
        result.update(agreement(check_errors, [c["error"] for c in judged], check["initial_error_s"]))
    except ValueError as error:
        log(f"no comparison: {error}")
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
    parser.add_argument("--target", default=os.environ.get(TARGET_VARIABLE, str(DEFAULT_TARGET)),
                        help="target code k, the ring at 575 + 25 k MHz")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        raise SystemExit("loop: give --header and --netlist, or run it from signoff")
    try:
        use_target(args.target)
    except ValueError as error:
        raise SystemExit(f"loop: {error}")

    try:
        setup = Setup(args.header, args.netlist, args.dir, args.corner, args.vdd, args.temp, args.process)
        setup.folder.mkdir(parents=True, exist_ok=True)
        setup.check()
        log(f"corner {setup.corner}, vdd {setup.vdd} V, {args.form} form, in {setup.folder}")
        log(f"target code {TARGET}: {F_TARGET / 1e6:.0f} MHz, alias {ALIAS_SIGN * F_ALIAS / 1e6:+.0f} MHz, "
            f"swap {SWAP}, alias divided by {2 if DIV2 else 1}")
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
        "dither_pp_ps and power_mw from the check run; ring_* from the ring fit runs, all on the netlists "
        "signoff gives (the ring extracted where it has a layout); agreement_pct and model_* from the "
        "model against the check run")
    print(f"target_code = {TARGET}")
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
    figure("initial_error_aim_ps", check["aim"], 1e12)
    figure("initial_error_miss_ps", check["initial_error_s"] - check["aim"], 1e12)
    figure("check_vint_v", check["vint"], 1, 6)
    figure("check_offset_khz", check["frequency"] - F_TARGET, 1e-3)
    figure("check_quiet_offset_khz", compared.get("quiet_offset_hz"), 1e-3)
    print(f"check_count_ok = {int(check['count_ok'])}")
    print(f"check_sign_ok = {int(check['sign_ok'])}")
    if check["reversal"] is not None:
        print(f"check_reversal_cycle = {check['reversal']}")
    print(f"check_cycles_after_reversal = {check['after_reversal']}")
    figure("sampler_aperture_ps", settle["aperture"].phase / F_TARGET, 1e12)
    figure("sampler_duty", settle["aperture"].duty, 1, 3)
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
    figure("check_crossing_cycle", compared.get("check_crossing"), 1, 3)
    figure("model_crossing_cycle", compared.get("model_crossing"), 1, 3)
    figure("model_step_p_ps", compared["step_p_s"], 1e12, 3)
    print_cpu(setup)
    return 0


def print_cpu(setup):
    groups = {"ring_fit": "ring_", "aperture": "aperture", "dividers_fit": "dividers_fit", "views": "views_cal",
              "settle_open": "settle_open", "settle": "settle", "check": "check", "one_run": "one_run"}
    groups.update({name: name for name in sorted(setup.cpu) if re.fullmatch(r"open\d+", name)})
    for label, prefix in groups.items():
        runs = [name for name in setup.cpu if name.startswith(prefix) and (label != "settle" or name == "settle")]
        if runs:
            print(f"cpu_{label}_s = {sum(setup.cpu[name] for name in runs):.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_python_s = {own.ru_utime + own.ru_stime:.1f}")
    print(f"cpu_total_s = {sum(setup.cpu.values()) + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    sys.exit(main())
