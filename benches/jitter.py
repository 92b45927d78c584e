#!/usr/bin/env python3
"""Ring phase noise and loop jitter"""

import argparse
import dataclasses
import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import gains  # noqa: E402
import measure  # noqa: E402
from corner_runs import check_netlist, corner_header, nearest_band  # noqa: E402

# put the project root first, so the model package wins over the model bench script beside this one
while str(ROOT) in sys.path:
    sys.path.remove(str(ROOT))
sys.path.insert(0, str(ROOT))

CELLS = ["hasp_bias", "hasp_ring", "hasp_outbuf", "hasp_pump_p", "hasp_pump_i"]
PHASES = 8

# frequency plan
F_TARGET = 800e6
FS = 125e6
FREF = FS / 5
PULSE = 4e-9
BAND = (10e3, 12.5e6)

# kick transients
STEPS_PER_CYCLE = 200
SETTLE = 25e-9
REFERENCE_CYCLES = 4
PHASE_KICKS = 32
CONTROL_KICKS = 1
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12

# A phase kick's shift read one cycle after it gives the ISF's rms within 2 % of a read nine cycles on,
# so the phase kicks come every two cycles. A pctl kick settles with a time constant of about 2.6
# cycles and an nctl kick within about 5, so each control kick waits out its own tail.
KICK_SPACING = 2
SKIP_CYCLES = 1
CONTROL_SPACING = {"pctl": 18, "nctl": 8}
CONTROL_SKIP = {"pctl": 15, "nctl": 5}

# .noise at the cycle's bias points
BIAS_POINTS = 4
NOISE_SWEEP = (4, 1e3, 1e9)
WHITE_AT = 200e6
HOLD_RESISTOR = 1e9

# detector gain of a bang-bang sampler with Gaussian timing error, sqrt(2/pi) per sigma
DETECTOR_GAIN = 0.8

# fs comes from outside the IP, so its phase-noise floor is an assumption (--fs-floor)
FS_FLOOR_DBC = -140.0

# the band DAC, the V-to-I and the bias block reach the stages through these two nodes
CONTROL_NODES = {"pctl": "xring.pctl", "nctl": "xring.nctl"}
SOURCES = ("ring", "bias", "pumps", "fs", "dither")


def log(message):
    print(f"# jitter: {message}", flush=True)


# ISF measurement

def rising_edges(t, v, level):
    return measure.crossings(t, v, level, "rise")


def kick_shifts(edges, kicks, period, skip=SKIP_CYCLES, drift=True):
    """Fit every node's rising edges to one grid that moves by a step at each kick.

    edges holds one array of rising edge times for each node and kicks the kick times, in order. Edges
    within skip periods after a kick are left out, and skip may give one count for each kick. Returns
    (period, shifts, origins, residual_rms): the fitted period, the delay that each kick adds to every
    edge (s, positive when edges come later), the grid origin of each node before the first kick, and
    the rms fit residual."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must be increasing")
    skip = np.broadcast_to(np.asarray(skip, dtype=float), kicks.shape)
    if not period > 0:
        raise ValueError("period must be positive")
    if len(edges) < 1:
        raise ValueError("no node edges")

    rows, times = [], []
    nodes = len(edges)
    columns = nodes + 1 + int(drift) + kicks.size
    for node, times_of_node in enumerate(edges):
        times_of_node = np.asarray(times_of_node, dtype=float)
        if times_of_node.size < 3 or np.any(np.diff(times_of_node) <= 0):
            raise ValueError(f"node {node} has too few or unordered edges")

        # number the edges by whole periods, so a missed or doubled edge shows
        spacing = np.diff(times_of_node) / period
        if np.any(np.abs(spacing - 1) > 0.3):
            raise ValueError(f"node {node} edges are not one period apart")
        index = np.concatenate(([0], np.cumsum(np.rint(spacing)))).astype(int)
        scale = index.max()

        segment = np.searchsorted(kicks, times_of_node, side="right")
        for time_of_edge, cycle, seg in zip(times_of_node, index, segment):
            if seg > 0 and time_of_edge - kicks[seg - 1] < skip[seg - 1] * period:
                continue
            row = np.zeros(columns)
            row[node] = 1.0
            row[nodes] = cycle
            if drift:
                row[nodes + 1] = (cycle / scale) ** 2
            row[nodes + 1 + int(drift):nodes + 1 + int(drift) + seg] = 1.0
            rows.append(row)
            times.append(time_of_edge)

    matrix = np.array(rows)
    times = np.array(times)
    if matrix.shape[0] < columns + 4:
        raise ValueError("too few edges between the kicks")
    start = nodes + 1 + int(drift)
    if np.any(matrix[:, start:].sum(axis=0) < 2):
        raise ValueError("a kick has fewer than two edges after it")
    if np.any(matrix[:, start:].sum(axis=0) == matrix.shape[0]):
        raise ValueError("no edges before the first kick")

    # fit about a reference time to keep the columns well scaled
    reference = times.min()
    solution, *_ = np.linalg.lstsq(matrix, times - reference, rcond=None)
    residual = times - reference - matrix @ solution
    return (float(solution[nodes]), solution[start:], solution[:nodes] + reference,
            float(np.sqrt(np.mean(residual ** 2))))


def kick_positions(kicks, nodes, shifts, origins, period):
    """Return the cycle position (rad, 0 at the node's own rising edge) of each kick."""
    positions = []
    for k, (when, node) in enumerate(zip(kicks, nodes)):
        before = origins[node] + (np.sum(shifts[:k]) if k else 0.0)
        positions.append(2 * np.pi * (((when - before) / period) % 1.0))
    return np.array(positions)


def isf_stats(x, gamma):
    """Return (gamma_rms, gamma_dc) of an ISF sampled at cycle positions x (rad), taken as periodic."""
    x = np.asarray(x, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if x.ndim != 1 or x.shape != gamma.shape or x.size < 3:
        raise ValueError("need at least three ISF samples")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(gamma))):
        raise ValueError("ISF samples must be finite")
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    values = periodic(x, gamma, grid)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def periodic(x, y, grid):
    """Interpolate samples y at positions x (rad) onto grid, wrapping over one cycle."""
    x = np.asarray(x, dtype=float) % (2 * np.pi)
    order = np.argsort(x)
    return np.interp(np.asarray(grid) % (2 * np.pi), x[order], np.asarray(y, dtype=float)[order],
                     period=2 * np.pi)


