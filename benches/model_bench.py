#!/usr/bin/env python3
"""Loop model bench"""

import contextlib
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import gains  # noqa: E402
from corner_runs import cpu_seconds  # noqa: E402
import measure  # noqa: E402
import ring  # noqa: E402

sys.path.insert(0, str(ROOT))

CELLS = ["hasp_bias", "hasp_ring", "hasp_sampler", "hasp_div5", "hasp_aliasdiv",
         "hasp_detector", "hasp_pump_p", "hasp_pump_i", "hasp_prescaler", "hasp_outbuf"]
TARGETS = gains.TARGETS
START_CODES = (0, 1, 3, 4, 5, 6, 8, 9)
LAST_575_CODE = 5
CODE_TARGETS = {code: 575e6 + 25e6 * code for code in START_CODES}
BANDS = 16

# Bands 0 and 15 at vint = vmid, planned for every corner. The band table keeps the low-high start and its
# 15 ns settle, because from the split start bands 3 to 6 at vmid settle for over 10 ns.
END_PLANS = ((80e6, 180e6), (800e6, 2e9))

# Kvco_i is the secant over the middle half of the 0.7 V window, where calibration leaves vint, and each
# calibration direction takes its own half of it.
VINT_OFFSET = 0.175

# The tuning curve of each band that a start can end its search on, as vint offsets from vmid. The
# calibration's first step can carry vint far from vmid, where the V-to-I pair's slope falls, so the model's
# ring follows these points and the window's two ends; offsets outside the window are left out.
CURVE_OFFSETS = (0.05, 0.12, 0.18, 0.26, 0.31, 0.36)

# calibration step window in counts a reference cycle, and the agreement of up and down
STEP_LOW = 0.6
STEP_HIGH = 1.25

# band of the swept pump: the calibration leg's DC current is read there
SWEEP_BAND = 8

# pump_i sweeps: currents about vdd/2, leakage over the whole window
CURRENT_SPAN = 0.06
CURRENT_STEP = 0.01
LEAK_STEP = 0.02
MIN_SWEEP_POINTS = 10

# Calibration pulses of four reference cycles with cal already high, the way the logic applies them.
REF_PERIOD = 40e-9
CAL_CYCLES = 4
PRESET_END = 30e-9
CAL_ON = 50e-9
CAL_UP_AT = 500e-9
CAL_DOWN_AT = 1000e-9
TAIL = 40e-9
PULSE_STEP = 0.5e-9
PULSE_STOP = 1300e-9
BEFORE_UP = (400e-9, 490e-9)
AFTER_UP = (900e-9, 990e-9)
AFTER_DOWN = (1200e-9, 1290e-9)

# The step deck's reference path: fs from 50 ohm with 150 ps edges, as the loop bench drives it.
FS_PERIOD = 8e-9
FS_EDGE = 150e-12
FS_DELAY = 2e-9
MIN_REFERENCE_EDGES = 30
STEP_NETS = ("v(cvint)", "v(cup)", "v(cdn)", "v(cref_lost)", "v(cclk_ref)")

BANDWIDTH_WINDOW = (1.5e6, 2.5e6)

# The plan's loop at 800 MHz: a 2.0 ps x1 step and a 1.5 kHz x1 integral step against sigma_d = 4.5 ps.
# The x1 step is centred on sigma_d by the ratio Kp over this Kp, and Ki is held to Ki/Kp^2 of this loop.
PLAN_STEP_S = 2.0e-12
PLAN_INTEGRAL_HZ = 1.5e3
PLAN_SIGMA_S = 4.5e-12
PLAN_TARGET_HZ = 800e6

# offset of the free-running phase noise figure
NOISE_OFFSET_HZ = 1e6

# one count of a 128-cycle calibration count
COUNT_HZ = 3.125e6


def log(message):
    print(f"# model: {message}", flush=True)


class Clock:
    """CPU time of each run, this process and its children together."""

    def __init__(self):
        self.runs = {}

    @contextlib.contextmanager
    def __call__(self, name):
        start = cpu_seconds()
        try:
            yield
        finally:
            self.runs[name] = cpu_seconds() - start
            log(f"{name}: {self.runs[name]:.1f} s of CPU")

    @property
    def total(self):
        return sum(self.runs.values())


# Measurement

def band_table(frequencies):
    """Return the 16 band frequencies as floats, which must be finite, positive and rising."""
    values = [float(value) for value in frequencies]
    if len(values) != BANDS:
        raise ValueError(f"{len(values)} band frequencies where {BANDS} belong")
    for band, value in enumerate(values):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"band {band} has no measured frequency ({value!r})")
    for band in range(1, BANDS):
        if not values[band] > values[band - 1]:
            raise ValueError(f"band {band} runs no faster than band {band - 1}")
    return values


