"""HASP loop model in time"""

import math
from dataclasses import dataclass, field, fields

import numpy as np

FS_HZ = 125e6
FREF_HZ = FS_HZ / 5
SLOT_S = 4e-9
SLOTS = 10
REF_S = SLOT_S * SLOTS
PULSE_S = 4e-9
BANDS = 16
GEAR_P_MAX = 5
GEAR_I_MAX = 7
TARGET_BASE_HZ = 575e6
TARGET_STEP_HZ = 25e6
REFUSED_CODES = (2, 7)
PRESCALE = 16

# slots after the reference edge where the wide flag looks at UP and at DOWN
WIDE_UP_SLOT = 2
WIDE_DOWN_SLOT = 8


def alias_hz(f_ring):
    """Signed alias of the ring against the nearest multiple of fs, within +-fs/2."""
    return f_ring - round(f_ring / FS_HZ) * FS_HZ


def target_hz(k):
    return TARGET_BASE_HZ + TARGET_STEP_HZ * k


def decode_target(k):
    """(M, N, sign) of target code k, where the target is M fs + sign N fref."""
    if int(k) != k or not 0 <= k <= 9 or k in REFUSED_CODES:
        raise ValueError(f"target code {k!r} is refused")
    f = target_hz(int(k))
    alias = alias_hz(f)
    return round(f / FS_HZ), round(abs(alias) / FREF_HZ), 1 if alias > 0 else -1


def target_controls(k):
    """swap and div2 that lock target code k."""
    _, n, sign = decode_target(k)
    return {"swap": int(sign < 0), "div2": int(n == 2)}


def _finite(value, name):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _curve(band, points, band_hz):
    """Check a band's tuning curve and return it as (offsets, frequencies)."""
    if int(band) != band or not 0 <= band < BANDS:
        raise ValueError(f"tuning curve for band {band!r}, which is not 0 to {BANDS - 1}")
    offsets, frequencies = (tuple(_finite(v, "tuning entry") for v in side) for side in points)
    if len(offsets) != len(frequencies) or len(offsets) < 3:
        raise ValueError(f"band {band}: a tuning curve needs three or more (offset, frequency) pairs")
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise ValueError(f"band {band}: tuning offsets do not rise")
    if frequencies[0] <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError(f"band {band}: the ring does not speed up with vint along its tuning curve")
    if 0.0 not in offsets or frequencies[offsets.index(0.0)] != band_hz[int(band)]:
        raise ValueError(f"band {band}: the tuning curve does not pass through band_hz at vmid")
    return offsets, frequencies


def _along(xs, ys, x):
    """Piecewise-linear y at x, the end segments extended."""
    if x <= xs[0]:
        k = 1
    elif x >= xs[-1]:
        k = len(xs) - 1
    else:
        k = int(np.searchsorted(xs, x, side="right"))
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