@dataclasses.dataclass
class Isf:
    band: int
    frequency_hz: float
    node_phase: np.ndarray
    x: np.ndarray
    sensitivity: np.ndarray
    control: dict
    capacitance_f: float
    vdd: float
    bias_points: list
    residual_s: float
    cpu_s: float

    @property
    def q_max(self):
        return self.capacitance_f * self.vdd

    def gamma(self):
        return self.sensitivity * self.q_max


def kick_plan(period, origin, phase_kicks=PHASE_KICKS, control_kicks=CONTROL_KICKS):
    """Return a list of (time, node name, skip) kicks and the stop time.

    period and origin place ph0's rising edges. The control kicks come first, each pctl kick followed by
    one on nctl, and the phase kicks step through the cycle of the node they land on, which is taken to
    rise k/8 of a cycle after ph0."""
    if not period > 0:
        raise ValueError("period must be positive")
    if min(phase_kicks, control_kicks) < 0 or phase_kicks + control_kicks < 1:
        raise ValueError("a plan needs at least one kick and no negative count")
    start = origin + math.ceil((SETTLE - origin) / period + REFERENCE_CYCLES) * period
    plan = []
    for k in range(control_kicks):
        fraction = (k + 0.5) / control_kicks
        for node in ("pctl", "nctl"):
            plan.append((start + fraction * period, node, CONTROL_SKIP[node]))
            start += CONTROL_SPACING[node] * period

    # Take the phase kicks in order of where they fall in ph0's cycle, so that each follows the one
    # before by at least KICK_SPACING cycles and the run grows by one cycle at most.
    targets = []
    for k in range(phase_kicks):
        node = k % PHASES
        targets.append((((k + 0.5) / phase_kicks + node / PHASES) % 1.0, node))
    for k, (fraction, node) in enumerate(sorted(targets)):
        plan.append((start + (k * KICK_SPACING + fraction) * period, f"ph{node}", SKIP_CYCLES))
    if phase_kicks:
        start += (phase_kicks * KICK_SPACING + 1) * period
    return plan, start + period


# Decks

def ring_loads():
    """Buffers and wires on every phase as the top level has them."""
    tap_wire = {0: "4f", 2: "4f", 4: "4f"}
    return "".join(f"xbuf{k} vddd vss ph{k} ck{k} tap{k} hasp_outbuf\n"
                   f"cck{k} ck{k} vss 50f\nctap{k} tap{k} vss {tap_wire.get(k, '0.5f')}\n"
                   f"cw_ph{k} ph{k} vss 8f\n" for k in range(PHASES))


def band_sources(band, vdd):
    bits = [(band >> bit) & 1 for bit in range(4)]
    return "".join(f"vb{bit} b{bit} 0 {vdd * value:g}\nrb{bit} b{bit} band{bit} 50\n"
                   for bit, value in enumerate(bits))


def ring_block(band, vdd, noiseless):
    quiet = " noisy=0" if noiseless else ""
    stimulus = " ac 1" if noiseless else ""
    return f"""* supplies, band code and run
vdda vdda 0 {{vdd}}{stimulus}
vddd vddd 0 {{vdd}}
vss vss 0 0
{band_sources(band, vdd)}vrun runs 0 {{vdd}}
rrun runs run 50{quiet}

* bias feeds the ring, the pump bias outputs into their mirror diodes
xbias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias
xd_pp ib_pp ib_pp vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_pi ib_pi ib_pi vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vmid vmid vss 10f
cw_vpref vpref vss 6f
cw_ib_ring ib_ring vss 5f

* vint at vmid and vprop at vpref, each through 1 kohm
eint int_ref 0 vmid 0 1
rint int_ref vint 1k{quiet}
eprop prop_ref 0 vpref 0 1
rprop prop_ref vprop 1k{quiet}
cw_vint vint vss 10f
cw_vprop vprop vss 6f

xring vdda vss band0 band1 band2 band3 vint vmid vprop vpref run ib_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 hasp_ring

* every phase drives one output buffer
{ring_loads()}"""


def kick_deck(header, netlist, band, vdd, plan, frequency, stop, name):
    """One transient of the loaded ring with a train of small charge kicks."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    by_node = {}
    for when, node, _ in plan:
        by_node.setdefault(node, []).append(when)
    sources = []
    for node, times in sorted(by_node.items()):
        points = ["0 0"]
        for when in sorted(times):
            points.append(f"{when:.6e} 0 {when + KICK_WIDTH / 2:.6e} {peak:.6g} {when + KICK_WIDTH:.6e} 0")
        target = CONTROL_NODES.get(node, node)
        sources.append(f"ik_{node} 0 {target} pwl({' '.join(points)})")
    kicks = "\n".join(sources) if sources else "* no kicks"
    step = 1.0 / frequency / STEPS_PER_CYCLE
    probes = " ".join([f"v(ph{k})" for k in range(PHASES)] +
                      [f"v({node})" for node in CONTROL_NODES.values()])
    return f"""* hasp_bias, hasp_ring and buffers with charge kicks, {name}
{header}.include {netlist}
.options method=trap bypass=0
{ring_block(band, vdd, noiseless=False)}
* charge kicks, {KICK_CHARGE * 1e15:g} fC in {KICK_WIDTH * 1e12:g} ps
{kicks}