def read_columns(path, names):
    """Return the named columns of an ngspice wrdata file with vector names, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path.name}: missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0] != list(names):
        raise ValueError(f"{path.name}: header is not {' '.join(names)}")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]], dtype=np.float64)
    except ValueError:
        raise ValueError(f"{path.name}: a value does not parse") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{path.name}: rows do not hold {len(names)} values each")
    if table.shape[0] < MIN_SWEEP_POINTS:
        raise ValueError(f"{path.name}: {table.shape[0]} points, fewer than {MIN_SWEEP_POINTS}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path.name}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path.name}: sweep voltages do not rise")
    return {name: table[:, column] for column, name in enumerate(names)}


def at_voltage(volts, current, level):
    """Return the current interpolated at level, which must lie inside the sweep."""
    if not volts[0] <= level <= volts[-1]:
        raise ValueError(f"{level:.3f} V lies outside the sweep from {volts[0]:.3f} to {volts[-1]:.3f} V")
    return float(np.interp(level, volts, current))


def pump_currents(sweeps, vmid):
    """Return the x1 UP and DOWN currents, the calibration leg's mean DC current and the hold leakage, in A.

    Each sweep maps to (volts, current into vint). UP and calibration UP must source current into vint,
    DOWN and calibration DOWN must sink it. The leakage is the largest over the sweep, with its sign."""
    missing = {"up", "down", "cal_up", "cal_down", "hold"} - set(sweeps)
    if missing:
        raise ValueError(f"no sweep for {', '.join(sorted(missing))}")
    figures = {}
    for name, sign in (("up", 1), ("down", -1), ("cal_up", 1), ("cal_down", -1)):
        volts, current = sweeps[name]
        value = sign * at_voltage(volts, current, vmid)
        if not value > 0:
            way = "source" if sign > 0 else "sink"
            raise ValueError(f"{name} does not {way} current at vmid ({sign * value * 1e6:+.4g} uA into vint)")
        figures[name] = value
    volts, current = sweeps["hold"]
    leak = float(current[np.argmax(np.abs(current))])
    return {"i_up_a": figures["up"], "i_dn_a": figures["down"],
            "i_cal_dc_a": (figures["cal_up"] + figures["cal_down"]) / 2, "leak_a": leak}


def mean_level(t, v, window):
    """Return the time average of v over window."""
    t, v = measure._check_waveform(t, v)
    inside = (t >= window[0]) & (t <= window[1])
    if not (t[0] <= window[0] < window[1] <= t[-1]) or np.count_nonzero(inside) < 2:
        raise ValueError(f"window {window[0]:g} to {window[1]:g} s lies outside the run")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def pulse_charge(t, current, window):
    """Return the charge of current over window, in C."""
    t, current = measure._check_waveform(t, current)
    if not (t[0] <= window[0] < window[1] <= t[-1]):
        raise ValueError(f"window {window[0]:g} to {window[1]:g} s lies outside the run")
    inside = (t >= window[0]) & (t <= window[1])
    return float(np.trapezoid(current[inside], t[inside]))


def calibration_figures(charge_up, charge_down, rise):
    """Return the calibration leg's mean current over a pulse and the integral capacitance.

    charge_up is the charge an UP pulse sources into a held vint, charge_down the charge a DOWN pulse
    sinks from it, and rise the step of a floating vint under the same UP pulse."""
    if not charge_up > 0:
        raise ValueError(f"calibration UP sources no charge ({charge_up:.4g} C)")
    if not charge_down > 0:
        raise ValueError(f"calibration DOWN sinks no charge ({charge_down:.4g} C)")
    if not rise > 0:
        raise ValueError(f"calibration UP does not raise a floating vint ({rise * 1e3:+.4g} mV)")
    duration = CAL_CYCLES * REF_PERIOD
    return {"i_cal_up_a": charge_up / duration, "i_cal_dn_a": charge_down / duration,
            "i_cal_a": (charge_up + charge_down) / 2 / duration, "c_int_f": charge_up / rise}


def vint_changes(t, vint):
    """Return the change of vint over the UP pulse and over the DOWN pulse, from the mean levels between
    the pulses."""
    before = mean_level(t, vint, BEFORE_UP)
    between = mean_level(t, vint, AFTER_UP)
    after = mean_level(t, vint, AFTER_DOWN)
    return between - before, after - between


def calibration_reach(step_changes, closed_changes):
    """Return the share of each direction's change of vint that a pulse driven as in STEP gives, against
    the same pulse through a closed hold switch, from (up, down) pairs of changes in V."""
    names = ("up", "down")
    for value in (*step_changes, *closed_changes):
        if not math.isfinite(value):
            raise ValueError(f"a change of vint is {value!r}")
    closed_up, closed_down = closed_changes
    if not (closed_up > 0 and closed_down < 0):
        raise ValueError(f"the closed hold switch gives {closed_up * 1e3:+.4g} mV up and "
                         f"{closed_down * 1e3:+.4g} mV down")
    return {name: step / closed for name, step, closed in zip(names, step_changes, closed_changes)}


def reach_range(reach):
    """Return the least and greatest share, with the direction of each."""
    if set(reach) != {"up", "down"}:
        raise ValueError(f"reach of {sorted(reach)} where up and down belong")
    for name, value in reach.items():
        if not math.isfinite(value):
            raise ValueError(f"reach {name} is {value!r}")
    low = min(reach, key=reach.get)
    high = max(reach, key=reach.get)
    return reach[low], low, reach[high], high


def step_deck_checks(data, supply):
    """Raise ValueError unless the step deck's reference ran and the detector and the reference-loss timer
    stayed quiet, so the pulses were taken as hasp_ctrl drives them in STEP."""
    missing = [net for net in ("time", *STEP_NETS) if net not in data]
    if missing:
        raise ValueError(f"the step deck wrote no {', '.join(missing)}")
    t = data["time"]
    half = supply / 2
    for net in ("v(cup)", "v(cdn)", "v(cref_lost)"):
        if np.max(data[net]) > half:
            raise ValueError(f"{net[2:-1]} rose above {half:.3f} V in the step deck")
    edges = measure.crossings(t, data["v(cclk_ref)"], half, "rise")
    if len(edges) < MIN_REFERENCE_EDGES:
        raise ValueError(f"{len(edges)} reference edges in the step deck, fewer than {MIN_REFERENCE_EDGES}")


def proportional_step(kvco_p, up_area, down_area, frequency):
    """Return the x1 proportional step in seconds, the mean of an UP pulse's and a DOWN pulse's."""
    if not (up_area > 0 and down_area < 0):
        raise ValueError(f"the UP pulse must raise vprop and the DOWN pulse lower it "
                         f"({up_area * 1e12:+.4g} and {down_area * 1e12:+.4g} mV ns)")
    up = gains.step_ps(kvco_p, up_area, frequency)
    down = -gains.step_ps(kvco_p, down_area, frequency)
    return (up + down) / 2 * 1e-12


def calibration_gain(i_cal, c_int, kvco_i):
    """Return the counts that one reference cycle of calibration current moves the ring by."""
    if not (i_cal > 0 and c_int > 0 and kvco_i > 0):
        raise ValueError("calibration current, capacitance and Kvco_i must be positive")
    return i_cal * REF_PERIOD / c_int * kvco_i / COUNT_HZ


def split_gains(f_high, f_middle, f_low, offset):
    """Return the secants above and below the middle point, in Hz/V."""
    above = gains.gain(f_high, f_middle, offset / 2)
    below = gains.gain(f_middle, f_low, offset / 2)
    if not (above > 0 and below > 0):
        raise ValueError(f"the ring does not speed up with vint ({above / 1e6:.4g} and {below / 1e6:.4g} MHz/V)")
    return above, below


def calibration_steps(i_up, i_down, c_int, kvco_above, kvco_below):
    """Return the up and down steps in counts a reference cycle: the up current moves vint over the
    secant above vmid, the down current over the one below."""
    return calibration_gain(i_up, c_int, kvco_above), calibration_gain(i_down, c_int, kvco_below)


def step_summary(steps):
    """Return the least and greatest step over every target and direction, the largest |up/down - 1| and
    the targets that set each, from steps mapping a target to its (up, down) pair."""
    if not steps:
        raise ValueError("no calibration step")
    for name, pair in steps.items():
        if len(pair) != 2 or not all(math.isfinite(value) and value > 0 for value in pair):
            raise ValueError(f"calibration step of {name} is {pair!r}")
    flat = [(value, f"{name} {way}") for name, pair in steps.items() for value, way in zip(pair, ("up", "down"))]
    low = min(flat)
    high = max(flat)
    mismatch = {name: abs(up / down - 1) for name, (up, down) in steps.items()}
    worst = max(mismatch, key=mismatch.get)
    return {"cal_step_min": low[0], "cal_step_min_at": low[1], "cal_step_max": high[0],
            "cal_step_max_at": high[1], "cal_step_updown": mismatch[worst], "cal_step_updown_at": worst}


def plan_gains(detector_gain, reference_hz):
    """Return (Kp, Ki) of the plan's loop at 800 MHz."""
    kp = detector_gain * PLAN_STEP_S / PLAN_SIGMA_S
    ki = detector_gain * PLAN_INTEGRAL_HZ / reference_hz / PLAN_TARGET_HZ / PLAN_SIGMA_S
    return kp, ki


