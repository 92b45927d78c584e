"""Loop model tests"""

import dataclasses
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

# put the project root ahead of benches/, whose model.py would shadow the package
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.loop import (Controls, Loop, Params, alias_hz, decode_target,  # noqa: E402
                        target_controls, target_hz)
from model import transfer  # noqa: E402

import loop as bench  # noqa: E402

TYPICAL = Params.typical()
POSITIVE = (3, 4, 8, 9)
NEGATIVE = (0, 1, 5, 6)
SAMPLE_S = 8e-9


def log(message):
    print(f"# model test: {message}", flush=True)


def started(k, phase_s, params=TYPICAL, swap=None, noise=False, seed=1, **gates):
    """A loop on target k with its detector enabled mid-cycle, returned at the next reference edge."""
    f = target_hz(k)
    band = params.nearest_band(f)
    codes = target_controls(k)
    if swap is not None:
        codes["swap"] = swap
    loop = Loop(params, seed=seed, vint_v=params.vint_for(band, f), phase_s=phase_s, noise=noise)
    base = Controls(band=band, run=1, pd_en=1, **codes)
    first = loop.period(base, 20e-9)
    return loop, dataclasses.replace(base, **gates), first


def errors_of(loop, controls, cycles):
    return [loop.period(controls).error_s for _ in range(cycles)]


def first_reversal(errors):
    for index, error in enumerate(errors):
        if error * errors[0] < 0:
            return index
    return None


# Transfer

def continuous(kp, ki, frequencies):
    s = 2j * np.pi * np.asarray(frequencies) / 25e6
    return (kp * s + ki) / (s * s + kp * s + ki)


def test_sampled_jtf_tends_to_the_continuous_loop_at_small_gains():
    kp, ki = 5e-4, 1.25e-7
    natural = math.sqrt(ki) * 25e6 / (2 * math.pi)
    frequencies = np.geomspace(natural / 20, natural * 5, 200)
    sampled = transfer.closed_loop(kp, ki, frequencies)
    worst = float(np.max(np.abs(sampled / continuous(kp, ki, frequencies) - 1)))
    log(f"small-gain JTF departs from the continuous loop by {worst * 100:.3f} %")
    assert worst < 2e-3


def test_sampled_jtf_departs_from_the_continuous_loop_at_the_plan_gains():
    kp, ki = transfer.gains(TYPICAL, 800e6)
    frequencies = np.linspace(0.5e6, 5e6, 50)
    worst = float(np.max(np.abs(transfer.closed_loop(kp, ki, frequencies) / continuous(kp, ki, frequencies) - 1)))
    assert worst > 0.05


def test_gains_of_the_plan():
    kp, ki = transfer.gains(TYPICAL, 800e6)
    log(f"Kp {kp:.4f}, Ki {ki:.5f} at 800 MHz")
    assert kp == pytest.approx(0.355, abs=0.005)
    assert ki == pytest.approx(0.0133, abs=0.0003)
    _, ki_low = transfer.gains(TYPICAL, 575e6)
    assert ki_low / ki == pytest.approx(800 / 575)


@pytest.mark.parametrize("sigma_d, bandwidth, peaking", [(4.5e-12, 2.0e6, 0.7), (4.0e-12, 2.3e6, None),
                                                        (5.0e-12, 1.75e6, None)])
def test_bandwidth_and_peaking_of_the_plan(sigma_d, bandwidth, peaking):
    params = dataclasses.replace(TYPICAL, sigma_d_s=sigma_d)
    got = transfer.bandwidth_hz(params, 800e6)
    log(f"sigma_d {sigma_d * 1e12:.1f} ps: {got / 1e6:.3f} MHz, {transfer.peaking_db(params, 800e6):.3f} dB")
    assert got == pytest.approx(bandwidth, rel=0.03)
    if peaking is not None:
        assert transfer.peaking_db(params, 800e6) == pytest.approx(peaking, abs=0.05)


def test_bandwidth_is_where_the_jtf_is_minus_3_db():
    bandwidth = transfer.bandwidth_hz(TYPICAL, 800e6)
    level = 20 * np.log10(abs(transfer.jtf(TYPICAL, 800e6, [bandwidth])[0]))
    assert level == pytest.approx(-3.0, abs=1e-6)