.ic v(ph0)=0 v(ph4)={{vdd}}

.control
set num_threads=1
set filetype=binary
save {probes}
tran {step:.6e} {stop:.9e} 0 {step:.6e}
write {name}.raw {probes}
quit 0
.endc
.end
"""


def hold_deck(header, netlist, band, vdd, points, name):
    """.noise of the short-circuit current into each held ring node, at each bias point."""
    nodes = [f"ph{k}" for k in range(PHASES)] + list(CONTROL_NODES)
    holds = []
    for index, node in enumerate(nodes):
        target = CONTROL_NODES.get(node, node)
        holds.append(f"vh{index} {target} 0 0\nhs{index} s{index} 0 vh{index} 1")
    start, stop_f = NOISE_SWEEP[1], NOISE_SWEEP[2]
    runs = []
    for p, voltages in enumerate(points):
        for index, node in enumerate(nodes):
            runs.append(f"alter @vh{index}[dc] = {voltages[node]:.6f}")
        for index in range(len(nodes)):
            runs.append(f"noise v(s{index}) vdda dec {NOISE_SWEEP[0]} {start:g} {stop_f:g}\n"
                        f"setplot noise1\nwrdata {name}_p{p}_n{index}.dat onoise_spectrum\ndestroy all")
    body = "\n".join(holds)
    control = "\n".join(runs)
    return f"""* hasp_bias, hasp_ring and buffers held at points of the cycle, {name}
{header}.include {netlist}
.options method=trap bypass=0 klu=0
{ring_block(band, vdd, noiseless=True)}
* ring nodes held, their currents read out as voltages
{body}

.control
set num_threads=1
set wr_singlescale
{control}
quit 0
.endc
.end
""", nodes


def pump_deck(header, netlist, vdd, name):
    """.noise of vint against vmid and vprop against vpref with both pumps enabled and idle."""
    start, stop_f = NOISE_SWEEP[1], NOISE_SWEEP[2]
    high = f"{vdd:g}"
    return f"""* hasp_bias, hasp_pump_p and hasp_pump_i idle, {name}
{header}.include {netlist}
.options method=trap bypass=0 klu=0

* supplies
vdda vdda 0 {{vdd}} ac 1
vss vss 0 0

* bias feeds both pumps, the ring's output into its mirror diode
xbias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias
xd_ring ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_ring2 ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_ring3 ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_ring4 ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vmid vmid vss 10f
cw_vpref vpref vss 6f
cw_ib_pp ib_pp vss 8f
cw_ib_pi ib_pi vss 8f

* pumps enabled, no pulse, gears at x1
xpump_p vdda vss up upb dn dnb gp0 gp1 gp2 pp_en ref_lost ib_pp vprop vpref hasp_pump_p
xpump_i vdda vss up upb dn dnb gi0 gi1 gi2 cal cal_up cal_dn preset pi_en ref_lost ib_pi vmid vint
+ vss vss vss vss ib_cal hasp_pump_i
vup up 0 0
vupb upb 0 {high}
vdn dn 0 0
vdnb dnb 0 {high}
vgp0 gp0 0 0
vgp1 gp1 0 0
vgp2 gp2 0 0
vgi0 gi0 0 0
vgi1 gi1 0 0
vgi2 gi2 0 0
vcal cal 0 0
vcal_up cal_up 0 0
vcal_dn cal_dn 0 0
vpreset preset 0 0
vpp_en pp_en 0 {high}
vpi_en pi_en 0 {high}
vref_lost ref_lost 0 0
cw_vint vint vss 10f
cw_vprop vprop vss 6f

* the held integral node needs a DC path, so a noiseless resistor gives one below 4 Hz
rdc vint vmid {HOLD_RESISTOR:g} noisy=0

.control
set num_threads=1
set wr_singlescale
noise v(vint, vmid) vdda dec {NOISE_SWEEP[0]} {start:g} {stop_f:g}
setplot noise1
wrdata {name}_vint.dat onoise_spectrum
destroy all
noise v(vprop, vpref) vdda dec {NOISE_SWEEP[0]} {start:g} {stop_f:g}
setplot noise1
wrdata {name}_vprop.dat onoise_spectrum
quit 0
.endc
.end
"""


def read_spectrum(path):
    """Return (frequency, density) from a wrdata file of one noise spectrum in V/sqrt(Hz)."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path.name} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path.name}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 4:
        raise ValueError(f"{path.name}: expected two columns of at least four rows")
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path.name}: frequencies are not rising")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError(f"{path.name}: density is not finite and non-negative")
    return frequency, density ** 2


# Runs