def gain_ratios(kp, ki, plan):
    """Return Kp over the plan's Kp, and Ki over the plan's Ki scaled by (Kp / plan's Kp)^2."""
    plan_kp, plan_ki = plan
    for name, value in (("Kp", kp), ("Ki", ki), ("plan's Kp", plan_kp), ("plan's Ki", plan_ki)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} is {value!r}")
    ratio = kp / plan_kp
    return ratio, ki / (plan_ki * ratio ** 2)


def ratio_range(ratios):
    """Return the least and greatest of the ratios of every target."""
    if not ratios:
        raise ValueError("no ratio")
    for name, value in ratios.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"ratio of {name} is {value!r}")
    return min(ratios.values()), max(ratios.values())


def phase_noise_dbc(noise, sources, offset=NOISE_OFFSET_HZ):
    """Return the free-running ring's single-sided phase noise L(f) at offset, in dBc/Hz, of the sources
    together."""
    level = sum(float(noise.phase_psd(source, offset)) for source in sources) / 2
    if not (math.isfinite(level) and level > 0):
        raise ValueError(f"phase noise of {', '.join(sources)} is {level!r}")
    return 10 * math.log10(level)


def worst_bandwidth(bandwidths):
    """Return the name and the bandwidth farther from the centre of the bandwidth window."""
    if not bandwidths:
        raise ValueError("no bandwidth")
    for name, value in bandwidths.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"bandwidth of {name} is {value!r}")
    centre = sum(BANDWIDTH_WINDOW) / 2
    name = max(bandwidths, key=lambda key: abs(bandwidths[key] - centre))
    return name, bandwidths[name]


def worst_peaking(peakings):
    """Return the name and the larger peaking."""
    if not peakings:
        raise ValueError("no peaking")
    for name, value in peakings.items():
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"peaking of {name} is {value!r}")
    name = max(peakings, key=peakings.get)
    return name, peakings[name]


# Decks

def control_sources(prefix, levels):
    lines = []
    for net, level in levels.items():
        value = "{vdd}" if level else "0"
        lines.append(f"vc{prefix}_{net} {prefix}{net}_drive 0 {value}\nrc{prefix}_{net} {prefix}{net}_drive {prefix}{net} 50")
    return "\n".join(lines)


PUMP_INPUTS = ["up", "upb", "dn", "dnb", "gi0", "gi1", "gi2", "cal", "cal_up", "cal_dn", "preset", "pi_en",
               "ref_lost"]
RESTING = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "gi0": 0, "gi1": 0, "gi2": 0, "cal": 0, "cal_up": 0,
           "cal_dn": 0, "preset": 0, "pi_en": 1, "ref_lost": 0}

SWEEP_MODES = [
    ("up", {"up": 1, "upb": 0}),
    ("down", {"dn": 1, "dnb": 0}),
    ("cal_up", {"cal": 1, "cal_up": 1}),
    ("cal_down", {"cal": 1, "cal_dn": 1}),
    ("hold", {"pi_en": 0}),
]


def band_levels(band):
    """Return the four band bits of a pump instance as supply nets."""
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is not 0 to 15")
    return " ".join("vdda" if band >> bit & 1 else "vss" for bit in range(4))


def bias_feeding(prefix, pump):
    """Return a bias instance with its ring and pump_p outputs into mirror diodes."""
    diode = "sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
    return f"""x{prefix}bias vdda vss {prefix}ib_ring {prefix}ib_pp {prefix}ib_pi {prefix}vmid {prefix}vpref {prefix}ib_cal hasp_bias
x{prefix}d_ring {prefix}ib_ring {prefix}ib_ring vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
x{prefix}d_pp {prefix}ib_pp {prefix}ib_pp vss vss {diode}
C{prefix}w_vmid {prefix}vmid vss 10f
C{prefix}w_vpref {prefix}vpref vss 6f
C{prefix}w_ib_pi {prefix}ib_pi vss 8f
C{prefix}w_ib_cal {prefix}ib_cal vss 8f
{pump}"""


CONTROL_EDGE = 0.15e-9


def control_pulse(prefix, net, start, end=None):
    """Return a 50 ohm control source on prefix + net that rises at start and falls at end, if given."""
    points = f"0 0 {start:g} 0 {start + CONTROL_EDGE:g} {{vdd}}"
    if end is not None:
        points += f" {end:g} {{vdd}} {end + CONTROL_EDGE:g} 0"
    return f"vc{prefix}_{net} {prefix}{net}_drive 0 pwl({points})\nrc{prefix}_{net} {prefix}{net}_drive {prefix}{net} 50"


def preset_release(prefix):
    """Return a 50 ohm preset source on prefix that falls at PRESET_END."""
    return (f"vc{prefix}_preset {prefix}preset_drive 0 pwl(0 {{vdd}} {PRESET_END:g} {{vdd}} "
            f"{PRESET_END + CONTROL_EDGE:g} 0)\nrc{prefix}_preset {prefix}preset_drive {prefix}preset 50")


def pulse_control(name, raw, vectors):
    """Return the control block of a calibration pulse deck, writing vectors into raw."""
    return f""".control
set num_threads=1
set filetype=binary
echo "model: {name}"
tran {PULSE_STEP:.4g} {PULSE_STOP:.4g} 0 {PULSE_STEP:.4g}
write {raw} {vectors}
quit 0
.endc
.end
"""


