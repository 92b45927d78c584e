"""Loop bench decks and measurement tests"""

import math
import re

import numpy as np
import pytest

import loop
import loop_views
import measure

P_RING = 1 / 800e6
P_ALIAS = 1 / 50e6
P_FS = 1 / 125e6
P_REF = 1 / 25e6

def log(message):
    print(f"# loop test: {message}", flush=True)


STUB_NETLIST = """\
.subckt hasp_div5 vddd vss fs ref strobe_early strobe_late
.ends
.subckt hasp_aliasdiv vddd vss alias div2 fb
.ends
.subckt hasp_detector vddd vss ref fb swap pd_en strobe_early strobe_late up upb dn dnb wide ref_lost
ctimer timer vss 1p
.ends
"""


# Decks

@pytest.fixture
def setup(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STUB_NETLIST)
    return loop.Setup(header, netlist, tmp_path / "run")


def fake_fits(setup):
    taps = {net: {"middle": 0.38 + 0.5 * k, "width": 0.46, "gain": 3.0, "low": 0.0, "high": 1.8}
            for k, net in enumerate(setup.top.sampler_inputs())}
    ring = {"band": 7, "f0": 804e6, "vint0": 0.9, "kvco_i": 160e6, "kvco_p": 55e6, "taps": taps, "preset": 0.875}
    div5 = {output: {"states": [state], "tau": 500e-12, "width": 0.05}
            for output, state in (("ref", 2), ("strobe_early", 1), ("strobe_late", 3))}
    return ring, div5, {"tau": 500e-12, "width": 0.05}


def fake_waves():
    return {"ph0": (0.9, [(0.8, 95.0), (0.0, 0.0), (0.1, 300.0)]), "ph4": (0.9, [(0.8, 275.0), (0.0, 0.0), (0.1, 120.0)])}


def every_deck(setup):
    fits = fake_fits(setup)
    setup.divider_start = {"div5": ".ic v(xhasp.xdiv5.q0)=1.8000", "aliasdiv": ".ic v(xhasp.xaliasdiv.q)=1.8000"}
    enables = (45e-9, 85e-9)
    return {
        "ring fit": loop.ring_fit_deck(setup, "ring_band07", 7, 0.9, 0.02)[0],
        "aperture": loop.aperture_deck(setup, "aperture", fake_waves(), 800.4e6, 101, 0.25)[0],
        "dividers fit": loop.dividers_fit_deck(setup, "dividers_fit")[0],
        "view calibration": loop.view_calibration_deck(setup, "views_cal0", fits[1], fits[2])[0],
        "settle open loop": loop.settle_deck(setup, "settle_open0", 7, 0.875, 0.0, 0.0, loop.SETTLE_OPEN_STOP, None, fits)[0],
        "settle": loop.settle_deck(setup, "settle", 7, 0.875, 0.0, 1e-10, 2e-6, enables, fits)[0],
        "open loop": loop.whole_deck(setup, "open0", 7, 0.875, 0.0, loop.WHOLE_OPEN_STOP, None)[0],
        "check": loop.whole_deck(setup, "check", 7, 0.875, 1e-10, 5e-7, enables)[0],
        "one run": loop.whole_deck(setup, "one_run", 7, 0.875, 1e-10, 2e-6, enables)[0],
    }


def test_every_deck_has_bypass_0_and_one_thread(setup):
    decks = every_deck(setup)
    print(f"checking {len(decks)} decks")
    for name, text in decks.items():
        lower = text.lower()
        assert re.search(r"^\.options\s.*\bmethod=trap\b.*\bbypass=0\b", lower, re.M), name
        assert "bypass=1" not in lower, name
        assert "klu" not in lower, name
        assert re.search(r"^set num_threads=1$", text, re.M), name
        assert text.splitlines()[0].startswith("* "), name


def test_transistor_decks_step_off_the_ring_period(setup):
    # 200.5 steps a cycle of 800 MHz, the same in every whole-deck run
    for name in ("open loop", "check", "one run"):
        assert re.search(r"^tran 6\.234414e-12 \S+ 0 6\.234414e-12$", every_deck(setup)[name], re.M), name


def test_settle_deck_has_no_xspice(setup):
    text = every_deck(setup)["settle"]
    assert not re.search(r"^a\S*\s", text, re.M | re.I)
    assert "d_dff" not in text and "adc_bridge" not in text
    assert "loop_ring_view" in text and "loop_div5_view" in text and "loop_aliasdiv_view" in text
    assert not re.search(r"^xoutbuf", text, re.M)
    assert re.search(r"^xsampler ", text, re.M) and re.search(r"^xdetector ", text, re.M)


def test_the_ring_fit_holds_fs_low(setup):
    text = every_deck(setup)["ring fit"]
    assert "vfs " not in text
    assert re.search(r"^xhasp vdda vddd 0 0 ", text, re.M)