def test_peaking_is_zero_without_the_integral_path():
    params = dataclasses.replace(TYPICAL, i_up_a=0.0, i_dn_a=0.0)
    assert transfer.peaking_db(params, 800e6) == 0.0


# Targets and alias

@pytest.mark.parametrize("k", POSITIVE + NEGATIVE)
def test_alias_sign_and_decode(k):
    m, n, sign = decode_target(k)
    assert sign == (1 if k in POSITIVE else -1)
    assert math.copysign(1, alias_hz(target_hz(k))) == sign
    assert m * 125e6 + sign * n * 25e6 == pytest.approx(target_hz(k))
    assert target_controls(k) == {"swap": int(sign < 0), "div2": int(n == 2)}


@pytest.mark.parametrize("k", [2, 7, 10, -1, 3.5])
def test_refused_codes(k):
    with pytest.raises(ValueError):
        decode_target(k)


@pytest.mark.parametrize("k", POSITIVE + NEGATIVE)
def test_right_swap_corrects_and_wrong_swap_runs_away(k):
    swap = target_controls(k)["swap"]
    loop, controls, _ = started(k, 20e-12, pp_en=1, pi_en=1)
    right = errors_of(loop, controls, 40)
    loop, controls, _ = started(k, 20e-12, swap=1 - swap, pp_en=1, pi_en=1)
    wrong = errors_of(loop, controls, 40)
    log(f"k = {k}: right swap ends at {right[-1] * 1e12:+.1f} ps, wrong swap at {wrong[-1] * 1e12:+.1f} ps")
    assert max(abs(e) for e in right[-20:]) < 5e-12
    assert abs(wrong[-1]) > 100e-12 and abs(wrong[1]) > abs(wrong[0])


# Detector

@pytest.mark.parametrize("k, bin_s", [(9, 500e-12), (8, 1 / 775e6 / 5)])
@pytest.mark.parametrize("bins", [0.3, 0.7, 1.5, 2.2, -0.3, -0.7, -1.5, -1.9])
def test_detector_pulses_are_4_ns_plus_8_ns_a_sample(k, bin_s, bins):
    # An early edge of 2.2 bins would land on the mid-cycle enable itself, so -1.9 is the earliest.
    loop, controls, before = started(k, bins * bin_s)
    after = loop.period(controls)
    samples = math.ceil(bins) - 1 if bins > 0 else math.floor(-bins)
    width = 4e-9 + 8e-9 * samples
    assert after.error_s == pytest.approx(bins * bin_s, abs=1e-15)
    if bins > 0:
        assert (after.up_s, before.dn_s) == (pytest.approx(width), 0.0)
        assert after.wide == int(samples > 0)
    else:
        assert (after.up_s, before.dn_s) == (0.0, pytest.approx(width))
        assert before.wide == int(samples > 0)


def test_swap_exchanges_up_and_down():
    _, _, straight = started(9, -300e-12)
    _, _, swapped = started(9, -300e-12, swap=1)
    assert straight.dn_s == pytest.approx(4e-9) and straight.up_s == 0
    assert swapped.up_s == pytest.approx(4e-9) and swapped.dn_s == 0


def test_detector_enabled_at_a_reference_edge_pairs_a_late_feedback_wrongly():
    loop = Loop(TYPICAL, vint_v=TYPICAL.vint_for(7, 800e6), phase_s=100e-12)
    cycle = loop.period(Controls(band=7, div2=1, run=1, pd_en=1))
    assert cycle.dn_s == pytest.approx(36e-9)


def test_feedback_edges_sit_on_rising_fs_edges():
    loop, controls, _ = started(9, 10e-12, pp_en=1, pi_en=1)
    edges = [edge for _ in range(20) for edge in loop.period(controls).fb_edges]
    rises = [t for t, level in edges if level]
    assert len(rises) == 20 and len(edges) == 40
    assert all(abs(t / SAMPLE_S - round(t / SAMPLE_S)) < 1e-6 for t, _ in edges)


# Pumps and ring