def pump_decks(header, netlist, name, window, supply, bands):
    """Return two decks, one that sweeps vint for each pump mode and one that pulses the calibration leg
    each way on each of the given bands. The swept pump and the pulsed pumps share nothing, so each deck
    holds only its own, and no analysis solves the other's devices."""
    centre = supply / 2
    ranges = {mode: (centre - CURRENT_SPAN, centre + CURRENT_SPAN, CURRENT_STEP) for mode, _ in SWEEP_MODES}
    ranges["hold"] = (window[0], window[1], LEAK_STEP)
    ports = {prefix: " ".join(f"{prefix}{net}" for net in PUMP_INPUTS) for prefix in "sr"}
    held_ports = ports["r"].replace("rpreset", "hpreset")
    sweep_pump = f"xspump vdda vss {ports['s']} sib_pi svmid svint {band_levels(SWEEP_BAND)} sib_cal hasp_pump_i"
    floating_pump = f"xrpump vdda vss {ports['r']} rib_pi rvmid rvint {band_levels(SWEEP_BAND)} rib_cal hasp_pump_i"
    held = []
    for band in bands:
        prefix = f"h{band}_"
        pump = (f"x{prefix}pump vdda vss {held_ports} {prefix}ib_pi {prefix}vmid {prefix}vint {band_levels(band)} "
                f"{prefix}ib_cal hasp_pump_i")
        held.append(f"""{bias_feeding(prefix, pump)}
v{prefix}hold {prefix}vs 0 {{vdd/2}}
v{prefix}m {prefix}vs {prefix}vint 0""")
    held_pumps = "\n".join(held)
    held_currents = " ".join(f"i(vh{band}_m)" for band in bands)
    pulsed = {"preset", "cal", "cal_up", "cal_dn"}
    static = {net: level for net, level in RESTING.items() if net not in pulsed}
    width = CAL_CYCLES * REF_PERIOD

    runs = []
    for mode, changes in SWEEP_MODES:
        setting = [f"alter vcs_{net} dc = {'$&vsup' if level else '0'}" for net, level in changes.items()]
        resting = [f"alter vcs_{net} dc = {'$&vsup' if RESTING[net] else '0'}" for net in changes]
        runs.append("\n".join([f"echo \"model: pump_i {mode} sweep\""] + setting + [
            "dc vsweep {:.4f} {:.4f} {}".format(*ranges[mode]),
            "let into_vint = -i(vam)",
            "let vmid_v = v(svmid)",
            f"wrdata {name}_{mode}.dat into_vint vmid_v"] + resting))
    sweeps = "\n\n".join(runs)

    options = f"""{header}.include {netlist}
* The hold leakage is a few pA, so abstol sits well below it.
.options method=trap bypass=0 reltol=1e-4 abstol=1e-14

* supplies
vdda vdda 0 {{vdd}}
vss vss 0 0
"""
    sweep_deck = f"""* hasp_bias and hasp_pump_i, x1 currents, calibration leg and hold leakage, {name}
{options}.csparam vsup={{vdd}}

* swept pump, vint held through an ammeter
{bias_feeding("s", sweep_pump)}
vsweep svs 0 dc {centre:.4f}
vam svs svint 0
{control_sources("s", RESTING)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

{sweeps}
quit 0
.endc
.end
"""
    pulse_deck = f"""* hasp_bias and hasp_pump_i, calibration pulses and integral capacitance, {name}
{options}
* pulsed pumps, one on a floating vint preset to vmid and one held at vdd/2 on each band
{bias_feeding("r", floating_pump)}
{held_pumps}
{control_sources("r", static)}
{preset_release("r")}
vch_preset hpreset 0 0
{control_pulse("r", "cal", CAL_ON)}
{control_pulse("r", "cal_up", CAL_UP_AT, CAL_UP_AT + width)}
{control_pulse("r", "cal_dn", CAL_DOWN_AT, CAL_DOWN_AT + width)}

{pulse_control("pump_i calibration pulses", f"{name}_pulses.raw", f"v(rvint) {held_currents}")}"""
    return sweep_deck, pulse_deck


def step_deck(header, netlist, name, band):
    """Return a deck that pulses the calibration leg each way with every other input as hasp_ctrl drives it
    in STEP: the detector and both pumps disabled, preset released, cal high. Bias, div5, detector and both
    pumps are joined as the top level joins them, with its wire loads, and vint floats on its capacitor."""
    width = CAL_CYCLES * REF_PERIOD
    diode = "sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58"
    static = {"fb": 0, "swap": 0, "pd_en": 0, "pp_en": 0, "pi_en": 0, "gp0": 0, "gp1": 0, "gp2": 0,
              "gi0": 0, "gi1": 0, "gi2": 0, "cal": 1}

    return f"""* hasp_pump_i calibration step with the enables of STEP, {name}
{header}.include {netlist}
.options method=trap bypass=0 reltol=1e-4 abstol=1e-14

* supplies
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vss vss 0 0

* fs from 50 ohm
vcfs cfs_drive 0 pulse(0 {{vdd}} {FS_DELAY:g} {FS_EDGE:g} {FS_EDGE:g} {FS_PERIOD / 2 - FS_EDGE:g} {FS_PERIOD:g})
rcfs cfs_drive cfs 50

* blocks as the top level joins them, the ring's bias input into its diode
xcbias vdda vss cib_ring cib_pp cib_pi cvmid cvpref cib_cal hasp_bias
xcd_ring cib_ring cib_ring vss vss {diode}
xcdiv5 vddd vss cfs cclk_ref cstrobe_early cstrobe_late hasp_div5
xcdetector vddd vss cclk_ref cfb cswap cpd_en cstrobe_early cstrobe_late cup cupb cdn cdnb cwide cref_lost
+ hasp_detector
xcpump_p vdda vss cup cupb cdn cdnb cgp0 cgp1 cgp2 cpp_en cref_lost cib_pp cvprop cvpref hasp_pump_p
xcpump_i vdda vss cup cupb cdn cdnb cgi0 cgi1 cgi2 ccal ccal_up ccal_dn cpreset cpi_en cref_lost cib_pi cvmid cvint
+ {band_levels(band)} cib_cal hasp_pump_i

* wire loads of the top level
Cw_fs cfs vss 15f
Cw_fb cfb vss 4f
Cw_clk_ref cclk_ref vss 6f
Cw_strobe_early cstrobe_early vss 4f
Cw_strobe_late cstrobe_late vss 4f
Cw_up cup vss 5f
Cw_upb cupb vss 5f
Cw_dn cdn vss 5f
Cw_dnb cdnb vss 5f
Cw_ref_lost cref_lost vss 5f
Cw_vint cvint vss 10f
Cw_vprop cvprop vss 6f
Cw_vpref cvpref vss 6f
Cw_vmid cvmid vss 10f
Cw_ib_ring cib_ring vss 5f
Cw_ib_pp cib_pp vss 8f
Cw_ib_pi cib_pi vss 8f

* start div5 in state 000 and the loss timer discharged, as after BAND's microseconds of reference
.ic v(xcdiv5.f0_m)=0 v(xcdiv5.f1_m)=0 v(xcdiv5.f2_m)=0
.ic v(xcdiv5.f0_s)={{vdd}} v(xcdiv5.f1_s)={{vdd}} v(xcdiv5.f2_s)={{vdd}}
.ic v(xcdetector.timer)=0

* logic outputs from 50 ohm
{control_sources("c", static)}
{preset_release("c")}
{control_pulse("c", "cal_up", CAL_UP_AT, CAL_UP_AT + width)}
{control_pulse("c", "cal_dn", CAL_DOWN_AT, CAL_DOWN_AT + width)}

{pulse_control("pump_i calibration step as in STEP", f"{name}_step.raw", " ".join(STEP_NETS))}"""