class Runner(gains.Bench):
    def __init__(self, header, netlist, folder):
        self.header_path = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = corner_header(self.header_path.read_text(), self.header_path.parent)
        check_netlist(self.netlist.read_text(), CELLS)
        match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", self.header, re.M | re.I)
        if not match:
            raise ValueError("header sets no numeric vdd")
        self.vdd = float(match.group(1))
        self.cpu_s = 0.0

    def simulate(self, text, name):
        started = time.process_time()
        before = _children_cpu()
        super().simulate(text, name)
        self.cpu_s += time.process_time() - started + _children_cpu() - before


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ring_isf(header, netlist, folder, band, frequency=None, phase_kicks=PHASE_KICKS,
             control_kicks=CONTROL_KICKS):
    """Measure the ISF of the loaded ring at one band, vint = vmid, from two kicked transients.

    header may also be a Runner, which then carries the netlist and the folder."""
    runner = header if isinstance(header, Runner) else Runner(header, netlist, folder)
    spent = runner.cpu_s
    if frequency is None:
        frequency = runner.ring([(band, 0, 0)], "isf_band")[0]

    # control kicks first, their fit places the phase kicks on the ring's own grid
    plan, stop = kick_plan(1.0 / frequency, 0.0, 0, control_kicks)
    log(f"band {band}: {len(plan)} control kicks over {stop * 1e9:.0f} ns at {STEPS_PER_CYCLE} steps a cycle")
    data = kick_run(runner, band, plan, frequency, stop, "isf_control")
    fit = fit_kicks(data, plan, frequency, runner.vdd)
    control = control_isf(fit, plan)

    plan, stop = kick_plan(fit.period, fit.origins[0], phase_kicks, 0)
    log(f"band {band}: {len(plan)} phase kicks over {stop * 1e9:.0f} ns")
    data = kick_run(runner, band, plan, 1 / fit.period, stop, "isf")
    result = isf_from_waveforms(data, plan, 1 / fit.period, runner.vdd)
    result.control = control
    result.band = band
    result.cpu_s = runner.cpu_s - spent
    return result


def kick_run(runner, band, plan, frequency, stop, name):
    (runner.folder / f"{name}.raw").unlink(missing_ok=True)
    text = kick_deck(runner.header, runner.netlist, band, runner.vdd, plan, frequency, stop, name)
    runner.simulate(text, name)
    return runner.waveforms(runner.folder / f"{name}.raw", stop)


@dataclasses.dataclass
class KickFit:
    period: float
    origins: np.ndarray
    positions: np.ndarray
    sensitivity: np.ndarray
    residual_s: float


def fit_kicks(data, plan, frequency, vdd):
    """Fit the rising edges of every phase to the kicked grid, and place and size each kick.

    Positions are against the kicked node's rising edge, and control kicks against ph0's. Sensitivity is
    the phase shift per kick charge, rad/C."""
    t = data["time"]
    edges = []
    for k in range(PHASES):
        found = rising_edges(t, data[f"v(ph{k})"], vdd / 2)
        edges.append(found[found >= SETTLE])
    kicks = np.array([when for when, _, _ in plan])
    names = [node for _, node, _ in plan]
    skips = [skip for _, _, skip in plan]
    period, shifts, origins, residual = kick_shifts(edges, kicks, 1.0 / frequency, skips)
    owners = [int(node[2:]) if node.startswith("ph") else 0 for node in names]
    positions = kick_positions(kicks + KICK_WIDTH / 2, owners, shifts, origins, period)
    sensitivity = -2 * np.pi * shifts / period / KICK_CHARGE
    return KickFit(period=period, origins=origins, positions=positions, sensitivity=sensitivity,
                   residual_s=residual)


def control_isf(fit, plan):
    """Return {node: (positions, sensitivities)} of the control kicks in a fitted plan."""
    names = [node for _, node, _ in plan]
    control = {}
    for node in CONTROL_NODES:
        rows = [i for i, name in enumerate(names) if name == node]
        if rows:
            control[node] = (fit.positions[rows], fit.sensitivity[rows])
    return control


def isf_from_waveforms(data, plan, frequency, vdd):
    """Return the Isf of a kicked transient given as a dict of vectors."""
    fit = fit_kicks(data, plan, frequency, vdd)
    period, origins = fit.period, fit.origins

    # each node's rising edge against ph0's
    node_phase = 2 * np.pi * (((origins - origins[0]) / period) % 1.0)

    phase_rows = [i for i, (_, node, _) in enumerate(plan) if node.startswith("ph")]
    capacitance = node_capacitance(data, plan, period, vdd)
    points = bias_points(data, origins[0], period)
    return Isf(band=-1, frequency_hz=1.0 / period, node_phase=node_phase, x=fit.positions[phase_rows],
               sensitivity=fit.sensitivity[phase_rows], control=control_isf(fit, plan),
               capacitance_f=capacitance, vdd=vdd, bias_points=points, residual_s=fit.residual_s, cpu_s=0.0)


def node_capacitance(data, plan, period, vdd, window=40e-12):
    """Return the median capacitance of the phase nodes, from the bump of kicks that land near a rail."""
    t = data["time"]
    values = []
    for when, node, _ in plan:
        if not node.startswith("ph"):
            continue
        v = data[f"v({node})"]
        inside = (t >= when) & (t <= when + KICK_WIDTH + window)
        if np.count_nonzero(inside) < 3 or when - period < t[0]:
            continue
        before = np.interp(t[inside] - period, t, v)
        if np.min(np.minimum(before, vdd - before)) > 0.1 * vdd:
            continue
        if np.max(np.abs(np.diff(before))) > 0.02 * vdd:
            continue
        bump = np.max(np.abs(v[inside] - before))
        if bump > 0:
            values.append(KICK_CHARGE / bump)
    if not values:
        raise ValueError("no kick landed where its node rests at a rail")
    return float(np.median(values))