def test_proportional_step_follows_the_gear():
    for gear in (0, 3):
        loop, controls, _ = started(9, 250e-12, pp_en=1, gear_p=gear)
        first = loop.period(controls)
        second = loop.period(controls)
        assert first.up_s == pytest.approx(4e-9)
        assert first.error_s - second.error_s == pytest.approx(2e-12 * 2 ** gear, rel=1e-6)


def test_integral_pump_charge_and_mismatch():
    params = dataclasses.replace(TYPICAL, i_dn_a=0.15e-6)
    for phase_s, change in ((250e-12, 0.1e-6), (-250e-12, -0.15e-6)):
        loop, controls, _ = started(9, phase_s, params, pi_en=1, gear_i=2)
        before = loop.vint_v
        cycle = loop.period(controls)
        assert cycle.vint_v - before == pytest.approx(change * 4 * 4e-9 / 40e-12, rel=1e-9)


def test_calibration_leg_and_clipping():
    loop = Loop(TYPICAL, vint_v=0.855)
    cycle = loop.period(Controls(band=7, run=1, cal=1, cal_up=1))
    assert cycle.vint_v - 0.855 == pytest.approx(20e-6 * 40e-9 / 40e-12)
    for _ in range(60):
        cycle = loop.period(Controls(band=7, run=1, cal=1, cal_up=1))
    assert cycle.vint_v == pytest.approx(TYPICAL.supply_v) and not cycle.in_window
    cycle = loop.period(Controls(band=7, run=1, preset=1))
    assert cycle.vint_v == 0.855 and cycle.in_window


def test_calibration_pulse_cut_at_the_falling_edge_moves_half():
    for direction, sign in (("cal_up", 1), ("cal_dn", -1)):
        whole = Loop(TYPICAL, vint_v=0.855).period(Controls(band=7, run=1, cal=1, **{direction: 1}))
        half = Loop(TYPICAL, vint_v=0.855).period(Controls(band=7, run=1, cal=1, **{direction: 1}),
                                                  enable_delay_s=20e-9, cal_end_s=20e-9)
        assert whole.vint_v - 0.855 == pytest.approx(sign * 20e-6 * 40e-9 / 40e-12, rel=1e-9)
        assert half.vint_v - 0.855 == pytest.approx(sign * 20e-6 * 20e-9 / 40e-12, rel=1e-9)
    # an end off the slot grid, 12.5 ns in
    early = Loop(TYPICAL, vint_v=0.855).period(Controls(band=7, run=1, cal=1, cal_up=1), cal_end_s=12.5e-9)
    assert early.vint_v - 0.855 == pytest.approx(20e-6 * 12.5e-9 / 40e-12, rel=1e-9)


@pytest.mark.parametrize("end", [0.0, 40e-9, -1e-9, 50e-9])
def test_calibration_pulse_end_outside_the_period_raises(end):
    with pytest.raises(ValueError):
        Loop(TYPICAL, vint_v=0.855).period(Controls(band=7, run=1, cal=1, cal_up=1), cal_end_s=end)


def test_calibration_leg_up_and_down_currents():
    params = dataclasses.replace(TYPICAL, i_cal_up_a=30e-6, i_cal_dn_a=20e-6)
    for direction, change in (("cal_up", 30e-6), ("cal_dn", -20e-6)):
        loop = Loop(params, vint_v=0.855)
        cycle = loop.period(Controls(band=7, run=1, cal=1, **{direction: 1}))
        assert cycle.vint_v - 0.855 == pytest.approx(change * 40e-9 / 40e-12, rel=1e-9)
    swapped = dataclasses.replace(TYPICAL, i_cal_up_a=20e-6, i_cal_dn_a=30e-6)
    cycle = Loop(swapped, vint_v=0.855).period(Controls(band=7, run=1, cal=1, cal_dn=1))
    assert cycle.vint_v - 0.855 == pytest.approx(-30e-6 * 40e-9 / 40e-12, rel=1e-9)