class Bench(gains.Bench):
    def __init__(self, clock):
        super().__init__(CELLS, "build/modelbench")
        self.clock = clock
        self.supply = ring.supply_of(self.header)
        self.window = ring.window_at(self.supply)

    def simulate(self, text, name):
        with self.clock(name):
            super().simulate(text, name)

    def pump(self, name, bands):
        for mode, _ in SWEEP_MODES:
            (self.folder / f"{name}_{mode}.dat").unlink(missing_ok=True)
        (self.folder / f"{name}_pulses.raw").unlink(missing_ok=True)
        (self.folder / f"{name}_step.raw").unlink(missing_ok=True)
        # The floating pump runs on the swept pump's band, and the charge of a held pump on that same band
        # gives the capacitance.
        bands = sorted(set(bands) | {SWEEP_BAND})
        sweep_deck, pulse_deck = pump_decks(self.header, self.netlist, name, self.window, self.supply, bands)
        with self.clock(name):
            gains.Bench.simulate(self, gains.bias_initial(sweep_deck), f"{name}_sweeps")
            gains.Bench.simulate(self, gains.bias_initial(pulse_deck), f"{name}_pulses")
        with self.clock(f"{name} step"):
            gains.Bench.simulate(self, gains.bias_initial(step_deck(self.header, self.netlist, name, SWEEP_BAND)),
                                 f"{name}_step")

        sweeps, vmids = {}, []
        for mode, _ in SWEEP_MODES:
            columns = read_columns(self.folder / f"{name}_{mode}.dat", ["v-sweep", "into_vint", "vmid_v"])
            sweeps[mode] = (columns["v-sweep"], columns["into_vint"])
            vmids.append(float(np.median(columns["vmid_v"])))
        vmid = vmids[0]
        if max(vmids) - min(vmids) > 1e-3:
            raise ValueError(f"vmid moves from {min(vmids):.4f} to {max(vmids):.4f} V between sweeps")
        figures = pump_currents(sweeps, vmid)

        data = self.waveforms(self.folder / f"{name}_pulses.raw", PULSE_STOP)
        t, floating = data["time"], data["v(rvint)"]
        width = CAL_CYCLES * REF_PERIOD
        closed = vint_changes(t, floating)
        rise = closed[0]
        by_band = {}
        for band in bands:
            held = -data[f"i(vh{band}_m)"]
            charge_up = pulse_charge(t, held, (CAL_UP_AT, CAL_UP_AT + width + TAIL))
            charge_down = -pulse_charge(t, held, (CAL_DOWN_AT, CAL_DOWN_AT + width + TAIL))
            by_band[band] = calibration_figures(charge_up, charge_down, rise)

        # keep only the currents of each band, because the floating rise belongs to the swept band alone
        figures["c_int_f"] = by_band[SWEEP_BAND]["c_int_f"]
        for leg in by_band.values():
            del leg["c_int_f"]
        figures["calibration"] = by_band
        figures["vmid_v"] = vmid

        # the same pulses with the enables of STEP, against the closed hold switch
        step = self.waveforms(self.folder / f"{name}_step.raw", PULSE_STOP)
        step_deck_checks(step, self.supply)
        opened = vint_changes(step["time"], step["v(cvint)"])
        reach = calibration_reach(opened, closed)
        figures["vint_closed_v"] = closed
        figures["vint_step_v"] = opened
        figures["cal_reach_up"] = reach["up"]
        figures["cal_reach_dn"] = reach["down"]
        return figures


# Model

def loop_params(params_class, corner, table, kvco_i, step, pump, window):
    """Return one target's Params from the measured figures."""
    return params_class(corner=corner, band_hz=tuple(table), kvco_i_hz_per_v=kvco_i, step_p_s=step,
                        i_up_a=pump["i_up_a"], i_dn_a=pump["i_dn_a"], i_cal_up_a=pump["i_cal_up_a"],
                        i_cal_dn_a=pump["i_cal_dn_a"], cal_reach_up=pump["cal_reach_up"],
                        cal_reach_dn=pump["cal_reach_dn"], c_int_f=pump["c_int_f"], leak_a=pump["leak_a"],
                        vmid_v=pump["vmid_v"], window_v=tuple(window))


def start_figures(result):
    """Check the figures of the cold starts and relocks."""
    for key in ("coldstart_us", "relock_us"):
        value = result.get(key)
        if not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
            raise ValueError(f"{key} is {value!r}")
    if result.get("coldstart_right") not in (0, 1):
        raise ValueError(f"coldstart_right is {result.get('coldstart_right')!r}")
    return {key: result[key] for key in ("coldstart_us", "coldstart_right", "relock_us")}


def band_pump(pump, band):
    """Return the pump figures with the calibration currents of one band and the swept band's capacitance."""
    leg = pump["calibration"][band]
    return dict(pump, i_cal_up_a=leg["i_cal_up_a"], i_cal_dn_a=leg["i_cal_dn_a"])


def bracketing_bands(table, targets):
    """Return the bands at vmid just below and just above each target, which the band search ends on."""
    bands = set()
    for target in targets:
        below = [band for band, frequency in enumerate(table) if frequency <= target]
        above = [band for band, frequency in enumerate(table) if frequency > target]
        if not below or not above:
            raise ValueError(f"{target / 1e6:g} MHz is not between two bands at vmid")
        bands.update((below[-1], above[0]))
    return sorted(bands)