def bias_points(data, origin, period, count=BIAS_POINTS):
    """Return the node voltages at count points spread over the first eighth of a reference cycle."""
    t = data["time"]
    first = origin + math.ceil((SETTLE - origin) / period) * period
    points = []
    for p in range(count):
        when = first + (p / count) * period / PHASES
        voltages = {f"ph{k}": float(np.interp(when, t, data[f"v(ph{k})"])) for k in range(PHASES)}
        for node, target in CONTROL_NODES.items():
            voltages[node] = float(np.interp(when, t, data[f"v({target})"]))
        voltages["x"] = 2 * np.pi * ((when - origin) / period % 1.0)
        points.append(voltages)
    return points


# Noise

@dataclasses.dataclass
class NoiseModel:
    frequency_hz: float
    ring: tuple
    bias: tuple
    pumps: tuple
    stats: dict

    def phase_psd(self, source, f):
        """Single-sided phase noise density of the free-running ring from one source, rad^2/Hz."""
        f = np.asarray(f, dtype=float)
        if source == "pumps":
            frequency, density = self.pumps
            return interpolate_log(frequency, density, f) / f ** 2
        white, flicker_frequency, flicker_root = getattr(self, source)
        flicker = interpolate_log(flicker_frequency, flicker_root, f) ** 2
        return (white + flicker) / (2 * np.pi * f) ** 2


def interpolate_log(frequency, density, f):
    """Interpolate a density in log-log, holding its end slopes beyond the table."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.maximum(np.asarray(density, dtype=float), 1e-300)
    logf = np.log(frequency)
    logd = np.log(density)
    x = np.log(np.asarray(f, dtype=float))
    inside = np.interp(x, logf, logd)
    low = logd[0] + (x - logf[0]) * (logd[1] - logd[0]) / (logf[1] - logf[0])
    high = logd[-1] + (x - logf[-1]) * (logd[-1] - logd[-2]) / (logf[-1] - logf[-2])
    return np.exp(np.where(x < logf[0], low, np.where(x > logf[-1], high, inside)))


def cyclostationary(x_isf, sensitivity, x_noise, frequency, spectra, white_at=WHITE_AT):
    """Combine an ISF with noise densities taken at points of the cycle, after Hajimiri and Lee, "A
    General Theory of Phase Noise in Electrical Oscillators", with the noise modulated over the cycle.

    sensitivity is the phase shift per injected charge (rad/C) at positions x_isf, and spectra holds the
    current noise density (A^2/Hz) over frequency at each position x_noise. Returns (white, frequency,
    flicker_root): the white term <s^2 W> and the root of the upconverted term <s sqrt(F(f))>, both in
    rad^2/s^2 per Hz, so that the phase density is (white + flicker_root^2) / (2 pi f)^2."""
    spectra = np.asarray(spectra, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if spectra.ndim != 2 or spectra.shape != (len(x_noise), frequency.size):
        raise ValueError("one noise spectrum is needed at every noise position")
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    s = periodic(x_isf, sensitivity, grid)
    white_points = np.array([interpolate_log(frequency, row, [white_at])[0] for row in spectra])
    white = periodic(x_noise, white_points, grid)
    excess = np.sqrt(np.maximum(spectra - white_points[:, None], 0.0))
    root = np.array([np.mean(s * periodic(x_noise, excess[:, j], grid)) for j in range(frequency.size)])
    return float(np.mean(s ** 2 * white)), frequency, np.abs(root)


def hajimiri_phase_noise(f, gamma_rms, gamma_dc, q_max, white, corner):
    """Phase noise L(f) (linear, per Hz) of one stationary source with white density white (A^2/Hz)
    and a flicker corner, from its ISF's rms and dc values."""
    f = np.asarray(f, dtype=float)
    density = gamma_rms ** 2 * white + gamma_dc ** 2 * white * corner / f
    return density / (2 * q_max ** 2 * (2 * np.pi * f) ** 2)


def noise_sources(header, netlist, folder, isf, kvco_i, kvco_p):
    """Run .noise at the cycle's bias points and idle pumps, and combine them with the ISF."""
    runner = header if isinstance(header, Runner) else Runner(header, netlist, folder)
    spent = runner.cpu_s

    # held ring nodes at each bias point
    name = "hold"
    log(f".noise at {len(isf.bias_points)} bias points, {PHASES + len(CONTROL_NODES)} held nodes each")
    text, nodes = hold_deck(runner.header, runner.netlist, isf.band, runner.vdd, isf.bias_points, name)
    for path in runner.folder.glob(f"{name}_p*_n*.dat"):
        path.unlink()
    runner.simulate(text, name)
    x_phase, phase_spectra, control_spectra = [], [], {node: [] for node in CONTROL_NODES}
    frequency = None
    for p, point in enumerate(isf.bias_points):
        for index, node in enumerate(nodes):
            f, density = read_spectrum(runner.folder / f"{name}_p{p}_n{index}.dat")
            if frequency is None:
                frequency = f
            elif f.shape != frequency.shape or np.any(np.abs(f / frequency - 1) > 1e-6):
                raise ValueError("noise sweeps do not share their frequencies")
            if node.startswith("ph"):
                x_phase.append(point["x"] - isf.node_phase[int(node[2:])])
                phase_spectra.append(density)
            else:
                control_spectra[node].append(density)

    # every phase node together, each with its own position in the cycle
    white, _, root = cyclostationary(isf.x, isf.sensitivity, x_phase, frequency, phase_spectra)
    ring = (PHASES * white, frequency, np.sqrt(PHASES) * root)

    # control nodes, taken as stationary over the cycle
    white_bias, root_bias = 0.0, np.zeros(frequency.size)
    stats = {}
    for node in CONTROL_NODES:
        if node not in isf.control:
            raise ValueError(f"no kick measured the ISF of {node}")
        x_node, s_node = isf.control[node]
        mean_density = np.mean(control_spectra[node], axis=0)
        rms_s = float(np.sqrt(np.mean(s_node ** 2)))
        mean_s = float(np.mean(s_node))
        floor = interpolate_log(frequency, mean_density, [WHITE_AT])[0]
        white_bias += rms_s ** 2 * floor
        root_bias = np.sqrt(root_bias ** 2 + mean_s ** 2 * np.maximum(mean_density - floor, 0.0))
        stats[f"{node}_sensitivity_rad_per_fc"] = mean_s * 1e-15
    bias = (white_bias, frequency, root_bias)

    # idle pumps and references through Kvco
    name = "pumps"
    log(".noise of vint and vprop with both pumps idle")
    runner.simulate(pump_deck(runner.header, runner.netlist, runner.vdd, name), name)
    f_int, s_int = read_spectrum(runner.folder / f"{name}_vint.dat")
    f_prop, s_prop = read_spectrum(runner.folder / f"{name}_vprop.dat")
    if f_int.shape != f_prop.shape or np.any(np.abs(f_int / f_prop - 1) > 1e-6):
        raise ValueError("pump noise sweeps do not share their frequencies")
    pumps = (f_int, kvco_i ** 2 * s_int + kvco_p ** 2 * s_prop)

    gamma_rms, gamma_dc = isf_stats(isf.x, isf.gamma())
    stats.update(gamma_rms=gamma_rms, gamma_dc=gamma_dc, q_max_fc=isf.q_max * 1e15,
                 cpu_s=runner.cpu_s - spent)
    return NoiseModel(frequency_hz=isf.frequency_hz, ring=ring, bias=bias, pumps=pumps, stats=stats)