def test_calibration_reaches_vint_by_its_measured_share_while_pi_en_is_low():
    params = dataclasses.replace(TYPICAL, cal_reach_up=0.25, cal_reach_dn=0.75)
    for direction, change in (("cal_up", 0.25 * 20e-6), ("cal_dn", -0.75 * 20e-6)):
        cycle = Loop(params, vint_v=0.855).period(Controls(band=7, run=1, cal=1, **{direction: 1}))
        assert cycle.vint_v - 0.855 == pytest.approx(change * 40e-9 / 40e-12, rel=1e-9)
    swapped = dataclasses.replace(TYPICAL, cal_reach_up=0.75, cal_reach_dn=0.25)
    cycle = Loop(swapped, vint_v=0.855).period(Controls(band=7, run=1, cal=1, cal_up=1))
    assert cycle.vint_v - 0.855 == pytest.approx(0.75 * 20e-6 * 40e-9 / 40e-12, rel=1e-9)


def test_calibration_through_an_open_hold_leaves_vint_and_a_closed_one_takes_it_all():
    params = dataclasses.replace(TYPICAL, cal_reach_up=0.0, cal_reach_dn=0.0)
    for direction in ("cal_up", "cal_dn"):
        cycle = Loop(params, vint_v=0.855).period(Controls(band=7, run=1, cal=1, **{direction: 1}))
        assert cycle.vint_v == 0.855
    cycle = Loop(params, vint_v=0.855).period(Controls(band=7, run=1, cal=1, cal_up=1, pi_en=1))
    assert cycle.vint_v - 0.855 == pytest.approx(20e-6 * 40e-9 / 40e-12, rel=1e-9)

    # pi_en raised halfway through the period passes the whole current only from then on
    loop = Loop(params, vint_v=0.855)
    loop.period(Controls(band=7, run=1, cal=1))
    cycle = loop.period(Controls(band=7, run=1, cal=1, cal_dn=1, pi_en=1), enable_delay_s=20e-9)
    assert cycle.vint_v - 0.855 == pytest.approx(-20e-6 * 20e-9 / 40e-12, rel=1e-9)


@pytest.mark.parametrize("name", ["cal_reach_up", "cal_reach_dn"])
def test_params_refuse_a_garbled_calibration_share(name):
    with pytest.raises(ValueError):
        dataclasses.replace(TYPICAL, **{name: float("nan")})
    with pytest.raises(ValueError):
        dataclasses.replace(TYPICAL, **{name: "1.0"})


def test_prescaler_gives_every_16th_ring_edge_only_in_calibration():
    loop = Loop(TYPICAL, vint_v=TYPICAL.vint_for(7, 800e6))
    idle = loop.period(Controls(band=7, div2=1, run=1))
    counted = [loop.period(Controls(band=7, div2=1, run=1, cal=1)) for _ in range(5)]
    edges = [t for cycle in counted for t in cycle.prescaler_edges]
    assert idle.prescaler_edges == []
    assert len(edges) == pytest.approx(5 * 40e-9 * 800e6 / 16, abs=1)
    assert np.allclose(np.diff(edges), 16 / 800e6, rtol=1e-6)
    assert loop.prescaler_edges == counted[-1].prescaler_edges


def test_forced_prescaler_phase_moves_the_next_edge():
    f = 800e6
    for fraction, ring_cycles in ((0.25, 12), (0.75, 4)):
        loop = Loop(TYPICAL, vint_v=TYPICAL.vint_for(7, f))
        loop.period(Controls(band=7, div2=1, run=1, cal=1))
        loop.force(prescaler_phase=fraction)
        start = loop.t
        lead = (loop.theta % 1.0) / f
        edges = loop.period(Controls(band=7, div2=1, run=1, cal=1)).prescaler_edges
        assert edges[0] - start == pytest.approx(ring_cycles / f - lead, abs=1e-15)
        assert np.allclose(np.diff(edges), 16 / f, rtol=1e-6)


def test_prescaler_phase_needs_a_counting_prescaler():
    loop = Loop(TYPICAL, vint_v=0.855)
    loop.period(Controls(band=7, run=1))
    with pytest.raises(ValueError):
        loop.force(prescaler_phase=0.5)
    loop.period(Controls(band=7, run=1, cal=1))
    for bad in (1.0, -0.1, float("nan")):
        with pytest.raises(ValueError):
            loop.force(prescaler_phase=bad)


