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


def every_deck(setup):
    fits = fake_fits(setup)
    enables = (45e-9, 85e-9)
    return {
        "ring fit": loop.ring_fit_deck(setup, "ring_band07", 7, 0.9, 0.02)[0],
        "aperture": loop.ring_fit_deck(setup, "aperture", 7, 0.9, 0.0, 5.3e-7)[0],
        "dividers fit": loop.dividers_fit_deck(setup, "dividers_fit")[0],
        "view calibration": loop.view_calibration_deck(setup, "views_cal0", fits[1], fits[2])[0],
        "settle open loop": loop.settle_deck(setup, "settle_open0", 7, 0.875, 0.0, 0.0, loop.OPEN_STOP, None, fits)[0],
        "settle": loop.settle_deck(setup, "settle", 7, 0.875, 0.0, 1e-10, 2e-6, enables, fits)[0],
        "open loop": loop.whole_deck(setup, "open0", 7, 0.875, 0.0, loop.OPEN_STOP, None)[0],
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


def test_settle_deck_has_no_xspice(setup):
    text = every_deck(setup)["settle"]
    assert not re.search(r"^a\S*\s", text, re.M | re.I)
    assert "d_dff" not in text and "adc_bridge" not in text
    assert "loop_ring_view" in text and "loop_div5_view" in text and "loop_aliasdiv_view" in text
    assert not re.search(r"^xoutbuf", text, re.M)
    assert re.search(r"^xsampler ", text, re.M) and re.search(r"^xdetector ", text, re.M)


def test_only_the_aperture_deck_clocks_the_ring_fit(setup):
    decks = every_deck(setup)
    assert "vfs fs_source 0 PULSE" in decks["aperture"] and "rfs fs_source fs 50" in decks["aperture"]
    assert "vfs " not in decks["ring fit"]
    assert re.search(r"^xhasp vdda vddd 0 0 ", decks["ring fit"], re.M)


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

def test_preset_from_two_known_answer():
    vint, predicted = measure.preset_from_two([(0.80, 790e6), (0.86, 799.5e6)], 150e6, 800e6)
    assert vint == pytest.approx(0.86 + 0.5e6 / 150e6, abs=1e-12)
    assert predicted == pytest.approx(799.5e6 + 9.5e6 / 0.06 * 0.5e6 / 150e6, abs=1e-3)


def test_preset_from_two_steps_from_the_second_run():
    vint, _ = measure.preset_from_two([(0.86, 799.5e6), (0.80, 790e6)], 150e6, 800e6)
    assert vint == pytest.approx(0.80 + 10e6 / 150e6, abs=1e-12)


@pytest.mark.parametrize("points, kvco", [
    ([(0.8, 790e6), (0.8, 795e6)], 150e6),
    ([(0.8, 795e6), (0.9, 790e6)], 150e6),
    ([(0.8, 790e6), (0.9, 805e6)], -150e6),
    ([(0.8, 790e6)], 150e6),
    ([(0.8, float("nan")), (0.9, 805e6)], 150e6),
])
def test_preset_from_two_rejects_bad_runs(points, kvco):
    with pytest.raises(ValueError):
        measure.preset_from_two(points, kvco, 800e6)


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
    text = loop.whole_deck(setup, "open0", 7, 0.875, 0.0, loop.OPEN_STOP, None, line)[0]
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


def test_check_enable_needs_a_reference_edge_before():
    with pytest.raises(ValueError):
        loop.check_enable(reference_run(38.4e-9), 1.8, 20e-9, "check")