# Loop

def integral_step_s(params, f_target):
    """Timing drift per reference cycle that one x1 integral pulse adds, s."""
    step_hz = params.kvco_i_hz_per_v * 0.5 * (params.i_up_a + params.i_dn_a) * PULSE / params.c_int_f
    return step_hz / f_target / FREF


def standin_transfer(params, f_target):
    """Closed-loop jitter transfer of the sampled loop L(z) = [Kp + Ki z/(z-1)]/(z-1), detector gain
    0.8/sigma_d. Stands in until the model package gives its own."""
    kp = params.step_p_s * DETECTOR_GAIN / params.sigma_d_s
    ki = integral_step_s(params, f_target) * DETECTOR_GAIN / params.sigma_d_s

    def transfer(f):
        z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / FREF)
        loop = (kp + ki * z / (z - 1)) / (z - 1)
        return loop / (1 + loop)
    return transfer


def loop_transfer(params, f_target):
    """Return (H, name): the model's jitter transfer if the model package has one, else the stand-in."""
    try:
        from model.transfer import jtf
    except ImportError:
        return standin_transfer(params, f_target), "stand-in"

    def transfer(f):
        value = np.asarray(jtf(params, f_target, np.asarray(f, dtype=float)))
        if not np.iscomplexobj(value):
            raise ValueError("model.transfer.jtf must return the complex transfer")
        return value
    return transfer, "model"


def bandwidth(transfer, low=1e4, high=FREF / 2):
    """Return (-3 dB frequency, peaking in dB) of a jitter transfer."""
    f = np.logspace(np.log10(low), np.log10(high), 4000)
    gain = np.abs(transfer(f)) ** 2
    below = np.flatnonzero(gain < 0.5)
    if below.size == 0:
        raise ValueError("the transfer never falls 3 dB below its low-frequency gain")
    return float(f[below[0]]), float(10 * np.log10(gain.max()))