def test_stopped_ring_holds_leaks_and_restarts_within_its_window():
    params = dataclasses.replace(TYPICAL, leak_a=0.3e-9)
    moves = []
    for seed in range(1, 13):
        loop, controls, _ = started(9, 0.0, params, seed=seed)
        held = loop.period(controls).error_s
        stop = loop.period(dataclasses.replace(controls, run=0, pd_en=0))
        assert stop.fb_edges == [] and stop.frequency_hz == 0
        assert stop.vint_v - params.vint_for(7, 800e6) == pytest.approx(0.3e-9 * 40e-9 / 40e-12)
        loop.period(dataclasses.replace(controls, run=0, pd_en=0))
        loop.period(dataclasses.replace(controls, pd_en=0))
        move = loop.period(dataclasses.replace(controls, pd_en=0)).error_s - held

        # wrap by a ring cycle, because a ring restarted behind its last alias edge toggles the divider again
        cycle = 1 / 800e6
        moves.append((move + cycle / 2) % cycle - cycle / 2)
    log(f"restart moves from {min(moves) * 1e12:+.0f} to {max(moves) * 1e12:+.0f} ps")
    assert max(abs(m) for m in moves) <= 625e-12 + 1e-15
    assert min(moves) < -200e-12 and max(moves) > 200e-12


# Settling

def test_twenty_ps_reverses_within_ten_cycles_and_settles():
    loop, controls, _ = started(9, 20e-12, pp_en=1, pi_en=1)
    errors = errors_of(loop, controls, 60)
    reversal = first_reversal(errors)
    log(f"20 ps at x1: reversal at cycle {reversal}, last 20 cycles within "
        f"{max(abs(e) for e in errors[-20:]) * 1e12:.2f} ps")
    assert reversal is not None and 8 <= reversal <= 11
    assert max(abs(e) for e in errors) <= 25e-12
    assert np.ptp(errors[-20:]) < 10e-12


def test_noise_is_seeded():
    runs = []
    for seed in (3, 3, 4):
        loop, controls, _ = started(9, 20e-12, pp_en=1, pi_en=1, noise=True, seed=seed)
        runs.append(errors_of(loop, controls, 40))
    assert runs[0] == runs[1] and runs[0] != runs[2]


def test_force_places_the_phase():
    loop, controls, _ = started(9, 0.0)
    loop.force(phase_s=-120e-12)
    assert loop.period(controls).error_s == pytest.approx(-120e-12, abs=1e-15)


# Measured tuning curve

# band 7 of TYPICAL bent as a V-to-I pair bends it: 150 MHz/V within 0.1 V of vmid, 50 MHz/V beyond
BENT = dataclasses.replace(TYPICAL, tuning={7: ((-0.3, -0.1, 0.0, 0.1, 0.3),
                                               tuple(TYPICAL.band_hz[7] + df for df in (-25e6, -15e6, 0.0, 15e6, 25e6)))})


def test_tuning_curve_gives_its_points_and_lines_between():
    f7 = TYPICAL.band_hz[7]
    vmid = TYPICAL.vmid_v
    assert BENT.frequency_hz(7, vmid) == f7
    assert BENT.frequency_hz(7, vmid + 0.05) == pytest.approx(f7 + 7.5e6)
    assert BENT.frequency_hz(7, vmid - 0.2) == pytest.approx(f7 - 20e6)
    # beyond the last point the end segment goes on
    assert BENT.frequency_hz(7, vmid + 0.4) == pytest.approx(f7 + 30e6)
    assert BENT.vint_for(7, f7 - 20e6) == pytest.approx(vmid - 0.2)
    assert BENT.vint_for(7, f7 + 7.5e6) == pytest.approx(vmid + 0.05)


def test_tuning_curve_holds_other_bands_at_vmid_only():
    assert BENT.frequency_hz(3, TYPICAL.vmid_v) == TYPICAL.band_hz[3]
    with pytest.raises(ValueError):
        BENT.frequency_hz(3, TYPICAL.vmid_v + 0.01)