def test_aperture_deck_drives_the_sampler_buffers_from_the_ring_waves(setup):
    text = every_deck(setup)["aperture"]
    assert "vfs fs_source 0 PULSE" in text and "rfs fs_source fs 50" in text
    for net in ("ph0", "ph4"):
        assert re.search(rf"^r{net} {net}_h3 {net} 50$", text, re.M)
        assert re.search(rf"^v{net}_h1 {net}_h1 {net}_h0 SIN\(0 0\.800000 8\.004000000e\+08 0 0 ", text, re.M)
        assert re.search(rf"^v{net}_h3 {net}_h3 {net}_h2 SIN\(0 0\.100000 2\.401200000e\+09 ", text, re.M)
    # a quarter cycle earlier moves the k-th harmonic by k x 90 degrees
    assert re.search(r"^vph0_h1 ph0_h1 ph0_h0 SIN\(.* 185\.0000\)$", text, re.M)
    assert re.search(r"^vph0_h3 ph0_h3 ph0_h2 SIN\(.* 210\.0000\)$", text, re.M)
    # 101 decisions and six fs cycles before them
    assert re.search(r"^tran 1\.25\d*e-11 8\.58\d*e-07 ", text, re.M)
    assert re.search(r"^xsampler ", text, re.M) and re.search(r"^Cw_fs fs vss 15f", text, re.M)
    assert re.search(r"^xdiv5 ", text, re.M) and re.search(r"^xaliasdiv ", text, re.M)
    assert re.search(r"^xoutbuf0 ", text, re.M) and re.search(r"^xoutbuf4 ", text, re.M)
    assert not re.search(r"^x(ring|bias|outbuf1|prescaler|detector) ", text, re.M)
    assert ".ic v(xhasp.xdiv5.q0)=1.8000" in text and ".ic v(xhasp.xaliasdiv.q)=1.8000" in text
    assert re.search(r"^cload_ck0 ck0 0 50f$", text, re.M)


def test_aperture_deck_wants_the_phases_the_sampler_reads(setup):
    setup.divider_start = {"div5": "", "aliasdiv": ""}
    waves = fake_waves()
    del waves["ph4"]
    with pytest.raises(loop.BenchFailure):
        loop.aperture_deck(setup, "aperture", waves, 800.4e6, 101)


def test_check_deck_loads_every_clock_output(setup):
    text = every_deck(setup)["check"]
    for k in range(8):
        assert re.search(rf"^cload_ck{k} ck{k} 0 50f$", text, re.M)
    assert re.search(r"^rfs fs_source fs 50$", text, re.M)
    assert "PULSE(0 1.8 " in text


def test_enables_follow_the_reference(setup):
    text = every_deck(setup)["check"]
    assert re.search(r"^vpd_en pd_en 0 PWL\(0 0 4\.5\d*e-08 0 ", text, re.M)
    assert re.search(r"^vpp_en pp_en 0 PWL\(0 0 8\.5\d*e-08 0 ", text, re.M)
    open_loop = every_deck(setup)["open loop"]
    assert re.search(r"^vpp_en pp_en 0 0$", open_loop, re.M)


def test_setup_rejects_another_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 105\n.param vdd=1.71\n.include /pdk/corners/ss.spice\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STUB_NETLIST)
    with pytest.raises(loop.BenchFailure):
        loop.Setup(header, netlist, tmp_path, vdd="1.8").check(transistors=False)
    with pytest.raises(loop.BenchFailure):
        loop.Setup(header, netlist, tmp_path, vdd="1.71", temp="27").check(transistors=False)
    with pytest.raises(loop.BenchFailure):
        loop.Setup(header, netlist, tmp_path, vdd="1.71", temp="105", process="tt").check(transistors=False)
    loop.Setup(header, netlist, tmp_path, vdd="1.71", temp="105", process="ss")