def dither(step_p_s, step_i_s, latency=0, cycles=4000):
    """Noiseless bang-bang limit cycle, iterated from a small error.

    e[n+1] = e[n] - step_p s[n-latency] - drift[n] and drift[n+1] = drift[n] + step_i s[n-latency], with
    s the sign of the sampled error. Latency 0 is the plan's sampled loop, where a decision moves the
    next one. The proportional path alone gives a cycle of (2 latency + 1) steps peak to peak, and the
    integral path widens it. Returns (peak_to_peak_s, rms_s) over the last half of the run."""
    if not (step_p_s > 0 and step_i_s >= 0 and latency >= 0 and cycles >= 100):
        raise ValueError("steps must be positive and the run long enough")
    error = np.zeros(cycles)
    error[0] = 0.3 * step_p_s
    signs = np.zeros(cycles)
    drift = 0.0
    for n in range(cycles - 1):
        signs[n] = 1.0 if error[n] >= 0 else -1.0
        decided = signs[n - latency] if n >= latency else 0.0
        error[n + 1] = error[n] - step_p_s * decided - drift
        drift += step_i_s * decided
    tail = error[cycles // 2:]
    return float(tail.max() - tail.min()), float(np.std(tail))


def integrate(f, density):
    """Integrate a density over f, exact for a power law between points."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or f.size < 2:
        raise ValueError("need matching frequency and density arrays")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("density must be finite and non-negative")
    total = 0.0
    for f0, f1, d0, d1 in zip(f[:-1], f[1:], density[:-1], density[1:]):
        if d0 <= 0 or d1 <= 0:
            total += 0.5 * (d0 + d1) * (f1 - f0)
            continue
        slope = math.log(d1 / d0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += d0 * f0 * math.log(f1 / f0)
        else:
            total += d0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def fs_phase_psd(f, floor_dbc=FS_FLOOR_DBC):
    """Single-sided phase density of fs (rad^2/Hz at fs) for a flat SSB floor."""
    return 2 * 10 ** (floor_dbc / 10) * np.ones_like(np.asarray(f, dtype=float))


def timing_psd(noise, source, f, floor_dbc=FS_FLOOR_DBC):
    """Timing density (s^2/Hz) of one source before the loop acts on it."""
    if source == "fs":
        return fs_phase_psd(f, floor_dbc) / (2 * np.pi * FS) ** 2
    return noise.phase_psd(source, f) / (2 * np.pi * noise.frequency_hz) ** 2


def jitter(noise, transfer, step_p_s, step_i_s, latency=0, floor_dbc=FS_FLOOR_DBC, band=BAND, points=400):
    """Return the rms jitter (s) of every source over band, and the total."""
    f = np.logspace(np.log10(band[0]), np.log10(band[1]), points)
    h = transfer(f)
    error = np.abs(1 - h) ** 2
    follow = np.abs(h) ** 2
    result = {}
    for source in ("ring", "bias", "pumps"):
        result[source] = math.sqrt(integrate(f, timing_psd(noise, source, f) * error))
    result["fs"] = math.sqrt(integrate(f, timing_psd(noise, "fs", f, floor_dbc) * follow))
    result["dither"] = dither(step_p_s, step_i_s, latency)[1]
    result["total"] = math.sqrt(sum(result[source] ** 2 for source in SOURCES))
    return result


def decision_error(noise, transfer, step_p_s, step_i_s, latency=0, floor_dbc=FS_FLOOR_DBC, points=600,
                   by_source=False):
    """Return the rms timing error of the ring against fs at the sampler's decisions, s.

    Above fref/2 the sampled loop cannot follow, so the error there is the free-running noise. With
    by_source the rms of every source is returned as a dict instead."""
    top = noise.frequency_hz / 2
    f = np.logspace(2, np.log10(top), points)
    inside = f <= FREF / 2
    error = np.ones_like(f)
    error[inside] = np.abs(1 - transfer(f[inside])) ** 2
    parts = {}
    for source in ("ring", "bias", "pumps"):
        parts[source] = math.sqrt(integrate(f, timing_psd(noise, source, f, floor_dbc) * error))

    # fs edges sample their own phase, so its floor counts up to fs/2
    clock = f <= FS / 2
    parts["fs"] = math.sqrt(integrate(f[clock], timing_psd(noise, "fs", f[clock], floor_dbc) * error[clock]))
    parts["dither"] = dither(step_p_s, step_i_s, latency)[1]
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts if by_source else total


class Runaway(RuntimeError):
    """sigma_d grows with every pass, so the linearised loop has no operating point."""


def decision_jitter(noise, params, f_target=F_TARGET, latency=0, floor_dbc=FS_FLOOR_DBC, iterations=30,
                    tolerance=0.005, limit=500e-12):
    """Iterate sigma_d with the loop it sets. Returns (sigma_d, params with sigma_d, transfer, name).

    Raises Runaway once sigma_d passes limit (one alias sample at N = 2), where the detector is no
    longer a bang-bang detector."""
    sigma = params.sigma_d_s
    step_i = integral_step_s(params, f_target)
    for count in range(iterations):
        trial = dataclasses.replace(params, sigma_d_s=sigma)
        transfer, name = loop_transfer(trial, f_target)
        updated = decision_error(noise, transfer, params.step_p_s, step_i, latency, floor_dbc)
        log(f"sigma_d iteration {count + 1}: {sigma * 1e12:.3f} ps in, {updated * 1e12:.3f} ps out")
        if abs(updated - sigma) <= tolerance * sigma:
            final = dataclasses.replace(params, sigma_d_s=updated)
            transfer, name = loop_transfer(final, f_target)
            return updated, final, transfer, name
        if updated > limit:
            raise Runaway(f"sigma_d runs away past {limit * 1e12:g} ps: the loop linearised at "
                          f"{DETECTOR_GAIN}/sigma_d has no operating point")

        # damp the update, because sigma_d and the bandwidth pull against each other
        sigma = math.sqrt(sigma * updated)
    raise RuntimeError(f"sigma_d did not settle in {iterations} iterations")


# Plot

def plot_phase_noise(noise, transfer, path, floor_dbc=FS_FLOOR_DBC, title="typical"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(3, np.log10(FREF / 2), 300)
    h = transfer(f)
    shaped = {
        "ring": timing_psd(noise, "ring", f) * np.abs(1 - h) ** 2,
        "bias": timing_psd(noise, "bias", f) * np.abs(1 - h) ** 2,
        "pumps": timing_psd(noise, "pumps", f) * np.abs(1 - h) ** 2,
        "fs": timing_psd(noise, "fs", f, floor_dbc) * np.abs(h) ** 2,
    }
    scale = (2 * np.pi * noise.frequency_hz) ** 2 / 2
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for source in ("ring", "bias", "pumps"):
        axes.semilogx(f, 10 * np.log10(noise.phase_psd(source, f) / 2), linestyle=":", linewidth=1,
                      label=f"{source}, free-running")
    for source, density in shaped.items():
        axes.semilogx(f, 10 * np.log10(np.maximum(density * scale, 1e-30)), label=f"{source}, in loop")
    axes.axvspan(BAND[0], BAND[1], color="0.93", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the ring (dBc/Hz)")
    axes.set_title(f"HASP phase noise by source, {title} (ISF and .noise estimate)")
    axes.set_ylim(-170, -40)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# Whole estimate at one corner

def corner_params(band, frequency, kvco_i, corner):
    """The plan's loop figures with this corner's band frequency and Kvco_i."""
    try:
        from model.loop import Params
    except ImportError as error:
        raise RuntimeError(f"model.loop is needed for the loop figures: {error}") from None
    params = Params.typical()

    # shift the plan's evenly spaced table so that the measured band sits in it and the table still rises
    shift = frequency - params.band_hz[band]
    bands = tuple(value + shift for value in params.band_hz)
    if bands[0] <= 0:
        raise ValueError(f"band {band} at {frequency / 1e6:.1f} MHz puts band 0 below zero in the plan's table")
    return dataclasses.replace(params, corner=corner, band_hz=bands, kvco_i_hz_per_v=kvco_i)


def find_band(runner, target=F_TARGET):
    def frequency_of(band):
        value = runner.ring([(band, 0, 0)], f"band{band}")[0]
        log(f"band {band} at vint = vmid runs at {value / 1e6:.2f} MHz")
        return value
    band, seen = nearest_band(frequency_of, target, 7, 6)
    return band, seen[band]


def ring_gains(runner, band, delta=0.04):
    runs = runner.ring([(band, delta, 0), (band, -delta, 0), (band, 0, delta), (band, 0, -delta)], "kvco")
    return gains.gain(runs[0], runs[1], delta), gains.gain(runs[2], runs[3], delta)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter estimate at one corner from the ISF and .noise")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--band", type=int)
    parser.add_argument("--fs-floor", type=float, default=FS_FLOOR_DBC)
    parser.add_argument("--latency", type=int, default=0)
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "phase_noise_typical.png"))
    args = parser.parse_args(argv)

    try:
        runner = Runner(args.header, args.netlist, args.dir)
        if args.band is None:
            band, frequency = find_band(runner)
        else:
            band = args.band
            frequency = runner.ring([(band, 0, 0)], f"band{band}")[0]
        log(f"band {band}, {frequency / 1e6:.2f} MHz at vint = vmid")
        kvco_i, kvco_p = ring_gains(runner, band)
        log(f"Kvco_i {kvco_i / 1e6:.1f} MHz/V, Kvco_p {kvco_p / 1e6:.1f} MHz/V")

        isf = ring_isf(runner, None, None, band, frequency)
        gamma_rms, gamma_dc = isf_stats(isf.x, isf.gamma())
        log(f"ISF at {isf.frequency_hz / 1e6:.2f} MHz: fit residual {isf.residual_s * 1e15:.1f} fs, "
            f"node {isf.capacitance_f * 1e15:.1f} fF, Gamma_rms {gamma_rms:.3f}, Gamma_dc {gamma_dc:.4f}")
        noise = noise_sources(runner, None, None, isf, kvco_i, kvco_p)

        params = corner_params(band, isf.frequency_hz, kvco_i, args.corner)
        step_i = integral_step_s(params, F_TARGET)
        settled = True
        try:
            sigma_d, params, transfer, name = decision_jitter(noise, params, F_TARGET, args.latency,
                                                              args.fs_floor)
        except Runaway as error:
            # keep the plan's loop, so the figures show how far the noise is from it
            log(f"{error}; the figures below are for the loop at the plan's sigma_d")
            settled = False
            transfer, name = loop_transfer(params, F_TARGET)
            sigma_d = decision_error(noise, transfer, params.step_p_s, step_i, args.latency, args.fs_floor)
        parts = decision_error(noise, transfer, params.step_p_s, step_i, args.latency, args.fs_floor,
                               by_source=True)
        corner_3db, peaking = bandwidth(transfer)
        result = jitter(noise, transfer, params.step_p_s, step_i, args.latency, args.fs_floor)
        pp, _ = dither(params.step_p_s, step_i, args.latency)
        plot_phase_noise(noise, transfer, args.plot, args.fs_floor, args.corner)
        log(f"plot written to {args.plot}")
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        raise SystemExit(f"jitter: {error}")

    if name != "model":
        print("# jitter: the loop transfer is the stand-in sampled loop from the plan's Loop budget, "
              "because model.transfer is not there yet")
    print("# jitter: estimate from ISF and .noise sensitivities (ngspice has no periodic noise analysis)")
    print(f"band = {band}")
    print(f"f_ring_mhz = {isf.frequency_hz / 1e6:.3f}")
    print(f"gamma_rms = {gamma_rms:.4f}")
    print(f"gamma_dc = {gamma_dc:.4f}")
    print(f"q_max_fc = {isf.q_max * 1e15:.2f}")
    for offset in (1e5, 1e6, 1e7):
        level = sum(noise.phase_psd(source, offset) for source in ("ring", "bias", "pumps")) / 2
        print(f"free_running_dbc_{int(offset / 1e3)}k = {10 * math.log10(level):.2f}")
    print(f"bandwidth_mhz = {corner_3db / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}")
    print(f"dither_pp_ps = {pp * 1e12:.3f}")
    print(f"sigma_d_ps = {sigma_d * 1e12:.3f}")
    print(f"sigma_d_settled = {int(settled)}")
    for source, value in parts.items():
        print(f"sigma_d_{source}_ps = {value * 1e12:.3f}")
    total = result["total"]
    for source in SOURCES:
        print(f"jitter_{source}_ps = {result[source] * 1e12:.3f}")
        print(f"share_{source}_pct = {100 * result[source] ** 2 / total ** 2:.1f}")
    print(f"jitter_ps = {total * 1e12:.3f}")
    print(f"cpu_s = {runner.cpu_s:.1f}")
    if not settled:
        raise SystemExit("jitter: sigma_d has no operating point, so the loop cannot hold this noise")


if __name__ == "__main__":
    main()