def test_ring_turns_by_the_curve_under_a_calibration_ramp():
    # 20 uA into 40 pF for one cycle moves vint 20 mV; from vmid + 0.09 V that crosses the bend at 0.1 V
    start = TYPICAL.vmid_v + 0.09
    loop = Loop(BENT, vint_v=start)
    loop.period(Controls(band=7, run=1, cal=1))
    theta = loop.theta
    loop.period(Controls(band=7, run=1, cal=1, cal_up=1))
    assert loop.vint_v - start == pytest.approx(0.02)
    # half a cycle at 150 MHz/V up to the bend, the other half at 50 MHz/V: 14.25 and 15.25 MHz above band 7
    f7 = TYPICAL.band_hz[7]
    expected = (f7 + 13.5e6 + 0.75e6) * 20e-9 + (f7 + 15e6 + 0.5 * 0.5e6) * 20e-9
    assert loop.theta - theta == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("tuning", [
    {7: ((-0.1, 0.0, 0.1), (700e6, 750e6, 760e6))},
    {7: ((-0.1, 0.1, 0.0), (740e6, 760e6, TYPICAL.band_hz[7]))},
    {7: ((-0.1, 0.0, 0.1), (760e6, TYPICAL.band_hz[7], 700e6))},
    {7: ((-0.1, 0.0), (740e6, TYPICAL.band_hz[7]))},
    {16: ((-0.1, 0.0, 0.1), (740e6, TYPICAL.band_hz[7], 760e6))},
    {7: ((-0.1, 0.0, 0.1), (740e6, float("nan"), 760e6))},
])
def test_garbled_tuning_raises(tuning):
    with pytest.raises(ValueError):
        dataclasses.replace(TYPICAL, tuning=tuning)


# Garbled input

@pytest.mark.parametrize("change", [
    {"band_hz": TYPICAL.band_hz[:15]},
    {"band_hz": TYPICAL.band_hz[:7] + (TYPICAL.band_hz[8], TYPICAL.band_hz[7]) + TYPICAL.band_hz[9:]},
    {"band_hz": tuple(reversed(TYPICAL.band_hz))},
    {"c_int_f": -40e-12},
    {"kvco_i_hz_per_v": float("nan")},
    {"i_up_a": -0.1e-6},
    {"i_cal_dn_a": -20e-6},
    {"window_v": (1.2, 0.5)},
])
def test_garbled_params_raise(change):
    with pytest.raises(ValueError):
        dataclasses.replace(TYPICAL, **change)


@pytest.mark.parametrize("change", [{"band": 16}, {"gear_p": 6}, {"gear_i": 8}, {"swap": 2}, {"run": -1}])
def test_garbled_controls_raise(change):
    with pytest.raises(ValueError):
        Loop(TYPICAL).period(Controls(**{"band": 7, "run": 1, **change}))


# Agreement with the check run

PS = 1e-12
CHECK = [7.5, 5.5, 3.5, 1.5, -0.5, 1.5, -0.5, 1.5, -0.5, 1.5]
MODEL = [7.5, 5.0, 2.5, 0.0, -2.5, 2.5, -2.5, 2.5, -2.5, 2.5]


def test_zero_crossing_interpolates_between_cycles():
    assert bench.zero_crossing([e * PS for e in CHECK]) == pytest.approx(3.75)
    assert bench.zero_crossing([e * PS for e in MODEL]) == pytest.approx(3.0)
    assert bench.zero_crossing([-4 * PS, -1 * PS, 2 * PS]) == pytest.approx(1 + 1 / 3)
    assert bench.zero_crossing([4 * PS, 3 * PS, 2 * PS]) is None


def test_agreement_known_answer():
    # slew -2 against -2.5 ps a cycle over 3.75 cycles: 1.875 ps of 7.5
    got = bench.agreement([e * PS for e in CHECK], [e * PS for e in MODEL])
    assert got["check_slew_s"] == pytest.approx(-2 * PS)
    assert got["model_slew_s"] == pytest.approx(-2.5 * PS)
    assert got["check_crossing"] == pytest.approx(3.75) and got["model_crossing"] == pytest.approx(3.0)
    assert got["agreement_pct"] == pytest.approx(25.0)