def test_setup_rejects_a_behavioural_leaf(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    cells = "".join(f".subckt {cell} a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n" for cell in loop.CELLS)
    netlist.write_text(cells)
    loop.Setup(header, netlist, tmp_path).check()
    netlist.write_text(cells.replace("xm1 a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n.subckt hasp_ring",
                                     "xm1 a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\nbx a 0 v=1\n.ends\n.subckt hasp_ring"))
    with pytest.raises(loop.BenchFailure):
        loop.Setup(header, netlist, tmp_path).check()
    netlist.write_text(cells.replace(".subckt hasp_pump_i", ".subckt hasp_pump_x"))
    with pytest.raises(loop.BenchFailure):
        loop.Setup(header, netlist, tmp_path).check()


# phase_errors

def locked_edges(error, fb_sample, aperture=0.1):
    """Reference at 44.4 ns with its critical sample at 40 ns; a ring late by error."""
    # the sampler decides aperture of a cycle after its clock edge
    boundary = 40e-9 + aperture * P_RING
    first = boundary + error
    rises = first + np.arange(-30, 60) * P_RING
    samples = np.arange(0, 12) * P_FS
    return [44.4e-9], [fb_sample + 1e-9], samples, rises


@pytest.mark.parametrize("error", [10e-12, -10e-12, 3e-12, -37e-12])
@pytest.mark.parametrize("fb_sample", [40e-9, 48e-9])
def test_phase_errors_known_error(error, fb_sample):
    # an error of either sign gives the same answer whichever sample made the feedback edge
    refs, fbs, samples, rises = locked_edges(error, fb_sample)
    (cycle,) = measure.phase_errors(refs, fbs, samples, rises, P_RING, 0.1, P_ALIAS, P_REF)
    assert cycle["count"] == 1 and cycle["place_ok"]
    assert cycle["error"] == pytest.approx(error, abs=1e-15)


def test_phase_errors_count_and_place():
    refs, fbs, samples, rises = locked_edges(5e-12, 40e-9)
    two = measure.phase_errors(refs, [41e-9, 55e-9], samples, rises, P_RING, 0.1, P_ALIAS, P_REF)[0]
    assert two["count"] == 2 and two["feedback"] == 41e-9
    none = measure.phase_errors(refs, [90e-9], samples, rises, P_RING, 0.1, P_ALIAS, P_REF)[0]
    assert none["count"] == 0 and none["error"] is None and not none["place_ok"]
    far = measure.phase_errors(refs, [57e-9], samples, rises, P_RING, 0.1, P_ALIAS, P_REF)[0]
    assert far["count"] == 1 and not far["place_ok"]


def sampled_loop(f_ring, error, aperture=0.13, duty=0.46):
    """Ring rises, fs edges and the feedback edge nearest a reference edge at 44 ns, for a ring late by error.

    The sampler decides 1 while frac(phase + aperture) < duty. With no error the continuous alias
    edge falls on the critical fs edge at 40 ns: the upper boundary for a negative alias."""
    period = 1 / f_ring
    alias = f_ring - round(f_ring / 125e6) * 125e6
    boundary = 0.0 if alias > 0 else duty
    critical = 40e-9
    # phase at the critical edge sits on the boundary: (critical - r0) / period + aperture = boundary
    r0 = critical - (boundary - aperture) * period + error
    rises = r0 + np.arange(-200, 200) * period
    samples = np.arange(0, 16) * P_FS
    bits = (np.mod((samples - r0) / period + aperture, 1.0) < duty).astype(int)
    alias_rises = samples[1:][(bits[1:] == 1) & (bits[:-1] == 0)] + 1e-9
    ref = 44e-9
    nearest = alias_rises[np.argmin(np.abs(alias_rises - ref))]
    return [ref], [nearest], samples, rises, 1 if alias > 0 else -1


@pytest.mark.parametrize("f_ring", [800e6, 575e6, 650e6, 700e6])
@pytest.mark.parametrize("error", [12e-12, -12e-12, 3e-12, -31e-12])
def test_phase_errors_known_error_either_alias_sign(f_ring, error):
    # a late ring reads positive whether the alias walks forward or backward
    refs, fbs, samples, rises, sign = sampled_loop(f_ring, error)
    alias_period = 1 / abs(f_ring - round(f_ring / 125e6) * 125e6)
    (cycle,) = measure.phase_errors(refs, fbs, samples, rises, 1 / f_ring, 0.13, alias_period, P_REF,
                                    alias_sign=sign, duty=0.46)
    assert cycle["error"] == pytest.approx(error, abs=1e-15)

    # the other sign, or the wrong boundary, reads a different error
    flipped = measure.phase_errors(refs, fbs, samples, rises, 1 / f_ring, 0.13, alias_period, P_REF,
                                   alias_sign=-sign, duty=0.46)[0]
    assert abs(flipped["error"] - error) > 1e-12


def test_phase_errors_reject_a_bad_sign_or_duty():
    refs, fbs, samples, rises = locked_edges(5e-12, 40e-9)
    for sign, duty in ((0, 0.5), (2, 0.5), (1, 0.0), (-1, 1.0)):
        with pytest.raises(ValueError):
            measure.phase_errors(refs, fbs, samples, rises, P_RING, 0.1, P_ALIAS, P_REF, alias_sign=sign, duty=duty)


@pytest.mark.parametrize("aperture, alias", [(1.0, P_ALIAS), (-0.1, P_ALIAS), (0.1, P_RING / 2)])
def test_phase_errors_reject_bad_settings(aperture, alias):
    refs, fbs, samples, rises = locked_edges(5e-12, 40e-9)
    with pytest.raises(ValueError):
        measure.phase_errors(refs, fbs, samples, rises, P_RING, aperture, alias, P_REF)


# fs_shift

@pytest.mark.parametrize("error, aim, expected", [
    (300e-12, 10e-12, 290e-12),
    (-300e-12, 10e-12, 2190e-12),
    (10e-12, 40e-12, 2470e-12),
    (1260e-12, 10e-12, 1250e-12),
])
def test_fs_shift(error, aim, expected):
    assert measure.fs_shift(error, aim, P_RING, 2) == pytest.approx(expected, abs=1e-18)


def test_fs_shift_moves_the_error_to_its_aim():
    # delaying fs by the shift lowers the error to the aim, modulo two ring cycles
    refs, fbs, samples, rises = locked_edges(-300e-12, 40e-9)
    shift = measure.fs_shift(-300e-12, 10e-12, P_RING, 2)
    later = measure.phase_errors([r + shift for r in refs], [f + shift for f in fbs], samples + shift, rises,
                                 P_RING, 0.1, P_ALIAS, P_REF)[0]
    wrapped = (later["error"] - 10e-12 + P_RING) % (2 * P_RING) - P_RING
    assert wrapped == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("error, period", [(float("nan"), P_RING), (1e-12, 0.0)])
def test_fs_shift_rejects_bad_input(error, period):
    with pytest.raises(ValueError):
        measure.fs_shift(error, 10e-12, period, 2)


# preset_from_two

def test_next_vint_steps_along_the_given_slope_from_one_run():
    # 1 MHz low at 150 MHz/V: step up by 6.67 mV
    assert measure.next_vint([(0.8, 799e6)], 150e6, 800e6, 20e3) == pytest.approx(0.8 + 1e6 / 150e6, rel=1e-12)
    assert measure.next_vint([(0.8, 801e6)], 150e6, 800e6, 20e3) == pytest.approx(0.8 - 1e6 / 150e6, rel=1e-12)


def test_next_vint_takes_the_secant_of_the_last_two_runs():
    # a ring at 100 MHz/V between the runs, though the slope given is 150
    runs = [(0.70, 780e6), (0.80, 790e6), (0.85, 795e6)]
    assert measure.next_vint(runs, 150e6, 800e6, 20e3) == pytest.approx(0.90, rel=1e-12)
    assert measure.next_vint(runs[::-1][1:] + [runs[-1]], 150e6, 800e6, 20e3) == pytest.approx(0.90, rel=1e-12)


def test_next_vint_halves_a_bracket_in_either_order():
    print("loop: runs on both sides of 800 MHz are bisected, whatever their order")
    runs = [(0.898846, 799.99262e6), (0.898873, 799.99608e6), (0.898887, 799.99651e6), (0.898900, 800.00752e6)]
    assert measure.next_vint(runs, 277e6, 800e6, 20e3) == pytest.approx(0.8988935, rel=1e-12)
    assert measure.next_vint(runs[::-1], 277e6, 800e6, 20e3) == pytest.approx(0.8988935, rel=1e-12)


def test_next_vint_steps_on_when_readings_cross():
    print("loop: a reading above target at a lower vint than one below leaves the secant in charge")
    runs = [(0.80, 800.01e6), (0.85, 799.99e6), (0.90, 799.995e6)]
    assert measure.next_vint(runs, 150e6, 800e6, 20e3) == pytest.approx(0.90 + 5e3 / 150e6, rel=1e-12)


def test_next_vint_ignores_a_secant_too_short_to_trust():
    runs = [(0.8000, 799.990e6), (0.8001, 799.995e6)]
    assert measure.next_vint(runs, 150e6, 800e6, 20e3) == pytest.approx(0.8001 + 5e3 / 150e6, rel=1e-12)


@pytest.mark.parametrize("runs, slope", [
    ([], 150e6),
    ([(0.8, float("nan"))], 150e6),
    ([(0.8, 799e6)], 0.0),
    ([(0.8, 799e6)], -150e6),
    ([(0.8, 799e6), (0.9, 798e6)], 150e6),
    ([(0.8, 799e6, 1.0)], 150e6),
])
def test_next_vint_rejects_bad_runs(runs, slope):
    with pytest.raises(ValueError):
        measure.next_vint(runs, slope, 800e6, 20e3)


# windowed_frequency

def stepped_edges(frequency, steps_ps, windows):
    """Ring edges at frequency with a phase step before each window after the first."""
    edges, shift = [], 0.0
    for index, (start, end) in enumerate(windows):
        shift += steps_ps[index] * 1e-12 if index else 0.0
        first = np.ceil((start - shift) * frequency)
        count = np.arange(first, np.floor((end - shift) * frequency) + 1)
        edges.extend(count / frequency + shift)
    return np.array(edges)


QUIET = [(16e-9 + 40e-9 * k, 34e-9 + 40e-9 * k) for k in range(4)]


@pytest.mark.parametrize("offset_hz", [25e3, -25e3, 2.5e3])
def test_windowed_frequency_sees_through_phase_steps(offset_hz):
    # 2 ps steps between windows would read as 50 kHz in a single fit
    edges = stepped_edges(800e6 + offset_hz, [0, -2.0, -2.0, 3.0], QUIET)
    found = measure.windowed_frequency(edges, QUIET)
    log(f"offset {offset_hz / 1e3:+.1f} kHz found {(found - 800e6) / 1e3:+.3f} kHz")
    assert found - 800e6 == pytest.approx(offset_hz, abs=100.0)
    single = 1 / measure.fit_grid(edges)[0]
    assert abs(single - 800e6 - offset_hz) > 5e3


def test_windowed_frequency_rejects_bad_input():
    edges = stepped_edges(800e6, [0, 0, 0, 0], QUIET)
    with pytest.raises(ValueError):
        measure.windowed_frequency(edges, [])
    with pytest.raises(ValueError):
        measure.windowed_frequency(edges, [(34e-9, 16e-9)])
    with pytest.raises(ValueError):
        measure.windowed_frequency(edges[::-1], QUIET)
    with pytest.raises(ValueError):
        measure.windowed_frequency(np.delete(edges, 5), QUIET)
    with pytest.raises(ValueError):
        measure.windowed_frequency(edges, QUIET + [(400e-9, 420e-9)])


# dither_pp

@pytest.mark.parametrize("first, last", [(3e-12, -2e-12), (-2e-12, 3e-12)])
def test_dither_pp_of_two_spikes(first, last):
    edges = 1e-7 + np.arange(40) * P_RING
    edges[0] += first
    edges[-1] += last
    assert measure.dither_pp(edges, P_RING) == pytest.approx(5e-12, abs=1e-16)


def test_dither_pp_sees_a_frequency_offset():
    edges = np.arange(101) * P_RING * (1 - 50e-6)
    assert measure.dither_pp(edges, P_RING) == pytest.approx(100 * P_RING * 50e-6, rel=1e-6)


@pytest.mark.parametrize("edges", [[0.0, 1e-9], [0.0, float("nan"), 2e-9], [0.0, 2e-9, 1e-9]])
def test_dither_pp_rejects_bad_input(edges):
    with pytest.raises(ValueError):
        measure.dither_pp(edges, P_RING)


# high_time, net_pulse, excursion

def square(start, width):
    t = np.array([0.0, start, start + 1e-12, start + width, start + width + 1e-12, 40e-9])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    return t, v


def test_high_time_of_a_pulse():
    t, v = square(10e-9, 4e-9)
    assert measure.high_time(t, v, 0.9, 0.0, 40e-9) == pytest.approx(4e-9, abs=1e-15)
    assert measure.high_time(t, v, 0.9, 12e-9, 40e-9) == pytest.approx(2e-9 + 0.5e-12, abs=1e-15)


@pytest.mark.parametrize("up, down, expected", [(4e-9, 0.3e-9, 3.7e-9), (0.3e-9, 4e-9, -3.7e-9)])
def test_net_pulse_sign(up, down, expected):
    t = np.linspace(0, 40e-9, 40001)
    upv = np.where((t >= 10e-9) & (t < 10e-9 + up), 1.8, 0.0)
    dnv = np.where((t >= 10e-9) & (t < 10e-9 + down), 1.8, 0.0)
    assert measure.net_pulse(t, upv, dnv, 0.9, 0.0, 40e-9) == pytest.approx(expected, abs=2e-12)


@pytest.mark.parametrize("high, low, expected", [(2.0, -3.0, -3.0), (3.0, -2.0, 3.0)])
def test_excursion_keeps_the_larger_side(high, low, expected):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([1.0, 1.0 + high, 1.0, 1.0 + low, 1.0])
    assert measure.excursion(t, v, 0.0, 4.0) == pytest.approx(expected)


def test_windows_must_lie_inside():
    t, v = square(10e-9, 4e-9)
    with pytest.raises(ValueError):
        measure.high_time(t, v, 0.9, -1e-9, 10e-9)
    with pytest.raises(ValueError):
        measure.excursion(t, v, 10e-9, 50e-9)


# judge_check

def cycles_of(errors_ps, pulses_ns, proportional=None, counts=None):
    proportional = proportional or [np.sign(p) * 5e-3 for p in pulses_ns]
    counts = counts or [1] * len(errors_ps)
    return [{"count": c, "place_ok": True, "error": e * 1e-12, "pulse": p * 1e-9, "proportional": x}
            for e, p, x, c in zip(errors_ps, pulses_ns, proportional, counts)]


ERRORS = [10, 8, 6, 4, 2, -0.5, 1, -1, 1, -1]
PULSES = [3.7, 3.7, 3.7, 3.7, 3.7, -3.7, 3.7, -3.7, 3.7, -3.7]


def test_judge_check_passes_a_correction_with_five_cycles_after_reversal():
    report = measure.judge_check(cycles_of(ERRORS, PULSES), 5, 1e-12)
    assert report["passed"] and report["reversal"] == 5 and report["after_reversal"] == 5


def test_judge_check_passes_the_mirror_image():
    report = measure.judge_check(cycles_of([-e for e in ERRORS], [-p for p in PULSES]), 5, 1e-12)
    assert report["passed"] and report["reversal"] == 5


def test_judge_check_needs_five_cycles_after_reversal():
    errors = [12, 10, 8, 6, 4, 2, -0.5, 1, -1, 1]
    pulses = [3.7] * 6 + [-3.7, 3.7, -3.7, 3.7]
    report = measure.judge_check(cycles_of(errors, pulses), 5, 1e-12)
    assert report["reversal"] == 6 and report["after_reversal"] == 4
    assert report["sign_ok"] and not report["reversal_ok"] and not report["passed"]


def test_judge_check_fails_the_wrong_sign():
    report = measure.judge_check(cycles_of(ERRORS, [-p for p in PULSES]), 5, 1e-12)
    assert not report["sign_ok"] and not report["passed"]


def test_judge_check_fails_a_proportional_node_of_the_wrong_sign():
    proportional = [5e-3, 5e-3, -5e-3, 5e-3, 5e-3, -5e-3, 5e-3, -5e-3, 5e-3, -5e-3]
    report = measure.judge_check(cycles_of(ERRORS, PULSES, proportional), 5, 1e-12)
    assert not report["sign_ok"]


def test_judge_check_fails_an_error_that_grows():
    errors = [2, 4, 6, 8, 10, 12, 1, -1, 1, -1]
    report = measure.judge_check(cycles_of(errors, PULSES), 5, 1e-12)
    assert not report["sign_ok"]


def test_judge_check_fails_a_wrong_count():
    report = measure.judge_check(cycles_of(ERRORS, PULSES, counts=[1, 1, 2, 1, 1, 1, 1, 1, 1, 1]), 5, 1e-12)
    assert not report["count_ok"] and not report["passed"]


def test_judge_check_without_reversal_fails():
    report = measure.judge_check(cycles_of([20 - k for k in range(10)], [3.7] * 10), 5, 1e-12)
    assert report["reversal"] is None and report["after_reversal"] == 0 and not report["passed"]


def test_judge_check_rejects_garbled_cycles():
    cycles = cycles_of(ERRORS, PULSES)
    del cycles[3]["pulse"]
    with pytest.raises(ValueError):
        measure.judge_check(cycles, 5, 1e-12)
    with pytest.raises(ValueError):
        measure.judge_check([], 5, 1e-12)


# Ring and divider views

def from_harmonics(t, period, dc, series):
    wave = np.full_like(t, dc)
    for k, (amplitude, degrees) in enumerate(series, start=1):
        wave += amplitude * np.sin(2 * np.pi * k * t / period + np.radians(degrees))
    return wave


RING_WAVE = (0.9, [(0.85, 30.0), (0.0, 0.0), (0.12, 200.0), (0.0, 0.0), (0.03, 75.0)])


def test_harmonics_recovers_a_known_wave():
    t = np.arange(0, 40e-9, 12.5e-12)
    t0 = 0.31e-9
    wave = from_harmonics(t - t0, P_RING, *RING_WAVE)
    rises = t0 + np.arange(3, 30) * P_RING
    dc, series = loop_views.harmonics(t, rises, wave, 5)
    assert dc == pytest.approx(0.9, abs=1e-4)
    for (amplitude, degrees), (true_amplitude, true_degrees) in zip(series, RING_WAVE[1]):
        assert amplitude == pytest.approx(true_amplitude, abs=2e-3)
        if true_amplitude:
            assert (degrees - true_degrees + 180) % 360 - 180 == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("rises, count", [([1e-9, 2e-9], 3), (None, 0), (None, 2.5)])
def test_harmonics_rejects_bad_input(rises, count):
    t = np.arange(0, 40e-9, 12.5e-12)
    wave = from_harmonics(t, P_RING, *RING_WAVE)
    rises = np.arange(3, 30) * P_RING if rises is None else rises
    with pytest.raises(ValueError):
        loop_views.harmonics(t, rises, wave, count)
    with pytest.raises(ValueError):
        loop_views.harmonics(t[:100], np.arange(3, 30) * P_RING, wave[:100], 3)


def replayed_sweep(aperture_s, duty=0.47, detune=400e3, samples=160):
    """The aperture deck's signals for an ideal sampler that decides aperture_s after each ring crossing."""
    frequency = 800e6 + detune
    period = 1 / frequency
    t = np.arange(0, 2e-9 + (samples + 6) * P_FS, 10e-12)
    dc, series = RING_WAVE
    ph0 = from_harmonics(t, period, dc, series)
    ph4 = from_harmonics(t + period / 2, period, dc, series)
    fs_edges = 2e-9 + np.arange(samples + 6) * P_FS
    # fs rises through 0.9 V on each edge, with 100 ps ramps
    phase = np.mod(t - 2e-9 + 50e-12, P_FS)
    fs = 1.8 * np.clip(np.minimum(phase, P_FS / 2 + 100e-12 - phase) / 100e-12, 0.0, 1.0) * (t >= 2e-9 - 50e-12)
    rises = measure.crossings(t, ph0 - ph4, 0.0, "rise")
    alias = np.zeros_like(t)
    for edge in fs_edges:
        theta = ((edge - rises[rises <= edge][-1]) / period if (rises <= edge).any() else 0.0) + aperture_s / period
        alias[t >= edge + 1e-9] = 1.8 * (np.mod(theta, 1.0) < duty)
    return {"time": t, "v(fs)": fs, "v(xhasp.alias)": alias, "v(ph0)": ph0, "v(ph4)": ph4}, rises, period


@pytest.mark.parametrize("aperture_ps", [15.0, 40.0, -120.0])
def test_aperture_of_a_replayed_ring_known_answer(aperture_ps):
    data, rises, period = replayed_sweep(aperture_ps * 1e-12)
    found, misfits = loop.fit_aperture(data, 1.8, rises, 2e-9 + P_REF)
    got_ps = ((found.phase * period * 1e12 - aperture_ps + 625) % 1250) - 625
    log(f"aperture {aperture_ps:+.0f} ps: found {found.phase * period * 1e12:.1f} ps, duty {found.duty:.3f}")
    assert misfits == 0
    assert got_ps == pytest.approx(0.0, abs=5.0)
    assert found.duty == pytest.approx(0.47, abs=0.01)


def test_aperture_of_a_replayed_ring_needs_the_whole_cycle():
    data, rises, _ = replayed_sweep(15e-12, samples=40)
    with pytest.raises(ValueError):
        loop.fit_aperture(data, 1.8, rises, 2e-9 + P_REF)


def test_tap_shape_recovers_a_known_tap():
    t = np.arange(0, 40e-9, 2e-12)
    phase = t / P_RING
    middle, width, gain = 0.38, 0.46, 4.0
    wave = 0.9 * (1 + np.tanh(gain * (np.cos(2 * np.pi * (phase - middle)) - math.cos(math.pi * width))))
    rises = np.arange(1, 31) * P_RING
    shape = loop_views.tap_shape(t, rises, wave, 0.0, 1.8)
    assert shape["middle"] == pytest.approx(middle, abs=2e-3)
    assert shape["width"] == pytest.approx(width, abs=2e-3)
    assert shape["gain"] == pytest.approx(gain, rel=0.05)


def test_tap_shape_rejects_a_flat_tap():
    t = np.arange(0, 40e-9, 2e-12)
    with pytest.raises(ValueError):
        loop_views.tap_shape(t, np.arange(1, 31) * P_RING, np.full_like(t, 0.2), 0.0, 1.8)


def test_div5_pattern_finds_state_and_width():
    falls = 4e-9 + np.arange(20) * P_FS
    rises = falls[2::5] + 0.4e-9
    ends = falls[4::5] + 0.4e-9
    assert loop_views.div5_pattern(falls, rises, ends) == (2, 2)


def test_div5_pattern_rejects_an_irregular_output():
    falls = 4e-9 + np.arange(20) * P_FS
    rises = falls[[2, 7, 13]] + 0.4e-9
    with pytest.raises(ValueError):
        loop_views.div5_pattern(falls, rises, rises + P_FS)


def test_edge_delays():
    triggers = np.array([1.0, 2.0, 3.0])
    assert loop_views.edge_delays(triggers, np.array([0.5, 1.25, 3.5])).tolist() == [0.25, 0.5]


def test_output_stage_delay_and_slope():
    tau, width = loop_views.output_stage(400e-12, 20e9, 1.8)
    assert tau == pytest.approx((400e-12 - 2 * loop_views.FLOP_TAU) / math.log(2))
    assert width == pytest.approx(1.8 / (4 * 20e9 * tau))



# Divider state

def toggling_divider(start_high):
    t = np.arange(0, 100e-9, 10e-12)
    alias = np.where(np.mod(t - 5e-9, 20e-9) < 10e-9, 1.8, 0.0) * (t >= 5e-9)
    rises = np.cumsum(np.concatenate(([0], (alias[1:] > 0.9) & (alias[:-1] <= 0.9))))
    q = np.where((rises + start_high) % 2, 1.8, 0.0)
    return {"time": t, "v(xhasp.alias)": alias, "v(xhasp.xaliasdiv.q)": q,
            "v(xhasp.xaliasdiv.qb)": 1.8 - q, "v(xhasp.xaliasdiv.clk)": alias}


@pytest.mark.parametrize("start_high", [0, 1])
def test_flipped_divider_starts_in_the_other_state(start_high):
    line = loop.flipped_divider(toggling_divider(start_high), 1.8, ["q", "qb", "clk"])
    values = dict(re.findall(r"v\(xhasp\.xaliasdiv\.(\w+)\)=([-\d.]+)", line))
    assert float(values["q"]) == pytest.approx(1.8 * (1 - start_high))
    assert float(values["qb"]) == pytest.approx(1.8 * start_high)
    assert float(values["clk"]) == pytest.approx(0.0)


def test_flipped_divider_needs_a_toggle():
    data = toggling_divider(0)
    data["v(xhasp.xaliasdiv.q)"] = np.zeros_like(data["time"])
    data["v(xhasp.xaliasdiv.qb)"] = np.full_like(data["time"], 1.8)
    with pytest.raises(loop.BenchFailure):
        loop.flipped_divider(data, 1.8, ["q", "qb"])



# Divider start

def clocked_flop(flop_value, clock_high_first=False):
    t = np.arange(0, 100e-9, 10e-12)
    clock = np.where(np.mod(t - 2e-9, 8e-9) < 4e-9, 1.8, 0.0) * (t >= 2e-9)
    if clock_high_first:
        clock = 1.8 - clock
    # the flop holds 1.8 in the last low phase only
    last_low = (t > 90e-9) & (clock < 0.9)
    f0_m = np.where(last_low, flop_value, 1.8 - flop_value)
    return {"time": t, "v(fs)": clock, "v(xhasp.xdiv5.f0_m)": f0_m, "v(xhasp.xdiv5.ref_n)": np.full_like(t, 0.9)}


def test_quiet_state_reads_the_last_low_phase():
    state = loop.quiet_state(clocked_flop(1.8), 1.8, "v(fs)", False, "xhasp.xdiv5", ["f0_m", "ref_n"])
    assert state["f0_m"] == pytest.approx(1.8)
    assert state["ref_n"] == pytest.approx(0.9)
    state = loop.quiet_state(clocked_flop(0.0), 1.8, "v(fs)", False, "xhasp.xdiv5", ["f0_m"])
    assert state["f0_m"] == pytest.approx(0.0)


def test_quiet_state_reads_the_high_phase_when_asked():
    state = loop.quiet_state(clocked_flop(1.8), 1.8, "v(fs)", True, "xhasp.xdiv5", ["f0_m"])
    assert state["f0_m"] == pytest.approx(0.0)


def test_quiet_state_rejects_a_balanced_flop():
    data = clocked_flop(1.8)
    data["v(xhasp.xdiv5.f0_m)"] = np.full_like(data["time"], 0.883)
    with pytest.raises(loop.BenchFailure, match="f0_m"):
        loop.quiet_state(data, 1.8, "v(fs)", False, "xhasp.xdiv5", ["f0_m"])


def test_quiet_state_needs_a_whole_phase():
    data = clocked_flop(1.8)
    data["v(fs)"] = np.zeros_like(data["time"])
    with pytest.raises(loop.BenchFailure):
        loop.quiet_state(data, 1.8, "v(fs)", False, "xhasp.xdiv5", ["f0_m"])
    with pytest.raises(KeyError):
        loop.quiet_state(clocked_flop(1.8), 1.8, "v(fs)", False, "xhasp.xdiv5", ["q0"])


def test_whole_deck_carries_the_divider_start(setup):
    line = loop.ic_line("xhasp.xdiv5", {"f0_m": 0.0, "q0": 1.8})
    assert line == ".ic v(xhasp.xdiv5.f0_m)=0.0000 v(xhasp.xdiv5.q0)=1.8000"
    text = loop.whole_deck(setup, "open0", 7, 0.875, 0.0, loop.WHOLE_OPEN_STOP, None, line)[0]
    assert line in text.splitlines()


def reference_run(first):
    t = np.arange(0, 200e-9, 50e-12)
    ref = np.where((t >= first) & (np.mod(t - first, P_REF) < 8e-9), 1.8, 0.0)
    return {"time": t, "v(clk_ref)": ref}


def test_check_enable_accepts_mid_cycle():
    print("enable 20 ns after a reference edge at 14.4 ns")
    loop.check_enable(reference_run(14.4e-9), 1.8, 14.4e-9 + 40e-9 + 20e-9, "check")


@pytest.mark.parametrize("after", [4e-9, 36e-9])
def test_check_enable_rejects_an_enable_near_a_reference_edge(after):
    with pytest.raises(loop.BenchFailure, match="not mid-cycle"):
        loop.check_enable(reference_run(14.4e-9), 1.8, 14.4e-9 + 40e-9 + after, "check")


def test_check_enable_needs_a_reference_edge_after():
    with pytest.raises(loop.BenchFailure):
        loop.check_enable(reference_run(14.4e-9), 1.8, 199e-9, "check")


def test_alias_divider_states_start_master_with_slave():
    print("loop: each divider state starts its master equal to its slave, and the two states differ")
    import loop_views
    zero = loop_views.aliasdiv_ic("x", 0, 1)
    one = loop_views.aliasdiv_ic("x", 1, 1)
    assert zero == "v(x.m0)=0 v(x.q0)=0 v(x.y_fb)=0"
    assert one == "v(x.m0)=1 v(x.q0)=1 v(x.y_fb)=1"
    assert loop_views.aliasdiv_ic("x", 1, 0).endswith("v(x.y_fb)=0")
