"""Fitted behavioural views for the loop's settle run"""

import math
import re

import numpy as np

import measure

TWO_PI = 2 * math.pi

# div5 states in the order a falling fs edge steps them, bits (q0, q1, q2)
DIV5_STATES = [(0, 0, 0), (1, 0, 0), (1, 1, 0), (0, 1, 1), (0, 0, 1)]
DIV5_REF_STATE = 2

# internal time constant of a behavioural flop
FLOP_TAU = 10e-12


# Top level

class Instance:
    def __init__(self, name, nets, cell, line):
        self.name, self.nets, self.cell, self.line = name, nets, cell, line


class TopLevel:
    """The hand-written hasp subcircuit: its ports, instances and wire loads."""

    def __init__(self, text):
        match = re.search(r"^\.subckt\s+hasp\s.*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise ValueError("no .subckt hasp in the top level")
        joined = re.sub(r"\n\+", " ", text[match.start():match.end()])
        lines = [line.strip() for line in joined.splitlines()]
        self.ports = lines[0].split()[2:]
        self.instances = {}
        self.wires = []
        for line in lines[1:]:
            if not line or line.startswith("*") or line.lower().startswith(".ends"):
                continue
            words = line.split()
            if words[0].lower().startswith("x"):
                self.instances[words[0].lower()] = Instance(words[0].lower(), words[1:-1], words[-1], line)
            elif words[0].lower().startswith("cw_"):
                self.wires.append((words[1], line))
            else:
                raise ValueError(f"unexpected line in the top level: {line!r}")
        for needed in ("xbias", "xring", "xsampler", "xdiv5", "xaliasdiv", "xdetector", "xpump_p", "xpump_i"):
            if needed not in self.instances:
                raise ValueError(f"the top level has no {needed}")

    def buffers(self):
        return sorted(name for name in self.instances if name.startswith("xoutbuf"))

    def sampler_inputs(self):
        """Nets the sampler reads the ring from, in port order."""
        sampler = self.instances["xsampler"]
        alias = self.alias_net()
        return [net for net in sampler.nets if net not in ("vdda", "vddd", "vss", "fs", alias)]

    def alias_net(self):
        sampler = set(self.instances["xsampler"].nets)
        shared = [net for net in self.instances["xaliasdiv"].nets if net in sampler and net not in ("vdda", "vddd", "vss")]
        if len(shared) != 1:
            raise ValueError("cannot tell the alias net between the sampler and the alias divider")
        return shared[0]

    def part(self, keep, extra, extra_nets, exposed=()):
        """A subcircuit hasp_part of some instances and extra lines; returns (text, ports)."""
        lines = [self.instances[name].line for name in keep] + list(extra)
        used = set(extra_nets)
        for name in keep:
            used.update(self.instances[name].nets)
        wires = [line for net, line in self.wires if net in used]
        ports = [port for port in self.ports if port in used] + [net for net in exposed if net not in self.ports]
        text = "\n".join([f".subckt hasp_part {' '.join(ports)}", *lines, *wires, ".ends hasp_part", ""])
        return text, ports


def subckt_ports(netlist_text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", netlist_text, re.M | re.I)
    if not match:
        raise ValueError(f"netlist lacks {cell}")
    return re.sub(r"\n\+", " ", match.group(1)).split()


def instance_line(name, cell, ports, nets_by_port):
    missing = [port for port in ports if port not in nets_by_port]
    if missing:
        raise ValueError(f"{cell} has ports {missing} that the view does not know")
    return f"{name} {' '.join(nets_by_port[port] for port in ports)} {cell}"


# Ring view

def ring_view(fit, f_target, outputs):
    """Phase-domain ring: theta is the phase against the f_target grid, in cycles."""
    lines = [f".subckt loop_ring_view vint vmid vprop vpref vss {' '.join(outputs)}",
             "* phase against the target grid in cycles, integral of the frequency error",
             f"btheta vss theta i = {{1e-12*({fit['f0'] - f_target:.6e} + {fit['kvco_i']:.6e}*(v(vint, vss) - {fit['vint0']:.6f})"
             f" + {fit['kvco_p']:.6e}*v(vprop, vpref))}}",
             "ctheta theta vss 1p",
             "rtheta theta vss 1e12"]
    for net in outputs:
        tap = fit["taps"][net]
        lines.append(f"b{net} {net} vss v = {{{tap['low']:.5f} + {tap['high'] - tap['low']:.5f}*0.5*(1 + tanh({tap['gain']:.5f}"
                     f"*(cos({TWO_PI:.15f}*({f_target:.6e}*time + v(theta, vss) - {tap['middle']:.6f})) - {math.cos(math.pi * tap['width']):.6f})))}}")
    lines.append(".ends loop_ring_view")
    return "\n".join(lines) + "\n"


def tap_shape(t, ring_rises, wave, level_low, level_high):
    """Fit a tap waveform against the ring phase: middle and width of its high part, in cycles, and gain."""
    mid = 0.5 * (level_low + level_high)
    rises = measure.crossings(t, wave, mid, "rise")
    falls = measure.crossings(t, wave, mid, "fall")
    period, t0, _ = measure.fit_grid(ring_rises)
    inside = lambda edges: edges[(edges > ring_rises[0]) & (edges < ring_rises[-1])]
    rises, falls = inside(rises), inside(falls)
    if rises.size < 4 or falls.size < 4:
        raise ValueError("tap waveform has too few edges against the ring")
    phase = lambda edges: np.angle(np.mean(np.exp(1j * TWO_PI * (edges - t0) / period))) / TWO_PI
    rise_phase, fall_phase = phase(rises), phase(falls)
    width = (fall_phase - rise_phase) % 1.0
    if not 0.2 < width < 0.8:
        raise ValueError(f"tap high for {width:.2f} of a cycle")
    middle = (rise_phase + width / 2) % 1.0

    # slope at the crossings, from neighbouring samples
    slopes = []
    for edge in np.concatenate((rises, falls)):
        k = np.searchsorted(t, edge)
        slopes.append(abs(wave[k] - wave[k - 1]) / (t[k] - t[k - 1]))
    slope = float(np.median(slopes))
    swing = level_high - level_low
    gain = 2 * slope * period / (swing * TWO_PI * math.sin(math.pi * width))
    return {"middle": float(middle), "width": float(width), "gain": float(gain),
            "low": float(level_low), "high": float(level_high), "slope": slope}


def harmonics(t, ring_rises, wave, count):
    """Fourier series of a periodic wave against the ring's rising crossings, over whole cycles.

    Returns (dc, [(amplitude, phase in degrees)]) such that the wave is dc plus the sum over k of
    amplitude_k sin(2 pi k (t - t0) / period + phase_k), with t0 on the fitted grid of ring_rises."""
    t, wave = measure._check_waveform(t, wave)
    ring_rises = np.asarray(ring_rises, dtype=np.float64)
    if ring_rises.size < 3:
        raise ValueError("too few ring cycles to take harmonics over")
    if not isinstance(count, int) or count < 1:
        raise ValueError("count of harmonics must be a positive whole number")
    period, t0, _ = measure.fit_grid(ring_rises)
    cycles = int((ring_rises[-1] - ring_rises[0]) / period + 0.5)
    start, end = ring_rises[0], ring_rises[0] + cycles * period
    if start < t[0] or end > t[-1]:
        raise ValueError("the ring cycles lie outside the waveform")

    # integrate over whole cycles on a dense uniform grid
    grid = np.linspace(start, end, 400 * cycles + 1)
    values = np.interp(grid, t, wave)
    span = end - start
    dc = float(np.trapezoid(values, grid) / span)
    series = []
    for k in range(1, count + 1):
        c = 2.0 / span * np.trapezoid(values * np.exp(-1j * TWO_PI * k * (grid - t0) / period), grid)
        series.append((float(abs(c)), float(math.degrees(np.angle(c) + math.pi / 2) % 360)))
    return dc, series


# Divider views

def _gate(node, vdd, fraction=0.5, width=0.02):
    return f"0.5*(1 + tanh((v({node}, vss) - {vdd * fraction:.4f})/{width}))"


def _flop(index, data, gate_master, gate_slave):
    """Master-slave flop on normalised nodes m<index>, q<index>."""
    rate = 1e-15 / FLOP_TAU
    return [f"bm{index} vss m{index} i = {{{rate:.6e}*(({data}) - v(m{index}, vss))*({gate_master})}}",
            f"cm{index} m{index} vss 1f",
            f"rm{index} m{index} vss 1e12",
            f"bq{index} vss q{index} i = {{{rate:.6e}*(v(m{index}, vss) - v(q{index}, vss))*({gate_slave})}}",
            f"cq{index} q{index} vss 1f",
            f"rq{index} q{index} vss 1e12"]


def _output(name, net, logic, tau, width, supply):
    return [f"by_{name} vss y_{name} i = {{{1e-15 / tau:.6e}*(({logic}) - v(y_{name}, vss))}}",
            f"cy_{name} y_{name} vss 1f",
            f"ry_{name} y_{name} vss 1e12",
            f"bo_{name} {net} vss v = {{v({supply}, vss)*0.5*(1 + tanh((v(y_{name}, vss) - 0.5)/{width:.5f})))}}"]


def div5_view(ports, fit, vdd):
    """ports: the hasp_div5 port names; fit: states, tau and width of each output."""
    # Master and slave open at 70% and 30% of the fs swing, so they are never open together.
    lines = [f".subckt loop_div5_view {' '.join(ports)}",
             f"bhigh high vss v = {{{_gate('fs', vdd, 0.7)}}}",
             f"blow low vss v = {{1 - {_gate('fs', vdd, 0.3)}}}"]
    lines += _flop(0, "(1 - v(q1, vss))*(1 - v(q2, vss))", "v(high, vss)", "v(low, vss)")
    lines += _flop(1, "v(q0, vss)", "v(high, vss)", "v(low, vss)")
    lines += _flop(2, "v(q1, vss)", "v(high, vss)", "v(low, vss)")
    for output in ("ref", "strobe_early", "strobe_late"):
        terms = []
        for state in fit[output]["states"]:
            bits = DIV5_STATES[state]
            terms.append("*".join(f"v(q{i}, vss)" if bit else f"(1 - v(q{i}, vss))" for i, bit in enumerate(bits)))
        lines += _output(output, output, " + ".join(terms), fit[output]["tau"], fit[output]["width"], "vddd")
    lines.append(".ends loop_div5_view")
    return "\n".join(lines) + "\n"


def div5_ic(prefix):
    nodes = [f"m{i}" for i in range(3)] + [f"q{i}" for i in range(3)] + [f"y_{o}" for o in ("ref", "strobe_early", "strobe_late")]
    return " ".join(f"v({prefix}.{node})=0" for node in nodes)


def aliasdiv_view(ports, fit, vdd):
    lines = [f".subckt loop_aliasdiv_view {' '.join(ports)}",
             f"bclk clk vss v = {{{_gate('alias', vdd)}}}",
             f"bhigh high vss v = {{{_gate('alias', vdd, 0.7)}}}",
             f"blow low vss v = {{1 - {_gate('alias', vdd, 0.3)}}}",
             f"bsel sel vss v = {{{_gate('div2', vdd)}}}"]
    lines += _flop(0, "1 - v(q0, vss)", "v(low, vss)", "v(high, vss)")
    logic = "v(sel, vss)*v(q0, vss) + (1 - v(sel, vss))*v(clk, vss)"
    lines += _output("fb", "fb", logic, fit["tau"], fit["width"], "vddd")
    lines.append(".ends loop_aliasdiv_view")
    return "\n".join(lines) + "\n"


def aliasdiv_ic(prefix, state=0, div2=1):
    """.ic of the alias divider view in a given state.

    The master starts equal to the slave, so the first toggle comes at the first alias rise after
    the start. A master at the inverse toggled the view at once when the sampler's operating point
    left alias high, and the two states then gave the same feedback edges."""
    fb = state if div2 else 0
    return f"v({prefix}.m0)={state} v({prefix}.q0)={state} v({prefix}.y_fb)={fb}"


def internal_nodes(netlist_text, cell):
    """Nets inside a leaf that are not its ports, from its device lines."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"netlist lacks {cell}")
    text = re.sub(r"\n\+", " ", match.group(0))
    lines = text.splitlines()
    ports = set(lines[0].split()[2:])
    nodes = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0].lower() not in "xcrm":
            continue
        count = 4 if "fet" in line else 2
        for word in words[1:1 + count]:
            if word not in ports and word not in nodes and word != "0":
                nodes.append(word)
    return nodes


def output_stage(delay, slope, vdd, internal=2 * FLOP_TAU):
    """Time constant and tanh width of an output stage for a delay and an edge slope."""
    tau = max(2e-12, (delay - internal) / math.log(2))
    width = min(0.15, max(0.005, vdd / (4 * slope * tau)))
    return tau, width


# Divider fits

def edge_delays(triggers, outputs):
    """Delay of each output edge from the last trigger edge before it."""
    delays = []
    for edge in outputs:
        before = triggers[triggers < edge]
        if before.size:
            delays.append(edge - before[-1])
    return np.array(delays)


def div5_pattern(fs_falls, rises, falls):
    """States of the five-state cycle in which an output is high, with ref's rise at DIV5_REF_STATE.

    Returns (rise index, width) in fs falling edges: the output rises after fall number
    rise index (mod 5) and stays high for width periods."""
    if rises.size < 2 or falls.size < 2:
        raise ValueError("divider output has too few edges")
    index = lambda edges: np.array([np.searchsorted(fs_falls, edge) - 1 for edge in edges])
    rise_index, fall_index = index(rises), index(falls)
    if np.any(rise_index < 0) or np.any(fall_index < 0):
        raise ValueError("divider output moves before the first fs falling edge")
    if len(set(rise_index % 5)) != 1:
        raise ValueError("divider output does not repeat every five fs periods")
    widths = [(f - r) for r in rise_index for f in fall_index[fall_index > r][:1]]
    if not widths or len(set(widths)) != 1:
        raise ValueError("divider output has an irregular width")
    return int(rise_index[0] % 5), int(widths[0])