def test_agreement_takes_the_larger_miss_in_both_orders():
    # forward: slew miss 0.5 x 3.75 = 1.875 ps against crossing miss 0.75 x 2 = 1.5 ps
    # backward: slew miss 0.5 x 3 = 1.5 ps against crossing miss 0.75 x 2.5 = 1.875 ps
    forward = bench.agreement([e * PS for e in CHECK], [e * PS for e in MODEL])
    backward = bench.agreement([e * PS for e in MODEL], [e * PS for e in CHECK])
    assert forward["agreement_pct"] == pytest.approx(25.0)
    assert backward["agreement_pct"] == pytest.approx(25.0)
    same = bench.agreement([e * PS for e in CHECK], [e * PS for e in CHECK])
    assert same["agreement_pct"] == 0.0


def test_agreement_sees_a_late_crossing_with_the_same_slew():
    # the same slew from 1 ps further out crosses half a cycle later: 1 ps of 7.5
    later = [8.5, 6.5, 4.5, 2.5, 0.5, -1.5, 0.5, -1.5, 0.5, -1.5]
    got = bench.agreement([e * PS for e in CHECK], [e * PS for e in later])
    assert got["agreement_pct"] == pytest.approx(100 * 1.0 / 7.5)


@pytest.mark.parametrize("check, model", [
    ([4, 3, 2, 1, 0.5], MODEL),
    (CHECK, [4, 3, 2, 1, 0.5]),
    ([0] + CHECK[1:], MODEL),
    (CHECK[:3] + [float("nan")] + CHECK[4:], MODEL),
    (CHECK, []),
    (CHECK, [7.5]),
])
def test_agreement_rejects_garbled_input(check, model):
    with pytest.raises(ValueError):
        bench.agreement([e * PS for e in check], [e * PS for e in model])


def pulse_run(widths_ns, gain_v, offset_v=1e-3, cycles=12):
    """Synthetic run: clk_ref, UP after or DOWN before each reference edge, vprop stepped by gain_v."""
    t = np.arange(0, (cycles + 1) * 40e-9, 25e-12)
    refs = 4e-9 + 40e-9 * np.arange(cycles + 1)
    clock = ((t - 4e-9) % 40e-9 < 20e-9) & (t >= 4e-9)
    up = np.zeros_like(t)
    down = np.zeros_like(t)
    for ref, width in zip(refs, widths_ns):
        span = abs(width) * 1e-9
        if width > 0:
            up[(t >= ref) & (t < ref + span)] = 1.8
        else:
            down[(t >= ref - span) & (t < ref)] = 1.8
    vpref = np.full_like(t, 0.9)
    vprop = vpref + offset_v + gain_v * (up - down) / 1.8
    return {"time": t, "v(clk_ref)": 1.8 * clock, "v(xhasp.up)": up, "v(xhasp.dn)": down,
            "v(xhasp.vprop)": vprop, "v(xhasp.vpref)": vpref}


WIDTHS = [12, 4, -4, 4, -4, 4, -4, 4, -4, 4, -4, 4, -4]


def test_proportional_gain_known_answer():
    gain = bench.proportional_gain(pulse_run(WIDTHS, 8e-3), 1.8, 2e-9)
    log(f"proportional gain {gain * 1e3:.4f} mV against 8 mV")
    assert gain == pytest.approx(8e-3, rel=0.01)


@pytest.mark.parametrize("widths, gain, pumps_at", [
    ([4] * 13, 8e-3, 2e-9),
    (WIDTHS, -8e-3, 2e-9),
    (WIDTHS, 8e-3, 300e-9),
])
def test_proportional_gain_rejects_a_run_it_cannot_fit(widths, gain, pumps_at):
    with pytest.raises(bench.BenchFailure):
        bench.proportional_gain(pulse_run(widths, gain), 1.8, pumps_at)


RING_FIT = {"band": 7, "f0": 773.3e6, "kvco_i": 150e6, "kvco_p": 50e6}


def test_model_params_from_the_fits():
    params = bench.model_params(RING_FIT, 8e-3, 1.8, "typical")
    assert params.step_p_s == pytest.approx(2.0e-12)
    assert params.band_hz[7] == 773.3e6 and params.vmid_v == 0.9