@dataclass
class Params:
    corner: str
    band_hz: tuple
    kvco_i_hz_per_v: float
    step_p_s: float
    i_up_a: float
    i_dn_a: float
    i_cal_up_a: float
    i_cal_dn_a: float
    # share of each calibration current that reaches vint while pi_en is low
    cal_reach_up: float
    cal_reach_dn: float
    c_int_f: float
    leak_a: float
    vmid_v: float
    window_v: tuple
    sigma_d_s: float = 4.5e-12
    restart_phase_s: float = 625e-12
    # measured tuning curves, band -> (vint offsets from vmid, frequencies); bands without one are straight
    # lines of slope kvco_i_hz_per_v through band_hz, unless curves are given, when they hold only at vmid
    tuning: dict = None

    def __post_init__(self):
        bands = [_finite(b, "band_hz entry") for b in self.band_hz]
        if len(bands) != BANDS:
            raise ValueError(f"band_hz holds {len(bands)} bands, not {BANDS}")
        if bands[0] <= 0 or any(high <= low for low, high in zip(bands, bands[1:])):
            raise ValueError("band_hz must be positive and rise with the band")
        self.band_hz = tuple(bands)

        # gains and the capacitor must be positive, currents may not be negative
        for name in ("kvco_i_hz_per_v", "step_p_s", "c_int_f", "vmid_v", "sigma_d_s"):
            if not _finite(getattr(self, name), name) > 0:
                raise ValueError(f"{name} must be positive")
        for name in ("i_up_a", "i_dn_a", "i_cal_up_a", "i_cal_dn_a", "restart_phase_s"):
            if _finite(getattr(self, name), name) < 0:
                raise ValueError(f"{name} must not be negative")
        _finite(self.leak_a, "leak_a")
        _finite(self.cal_reach_up, "cal_reach_up")
        _finite(self.cal_reach_dn, "cal_reach_dn")

        low, high = (_finite(v, "window_v entry") for v in self.window_v)
        if not 0 <= low < high:
            raise ValueError(f"window_v {self.window_v!r} is not a rising pair of voltages")
        self.window_v = (low, high)

        if self.tuning is not None:
            self.tuning = {int(band): _curve(band, points, self.band_hz) for band, points in self.tuning.items()}

    @classmethod
    def typical(cls):
        return cls(
            corner="typical",
            band_hz=tuple(400e6 + 800e6 * b / (BANDS - 1) for b in range(BANDS)),
            kvco_i_hz_per_v=150e6,
            step_p_s=2.0e-12,
            i_up_a=0.1e-6,
            i_dn_a=0.1e-6,
            i_cal_up_a=20e-6,
            i_cal_dn_a=20e-6,
            cal_reach_up=1.0,
            cal_reach_dn=1.0,
            c_int_f=40e-12,
            leak_a=0.0,
            vmid_v=0.855,
            window_v=(0.5, 1.2),
        )

    @property
    def supply_v(self):
        return 2 * self.vmid_v

    def _points(self, band, vint_v=None):
        """The band's measured curve, or None where the band is a straight line."""
        if self.tuning is None:
            return None
        if band in self.tuning:
            return self.tuning[band]
        if vint_v is not None and abs(vint_v - self.vmid_v) < 1e-9:
            return None
        raise ValueError(f"band {band} has no measured tuning curve")

    def frequency_hz(self, band, vint_v):
        """Frequency of band at vint, on the measured curve with its end segments extended."""
        points = self._points(band, vint_v)
        if points is None:
            return self.band_hz[band] + self.kvco_i_hz_per_v * (vint_v - self.vmid_v)
        return _along(points[0], points[1], vint_v - self.vmid_v)

    def vint_for(self, band, f_ring):
        """vint that puts band at f_ring."""
        points = self._points(band)
        if points is None:
            return self.vmid_v + (f_ring - self.band_hz[band]) / self.kvco_i_hz_per_v
        return self.vmid_v + _along(points[1], points[0], f_ring)

    def nearest_band(self, f_ring):
        return int(np.argmin([abs(b - f_ring) for b in self.band_hz]))


@dataclass
class Controls:
    band: int = 0
    swap: int = 0
    div2: int = 0
    gear_p: int = 0
    gear_i: int = 0
    run: int = 0
    pd_en: int = 0
    pp_en: int = 0
    pi_en: int = 0
    cal: int = 0
    cal_up: int = 0
    cal_dn: int = 0
    preset: int = 0

    def check(self):
        limits = {"band": BANDS - 1, "gear_p": GEAR_P_MAX, "gear_i": GEAR_I_MAX}
        for item in fields(self):
            value = getattr(self, item.name)
            top = limits.get(item.name, 1)
            if int(value) != value or not 0 <= value <= top:
                raise ValueError(f"control {item.name} = {value!r} is outside 0 to {top}")
        return self


@dataclass
class Cycle:
    t_start: float
    fb_edges: list = field(default_factory=list)
    prescaler_edges: list = field(default_factory=list)
    wide: int = 0
    up_s: float = 0.0
    dn_s: float = 0.0
    frequency_hz: float = 0.0
    vint_v: float = 0.0
    error_s: float = 0.0
    in_window: bool = True