def curve_offsets(vmid, window, offsets=CURVE_OFFSETS):
    """Return the vint offsets of a tuning curve: those inside the window, either way, and the window's ends."""
    low, high = window[0] - vmid, window[1] - vmid
    if not low < 0 < high:
        raise ValueError(f"vmid {vmid:.4f} V lies outside the window {window[0]:.3f} to {window[1]:.3f} V")
    inside = [sign * offset for offset in offsets for sign in (-1, 1) if low < sign * offset < high]
    return sorted([low, *inside, high])


def tuning_curve(points):
    """Return a band's curve as (offsets, frequencies) from (offset, frequency) pairs, which must rise."""
    ordered = sorted(points)
    offsets = tuple(offset for offset, _ in ordered)
    frequencies = tuple(frequency for _, frequency in ordered)
    for value in frequencies:
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"a tuning point has frequency {value!r}")
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise ValueError("two tuning points share an offset")
    for (v0, f0), (v1, f1) in zip(ordered, ordered[1:]):
        if not f1 > f0:
            raise ValueError(f"the ring does not speed up from {v0:+.3f} to {v1:+.3f} V about vmid "
                             f"({f0 / 1e6:.2f} to {f1 / 1e6:.2f} MHz)")
    return offsets, frequencies


def start_params(params):
    """Return the Params of each target code: the 575 MHz fit up to code 5, the 800 MHz fit above."""
    return {code: params["575" if code <= LAST_575_CODE else "800"] for code in START_CODES}


def code_params(params, kvco_i, pump, bands, tuning=None):
    """Return the Params of each target code from that code's own Kvco_i and the calibration currents of
    its band, with the proportional step of the nearer of the 575 and 800 MHz fits, and the measured tuning
    curves if given."""
    missing = [code for code in START_CODES if code not in kvco_i or code not in bands]
    if missing:
        raise ValueError(f"no Kvco_i or band for codes {missing}")
    nearer = start_params(params)
    result = {}
    for code in START_CODES:
        leg = pump["calibration"][bands[code]]
        result[code] = replace(nearer[code], kvco_i_hz_per_v=kvco_i[code], i_cal_up_a=leg["i_cal_up_a"],
                               i_cal_dn_a=leg["i_cal_dn_a"], tuning=tuning)
    return result


def import_jitter():
    try:
        import jitter
    except ImportError as error:
        raise RuntimeError(f"benches/jitter.py cannot be imported ({error})") from None
    for name in ("Runner", "ring_isf", "noise_sources", "decision_jitter", "integral_step_s", "jitter"):
        if not hasattr(jitter, name):
            raise RuntimeError(f"benches/jitter.py has no {name}")
    return jitter


def log_noise(jitter, isf, noise):
    """Log the ISF figures and the free-running phase noise of each source at 1 MHz."""
    stats = noise.stats
    log(f"ISF at {isf.frequency_hz / 1e6:.2f} MHz: Gamma_rms {stats['gamma_rms']:.4f}, "
        f"Gamma_dc {stats['gamma_dc']:.4f}, q_max {stats['q_max_fc']:.1f} fC, "
        f"pctl {stats['pctl_sensitivity_rad_per_fc']:.4f} and nctl "
        f"{stats['nctl_sensitivity_rad_per_fc']:.4f} rad/fC")
    levels = [f"{source} {10 * math.log10(noise.phase_psd(source, 1e6) / 2):.2f}"
              for source in ("ring", "bias", "pumps")]
    log(f"free-running phase noise at 1 MHz: {', '.join(levels)} dBc/Hz")


def log_plan_loop(jitter, noise, params, target):
    """Log the decision error and the integrated jitter of each source in the loop at the plan's sigma_d."""
    transfer, _ = jitter.loop_transfer(params, target)
    step_i = jitter.integral_step_s(params, target)
    parts = jitter.decision_error(noise, transfer, params.step_p_s, step_i, by_source=True)
    shares = jitter.jitter(noise, transfer, params.step_p_s, step_i)
    for name, values in (("decision error", parts), ("integrated jitter", shares)):
        listed = ", ".join(f"{source} {value * 1e12:.3f}" for source, value in values.items())
        log(f"{name} at sigma_d = {params.sigma_d_s * 1e12:g} ps: {listed} ps rms")


def import_starts():
    sys.path.insert(0, str(HERE / "logic"))
    try:
        from starts import run_starts
    except ImportError as error:
        raise RuntimeError(f"benches/logic/starts.py cannot be imported ({error})") from None
    return run_starts