def test_model_cycles_start_from_the_check_error():
    params = bench.model_params(RING_FIT, 8e-3, 1.8, "typical")
    judged = bench.model_cycles(params, 7, 800e6 + 15e3, 10e-12, 10)
    errors = [c["error"] for c in judged]
    log("model from 10 ps: " + " ".join(f"{e * 1e12:+.2f}" for e in errors))
    assert errors[0] == pytest.approx(10e-12, abs=1e-16)
    assert judged[0]["pulse"] == pytest.approx(4e-9)
    report = bench.measure.judge_check(judged, 5, 1e-12)
    assert report["passed"] and 4 <= report["reversal"] <= 6


@pytest.fixture
def negative_alias():
    bench.use_target(0)
    yield
    bench.use_target(bench.DEFAULT_TARGET)


def test_model_cycles_correct_a_late_ring_on_a_negative_alias(negative_alias):
    # 575 MHz: alias -50 MHz halved, swap; a late ring still gets UP pulses and slews to zero
    band_575 = {"band": 3, "f0": 570e6, "kvco_i": 150e6, "kvco_p": 50e6}
    params = bench.model_params(band_575, 8e-3, 1.8, "typical")
    judged = bench.model_cycles(params, 3, 575e6, 5e-12, 10)
    errors = [c["error"] for c in judged]
    log("model at 575 MHz from 5 ps: " + " ".join(f"{e * 1e12:+.2f}" for e in errors))
    assert errors[0] == pytest.approx(5e-12, abs=1e-16)
    assert judged[0]["pulse"] > 0 and errors[1] < errors[0]
    assert bench.zero_crossing(errors) is not None


def test_use_target_sets_the_alias_path():
    try:
        bench.use_target(0)
        assert (bench.F_TARGET, bench.F_ALIAS, bench.ALIAS_SIGN, bench.SWAP, bench.DIV2) == (575e6, 50e6, -1, 1, 1)
        bench.use_target("3")
        assert (bench.F_TARGET, bench.F_ALIAS, bench.ALIAS_SIGN, bench.SWAP, bench.DIV2) == (650e6, 25e6, 1, 0, 0)
        for refused in (2, 7, 10, -1, "nine", "1.5"):
            with pytest.raises(ValueError):
                bench.use_target(refused)
    finally:
        bench.use_target(bench.DEFAULT_TARGET)
    assert (bench.F_TARGET, bench.SWAP, bench.DIV2) == (800e6, 0, 1)


def synthetic_check(step_scale):
    """A check run made by the model with the proportional step scaled."""
    params = bench.model_params(RING_FIT, 8e-3 * step_scale, 1.8, "typical")
    judged = bench.model_cycles(params, 7, 800e6 + 15e3, 10e-12, 10)
    report = bench.measure.judge_check(judged, 5, 1e-12)
    rises = np.arange(0, judged[-1]["ref"] + 40e-9, 1 / (800e6 + 15e3))
    return {"cycles": judged, "reversal": report["reversal"], "initial_error_s": 10e-12, "frequency": 800e6 + 15e3,
            "rises": rises}


@pytest.mark.parametrize("step_scale, low, high", [(1.0, 0.0, 10.0), (1.25, 15.0, 60.0)])
def test_compare_model_with_a_synthetic_check_run(step_scale, low, high):
    setup = SimpleNamespace(vdd=1.8, corner="typical")
    got = bench.compare_model(setup, RING_FIT, {"prop_gain_v": 8e-3}, synthetic_check(step_scale))
    log(f"check with x{step_scale} step: agreement {got['agreement_pct']:.2f} %")
    assert low <= got["agreement_pct"] <= high


def test_decision_boundary_between_up_and_down_cycles():
    cycles = [{"error": e * PS, "pulse": p * 1e-9} for e, p in
              [(9, 4.4), (6.5, 4.4), (5, 4.4), (3, -3.2), (4.8, 4.4), (2.5, -3.2), (4, -3.2)]]
    assert bench.decision_boundary(cycles) == pytest.approx(4.4 * PS)
    with pytest.raises(ValueError):
        bench.decision_boundary([c for c in cycles if c["pulse"] > 0])


def test_compare_model_gives_no_figure_without_a_check_reversal():
    check = synthetic_check(1.0)
    check["reversal"] = None
    setup = SimpleNamespace(vdd=1.8, corner="typical")
    got = bench.compare_model(setup, RING_FIT, {"prop_gain_v": 8e-3}, check)
    assert "agreement_pct" not in got