class Loop:
    """Ring, sampler, alias divider, detector and pumps at the resolution of fs half-periods.

    The state sits on a reference edge. Construction puts the ring at time 0, a rising fs edge that is
    the decision edge of the first reference edge (4 ns), with phase_s of error there. The ring is placed
    on the first call to period, which knows the band."""

    def __init__(self, params, seed=1, vint_v=None, phase_s=0.0, noise=False):
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.noise = bool(noise)
        self.vint_v = params.vmid_v if vint_v is None else _finite(vint_v, "vint_v")
        self.t = 0.0
        self.theta = 0.0
        self.controls = None
        self.pending_phase_s = _finite(phase_s, "phase_s")
        self.up = self.dn = 0
        self.alias = self.q = self.fb = 0
        self.reference = None
        self.error_s = float("nan")
        self.prescaler_origin = None
        self.prescaler_edges = []

    # Ring and alias phase

    def _frequency(self, controls=None):
        controls = controls or self.controls
        return self.params.frequency_hz(controls.band, self.vint_v)

    def _alias_phase(self, t, theta):
        """Alias phase in ring cycles past the feedback edge the divider last passed."""
        t_ref, theta_ref, x_ref, sign, m = self.reference
        return x_ref + sign * (theta - theta_ref) - sign * m * FS_HZ * (t - t_ref)

    def _error(self, t, theta):
        """Phase error of the feedback edge against the lock trajectory, late positive."""
        n = 2 if self.controls.div2 else 1
        lag = n * FREF_HZ * t - self._alias_phase(t, theta)
        lag -= n * round(lag / n)
        return lag / self._frequency()

    def _set_reference(self, t, theta):
        f = self._frequency()
        sign = 1 if alias_hz(f) >= 0 else -1
        offset = 0.0 if sign > 0 else 0.5
        x = sign * theta - offset
        self.reference = (t, theta, x - round(x), sign, round(f / FS_HZ))

    def _place(self, phase_s, t):
        """Move the ring so that the error at t is phase_s, then make the sampler and divider agree."""
        n = 2 if self.controls.div2 else 1
        f = self._frequency()
        move = (n * FREF_HZ * t - phase_s * f) - self._alias_phase(t, self.theta)
        move -= n * round(move / n)
        self.theta += self.reference[3] * move

        # sampler and divider as the last fs edge left them
        last = 2 * SLOT_S * math.floor(t / (2 * SLOT_S) + 1e-6)
        theta_last = self.theta - f * (t - last)
        self.alias = int(theta_last % 1.0 < 0.5)
        passed = math.floor(self._alias_phase(last, theta_last))
        self.q = int(passed % 2 == 0)
        self.fb = self.q if self.controls.div2 else self.alias
        self.error_s = self._error(last, theta_last)

    def _start(self, controls):
        self.controls = Controls(band=controls.band, swap=controls.swap, div2=controls.div2, run=1)
        f = self._frequency()
        sign = 1 if alias_hz(f) >= 0 else -1
        self.theta = 0.5 if sign < 0 else 0.0
        self._set_reference(0.0, self.theta)
        self._place(self.pending_phase_s, 0.0)
        self.theta += f * SLOT_S
        self.t = SLOT_S

    def force(self, vint_v=None, phase_s=None, prescaler_phase=None):
        """Set vint, the phase error, or the prescaler's phase in its periods past its last rising edge.

        The prescaler's edges stay on rising ring edges, so its phase moves in sixteenths."""
        if vint_v is not None:
            self.vint_v = _finite(vint_v, "vint_v")
        if phase_s is not None:
            phase_s = _finite(phase_s, "phase_s")
            if self.controls is None:
                self.pending_phase_s = phase_s
            else:
                self._place(phase_s, self.t)
        if prescaler_phase is not None:
            fraction = _finite(prescaler_phase, "prescaler_phase")
            if not 0 <= fraction < 1:
                raise ValueError(f"prescaler_phase {fraction} is outside 0 to 1")
            if self.prescaler_origin is None:
                raise ValueError("the prescaler is not counting")
            self.prescaler_origin = math.floor(self.theta) - round(PRESCALE * fraction) % PRESCALE

    # One reference period

    def period(self, controls, enable_delay_s=0.0, cal_end_s=None):
        """Apply controls at the current reference edge and run to the next one.

        enable_delay_s moves the change of pd_en, pp_en and pi_en later into the period, as a
        testbench does that enables the detector and pumps mid-cycle instead of at a reference edge.
        cal_end_s, when given, ends a calibration pulse that far into the period: cal_up and cal_dn
        hold until then and are low after it, as when the logic cuts a pulse on its falling edge."""
        controls.check()
        if not 0 <= enable_delay_s < REF_S:
            raise ValueError("enable_delay_s must fall inside the period")
        if cal_end_s is not None and not 0 < cal_end_s < REF_S:
            raise ValueError("cal_end_s must fall inside the period")
        if self.controls is None:
            self._start(controls)
        before, now = self.controls, controls
        p = self.params
        t0 = self.t
        cycle = Cycle(t_start=t0, error_s=self.error_s)

        # restart a stopped ring at a random phase
        if now.run and not before.run:
            f = self._frequency(now)
            self.theta += self.rng.uniform(-p.restart_phase_s, p.restart_phase_s) * f
        self.controls = now

        # start the prescaler count at the ring's last rising edge
        prescaling = bool(now.cal and now.run)
        if not prescaling:
            self.prescaler_origin = None
        elif self.prescaler_origin is None:
            self.prescaler_origin = math.floor(self.theta)

        if now.preset:
            self.vint_v = p.vmid_v

        # snap the enable change and the pulse's end onto the slot grid when they are meant to be there
        def snapped(delay):
            slots = delay / SLOT_S
            return round(slots) * SLOT_S if abs(slots - round(slots)) < 1e-6 else delay

        enable_delay_s = snapped(enable_delay_s)
        if cal_end_s is not None:
            cal_end_s = snapped(cal_end_s)
        marks = [enable_delay_s] if cal_end_s is None else [enable_delay_s, cal_end_s]
        offsets = sorted(set([SLOT_S * j for j in range(SLOTS + 1)] + marks))
        for begin, finish in zip(offsets[:-1], offsets[1:]):
            start = t0 + begin
            slot = round(begin / SLOT_S)
            on_grid = abs(begin - slot * SLOT_S) < 1e-18
            enables = now if begin >= enable_delay_s else before
            edge_enables = now if begin > enable_delay_s else before

            # edges at the start of the slot
            if on_grid and slot == 0:
                self._reference_edge(edge_enables.pd_en)
            elif on_grid and slot % 2 == 1:
                self._sample(start, edge_enables.pd_en, cycle)
            if not enables.pd_en:
                self.up = self.dn = 0
            if on_grid and slot == WIDE_UP_SLOT and self.up:
                cycle.wide = 1
            if on_grid and slot == WIDE_DOWN_SLOT and self.dn:
                cycle.wide = 1

            # pump currents over the slot
            up, dn = (self.dn, self.up) if now.swap else (self.up, self.dn)
            width = finish - begin
            cycle.up_s += up * width
            cycle.dn_s += dn * width
            if now.run:
                current = 0.0
                if enables.pi_en:
                    current += 2 ** now.gear_i * (p.i_up_a * up - p.i_dn_a * dn)
                # The calibration currents are measured through a closed hold switch. With pi_en
                # low only the measured share of them reaches vint, as in STEP.
                pulsing = cal_end_s is None or begin < cal_end_s
                if now.cal and pulsing:
                    up_share, down_share = (1.0, 1.0) if enables.pi_en else (p.cal_reach_up, p.cal_reach_dn)
                    current += p.i_cal_up_a * up_share * now.cal_up - p.i_cal_dn_a * down_share * now.cal_dn
                excursion = 0.0
                if enables.pp_en:
                    excursion = (up - dn) * 2 ** now.gear_p * p.step_p_s * self._frequency() / PULSE_S
            else:
                current, excursion = p.leak_a, 0.0
            if now.preset:
                current = 0.0
            self._advance(start, width, current, excursion, now.run, prescaling, cycle)

        self.t = t0 + REF_S
        cycle.frequency_hz = self._frequency() if now.run else 0.0
        cycle.vint_v = self.vint_v
        cycle.in_window = bool(p.window_v[0] <= self.vint_v <= p.window_v[1])
        self.prescaler_edges = cycle.prescaler_edges
        return cycle

    def _reference_edge(self, enabled):
        if enabled:
            if self.dn:
                self.dn = 0
            else:
                self.up = 1

    def _sample(self, t, enabled, cycle):
        # a stopped ring gives a static alias, so the divider holds
        f = self._frequency() if self.controls.run else 0.0
        jitter = self.rng.normal(0.0, self.params.sigma_d_s) if self.noise else 0.0
        level = int((self.theta + f * jitter) % 1.0 < 0.5)
        rising = level and not self.alias
        self.alias = level
        if rising:
            self.q ^= 1
        fb = self.q if self.controls.div2 else self.alias
        if fb != self.fb:
            self.fb = fb
            cycle.fb_edges.append((t, fb))
            if fb:
                self._set_reference(t, self.theta)
                if enabled:
                    if self.up:
                        self.up = 0
                    else:
                        self.dn = 1
        if t - self.t > REF_S - 2 * SLOT_S - 1e-15:
            self.error_s = self._error(t, self.theta)

    def _advance(self, start, width, current, excursion, running, prescaling, cycle):
        """Integrate vint and the ring phase over one slot, vint clipped to the rails."""
        p = self.params
        rate = current / p.c_int_f
        v0 = self.vint_v
        rail = p.supply_v if rate > 0 else 0.0
        ramp = min(width, max((rail - v0) / rate, 0.0)) if rate else width
        self.vint_v = rail if ramp < width else v0 + rate * width

        if not running:
            # freeze the alias phase, because the divider holds while the alias is static
            t_ref, theta_ref, x_ref, sign, m = self.reference
            self.reference = (t_ref, theta_ref, x_ref + sign * m * FS_HZ * width, sign, m)
            return

        # the ring's frequency follows vint, which ramps for ramp and then rests on the rail
        f0 = p.frequency_hz(self.controls.band, v0) + excursion
        f1 = p.frequency_hz(self.controls.band, v0 + rate * ramp) + excursion if rate else f0
        turn = 0.5 * (f0 + f1) * ramp + f1 * (width - ramp)
        theta = self.theta
        self.theta += turn

        # every 16th rising edge of the ring, placed linearly inside the slot
        if prescaling and turn > 0:
            count = math.floor((self.theta - self.prescaler_origin) / PRESCALE)
            first = math.floor((theta - self.prescaler_origin) / PRESCALE)
            for k in range(first + 1, count + 1):
                crossing = self.prescaler_origin + PRESCALE * k
                cycle.prescaler_edges.append(start + (crossing - theta) / turn * width)