def main():
    clock = Clock()
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        bench = Bench(clock)
    except (KeyError, OSError, ValueError) as error:
        raise SystemExit(f"model: {error}")
    log(f"corner {corner}, supply {bench.supply:g} V, window {bench.window[0]:.3f} to {bench.window[1]:.3f} V")

    try:
        from model import loop, transfer
        jitter = import_jitter()
        run_starts = import_starts()

        # band table at vint = vmid, its two ends first and the other bands sized from them
        points = [(band, 0, 0) for band in range(BANDS)]
        labels = [f"band {band} at vint = vmid" for band in range(BANDS)]
        first, last = ring.run_planned(bench, [points[0], points[-1]], END_PLANS, "band_ends",
                                       [labels[0], labels[-1]], from_vmid=True, low_start=True)
        scale = (ring.EXPECTED_VMID_MHZ[0], ring.EXPECTED_VMID_MHZ[-1]), (first, last)
        ranges = [ring.planned_range(value) for value in ring.expected(ring.EXPECTED_VMID_MHZ[1:-1], *scale)]
        middle = ring.run_planned(bench, points[1:-1], ranges, "bands", labels[1:-1], from_vmid=True, low_start=True)
        table = band_table([first, *middle, last])
        for band, frequency in enumerate(table):
            log(f"band {band} at vint = vmid runs at {frequency / 1e6:.2f} MHz")
        seen = dict(enumerate(table))
        bands = {name: gains.nearest_band(seen, target) for name, target in TARGETS.items()}
        code_bands = {code: gains.nearest_band(seen, target) for code, target in CODE_TARGETS.items()}

        # vint across the window on the band of every target code, vprop about vpref on the 575 and 800 MHz bands
        vint_bands = sorted(set(code_bands.values()))
        points = []
        for band in vint_bands:
            points += [(band, VINT_OFFSET, 0), (band, 0, 0), (band, -VINT_OFFSET, 0)]
        for name in TARGETS:
            points += [(bands[name], 0, gains.DELTA_PROP), (bands[name], 0, -gains.DELTA_PROP)]
        runs = iter(bench.ring(points, "gains"))
        kvco_band, halves, sides = {}, {}, {}
        for band in vint_bands:
            high, middle, low = next(runs), next(runs), next(runs)
            sides[band] = (high, low)
            kvco_band[band] = gains.gain(high, low, VINT_OFFSET)
            halves[band] = split_gains(high, middle, low, VINT_OFFSET)
            log(f"band {band}: Kvco_i {kvco_band[band] / 1e6:.2f} MHz/V, {halves[band][0] / 1e6:.2f} above vmid "
                f"and {halves[band][1] / 1e6:.2f} below")
        secants = {band: {VINT_OFFSET: high, -VINT_OFFSET: low} for band, (high, low) in sides.items()}
        kvco_p = {name: gains.gain(next(runs), next(runs), gains.DELTA_PROP) for name in TARGETS}
        kvco_i = {name: kvco_band[bands[name]] for name in TARGETS}
        kvco_code = {code: kvco_band[band] for code, band in code_bands.items()}
        for name in TARGETS:
            log(f"{name} MHz: band {bands[name]}, Kvco_i {kvco_i[name] / 1e6:.2f} MHz/V, "
                f"Kvco_p {kvco_p[name] / 1e6:.2f} MHz/V")

        # pump_p's x1 pulse
        up_area, down_area = bench.pulse("pulse")
        log(f"x1 pulse area {up_area * 1e12:.3f} mV ns up, {down_area * 1e12:.3f} mV ns down")
        step = {name: proportional_step(kvco_p[name], up_area, down_area, table[bands[name]]) for name in TARGETS}

        # pump_i's currents, leakage and capacitance, with the calibration leg pulsed on every target's band
        pump = bench.pump("pump", code_bands.values())
        log(f"pump_i x1 {pump['i_up_a'] * 1e9:.1f} nA up, {pump['i_dn_a'] * 1e9:.1f} nA down, calibration "
            f"{pump['i_cal_dc_a'] * 1e6:.3f} uA in DC on band {SWEEP_BAND}, hold {pump['leak_a'] * 1e12:+.2f} pA, "
            f"{pump['c_int_f'] * 1e12:.2f} pF, vmid {pump['vmid_v']:.4f} V")
        low, low_at, high, high_at = reach_range({"up": pump["cal_reach_up"], "down": pump["cal_reach_dn"]})
        log(f"calibration pulse on band {SWEEP_BAND}: vint moves {pump['vint_closed_v'][0] * 1e3:+.3f} mV up and "
            f"{pump['vint_closed_v'][1] * 1e3:+.3f} mV down through the closed hold switch, "
            f"{pump['vint_step_v'][0] * 1e3:+.3f} and {pump['vint_step_v'][1] * 1e3:+.3f} mV with the enables of "
            f"STEP, so the model passes {low:.4f} ({low_at}) to {high:.4f} ({high_at}) of the leg while pi_en is low")
        for band, leg in sorted(pump["calibration"].items()):
            log(f"band {band}: calibration {leg['i_cal_up_a'] * 1e6:.3f} uA up, {leg['i_cal_dn_a'] * 1e6:.3f} uA "
                f"down over {CAL_CYCLES} reference cycles")

        # calibration step of one reference cycle on every target, each way
        cal_steps = {}
        for code, band in code_bands.items():
            leg = pump["calibration"][band]
            cal_steps[code] = calibration_steps(leg["i_cal_up_a"], leg["i_cal_dn_a"], pump["c_int_f"], *halves[band])
            log(f"{CODE_TARGETS[code] / 1e6:.0f} MHz (code {code}, band {band}): calibration step "
                f"{cal_steps[code][0]:.3f} counts a cycle up, {cal_steps[code][1]:.3f} down")
        summary = step_summary({CODE_TARGETS[code] / 1e6: pair for code, pair in cal_steps.items()})
        log(f"calibration step {summary['cal_step_min']:.3f} ({summary['cal_step_min_at']} MHz) to "
            f"{summary['cal_step_max']:.3f} ({summary['cal_step_max_at']} MHz) counts a cycle, up and down apart by "
            f"{summary['cal_step_updown'] * 100:.2f} % at most ({summary['cal_step_updown_at']:.0f} MHz); "
            f"the window is {STEP_LOW} to {STEP_HIGH}")
        # the tuning curve of every band that a search can end on, through the band table at vmid
        curve_bands = bracketing_bands(table, CODE_TARGETS.values())
        offsets = curve_offsets(pump["vmid_v"], bench.window)
        points = [(band, offset, 0) for band in curve_bands for offset in offsets]
        runs = iter(bench.ring(points, "tuning"))
        tuning = {}
        for band in curve_bands:
            measured = {offset: next(runs) for offset in offsets}
            measured.update(secants.get(band, {}))
            measured[0.0] = table[band]
            tuning[band] = tuning_curve(measured.items())
            listed = ", ".join(f"{offset:+.3f} V {frequency / 1e6:.1f}" for offset, frequency in zip(*tuning[band]))
            log(f"band {band} tuning curve about vmid: {listed} MHz")
        print(f"tuning_bands = {len(curve_bands)}")
        print(f"tuning_points = {len(points)}")

        ends = {name: band_pump(pump, bands[name]) for name in TARGETS}
        params = {name: loop_params(loop.Params, corner, table, kvco_i[name], step[name], ends[name], bench.window)
                  for name in TARGETS}

        for name in TARGETS:
            print(f"band_{name} = {bands[name]}")
            print(f"kvco_i_{name}_mhz_per_v = {kvco_i[name] / 1e6:.3f}")
            print(f"kvco_p_{name}_mhz_per_v = {kvco_p[name] / 1e6:.3f}")
            print(f"step_p_{name}_ps = {step[name] * 1e12:.4f}")
        for code, band in code_bands.items():
            mhz = f"{CODE_TARGETS[code] / 1e6:.0f}"
            leg = pump["calibration"][band]
            print(f"cal_band_{mhz} = {band}")
            print(f"cal_kvco_i_{mhz}_mhz_per_v = {kvco_code[code] / 1e6:.3f}")
            print(f"cal_up_{mhz}_ua = {leg['i_cal_up_a'] * 1e6:.4f}")
            print(f"cal_dn_{mhz}_ua = {leg['i_cal_dn_a'] * 1e6:.4f}")
            print(f"cal_step_{mhz}_up = {cal_steps[code][0]:.4f}")
            print(f"cal_step_{mhz}_dn = {cal_steps[code][1]:.4f}")
        print(f"cal_vint_closed_up_mv = {pump['vint_closed_v'][0] * 1e3:.4f}")
        print(f"cal_vint_closed_dn_mv = {pump['vint_closed_v'][1] * 1e3:.4f}")
        print(f"cal_vint_step_up_mv = {pump['vint_step_v'][0] * 1e3:.4f}")
        print(f"cal_vint_step_dn_mv = {pump['vint_step_v'][1] * 1e3:.4f}")
        print(f"cal_reach_up = {pump['cal_reach_up']:.4f}")
        print(f"cal_reach_dn = {pump['cal_reach_dn']:.4f}")
        print(f"cal_reach_min = {low:.4f}")
        print(f"cal_reach_max = {high:.4f}")
        print(f"cal_step_min = {summary['cal_step_min']:.4f}")
        print(f"cal_step_max = {summary['cal_step_max']:.4f}")
        print(f"cal_step_updown = {summary['cal_step_updown']:.4f}")
        print(f"band0_mhz = {table[0] / 1e6:.3f}")
        print(f"band15_mhz = {table[-1] / 1e6:.3f}")
        print(f"i_up_x1_na = {pump['i_up_a'] * 1e9:.3f}")
        print(f"i_dn_x1_na = {pump['i_dn_a'] * 1e9:.3f}")
        print(f"i_cal_dc_ua = {pump['i_cal_dc_a'] * 1e6:.4f}")
        print(f"leak_pa = {pump['leak_a'] * 1e12:.3f}")
        print(f"c_int_pf = {pump['c_int_f'] * 1e12:.3f}")
        print(f"vmid_v = {pump['vmid_v']:.4f}", flush=True)

        # decision jitter from the ring's ISF and noise on the 800 MHz band
        sigma_d = None
        with clock("ISF and noise"):
            runner = jitter.Runner(bench.header_path, bench.netlist, bench.folder / "jitter")
            isf = jitter.ring_isf(runner, None, None, bands["800"], table[bands["800"]])
            noise = jitter.noise_sources(runner, None, None, isf, kvco_i["800"], kvco_p["800"])
            log_noise(jitter, isf, noise)
            levels = {source: phase_noise_dbc(noise, (source,)) for source in ("ring", "bias", "pumps")}
            for source, level in levels.items():
                print(f"pn_{source}_1mhz_dbc = {level:.3f}")
            print(f"pn_1mhz_dbc = {phase_noise_dbc(noise, tuple(levels)):.3f}", flush=True)
            try:
                sigma_d, tuned, jtf_800, source = jitter.decision_jitter(noise, params["800"], TARGETS["800"])
            except jitter.Runaway as error:
                # No operating point, so the jitter-transfer and jitter figures are left unprinted and
                # their rows fail as not measured.
                log(f"{error}; no jitter-transfer or integrated jitter figure is printed")
                log_plan_loop(jitter, noise, params["800"], TARGETS["800"])
        if sigma_d is not None:
            if source != "model":
                raise RuntimeError(f"the jitter estimate used the {source} transfer, not the model's")
            if not (math.isfinite(sigma_d) and sigma_d > 0):
                raise ValueError(f"decision jitter is {sigma_d!r}")
            log(f"decision jitter {sigma_d * 1e12:.3f} ps")
            print(f"sigma_d_ps = {sigma_d * 1e12:.4f}")
            params = {name: replace(value, sigma_d_s=sigma_d) for name, value in params.items()}

            # jitter transfer on both bands, and the gains against the plan's loop
            bandwidth, peaking, kp_ratio, ki_ratio = {}, {}, {}, {}
            plan = plan_gains(transfer.DETECTOR_GAIN, loop.FREF_HZ)
            for name, target in TARGETS.items():
                kp_ratio[name], ki_ratio[name] = gain_ratios(*transfer.gains(params[name], target), plan)
                log(f"{name} MHz: Kp {kp_ratio[name]:.3f} of the plan's, Ki {ki_ratio[name]:.3f} of its Kp^2-scaled value")
                print(f"kp_ratio_{name} = {kp_ratio[name]:.4f}")
                print(f"ki_ratio_{name} = {ki_ratio[name]:.4f}")
                bandwidth[name] = transfer.bandwidth_hz(params[name], target)
                peaking[name] = transfer.peaking_db(params[name], target)
                log(f"{name} MHz: jitter transfer {bandwidth[name] / 1e6:.3f} MHz, {peaking[name]:.3f} dB")
                print(f"jtf_bw_{name}_mhz = {bandwidth[name] / 1e6:.4f}")
                print(f"jtf_peak_{name}_db = {peaking[name]:.4f}")
            for name, ratios in (("kp_ratio", kp_ratio), ("ki_ratio", ki_ratio)):
                low, high = ratio_range(ratios)
                print(f"{name}_min = {low:.4f}")
                print(f"{name}_max = {high:.4f}")
            print(f"jtf_bw_mhz = {worst_bandwidth(bandwidth)[1] / 1e6:.4f}")
            print(f"jtf_peak_db = {worst_peaking(peaking)[1]:.4f}", flush=True)

            # integrated jitter at typical
            if corner == "typical":
                with clock("integrated jitter"):
                    step_i = jitter.integral_step_s(params["800"], TARGETS["800"])
                    shares = jitter.jitter(noise, jtf_800, params["800"].step_p_s, step_i)
                for key, value in shares.items():
                    log(f"jitter {key} {value * 1e12:.3f} ps rms")
                    if key != "total":
                        print(f"jitter_{key}_ps = {value * 1e12:.4f}")
                jitter_ps = shares["total"] * 1e12
                if not (math.isfinite(jitter_ps) and jitter_ps > 0):
                    raise ValueError(f"integrated jitter is {jitter_ps!r} ps")
                print(f"jitter_ps = {jitter_ps:.4f}", flush=True)

        # cold starts and relocks with the RTL, each code with its nearer band's gains; the model runs noiseless
        with clock("cold starts and relocks"):
            starts = start_figures(run_starts(code_params(params, kvco_code, pump, code_bands, tuning),
                                              bench.folder / "starts"))
        log(f"cold start {starts['coldstart_us']:.3f} us, right {starts['coldstart_right']}, "
            f"relock {starts['relock_us']:.3f} us")
    except (ImportError, KeyError, OSError, RuntimeError, ValueError) as error:
        raise SystemExit(f"model: {error}")

    print(f"relock_us = {starts['relock_us']:.4f}")
    print(f"coldstart_us = {starts['coldstart_us']:.4f}")
    print(f"coldstart_right = {starts['coldstart_right']}")
    print(f"cpu_s = {clock.total:.1f}")


if __name__ == "__main__":
    main()
