"""Jitter estimate tests"""

import math
from pathlib import Path

import numpy as np
import pytest

import jitter
from model.loop import Params

CASES = Path(__file__).resolve().parent / "cases"

F_RING = 800e6
PERIOD = 1 / F_RING
VDD = 1.8


# synthetic ring

ORIGIN = 0.3 * PERIOD


def kicked_ring(sensitivity, control_shift, capacitance=50e-15, phase_kicks=16, control_kicks=2):
    """Return the vectors of an eight-phase ring whose phase steps at each kick by sensitivity(x) * q.

    Node k rises k/8 of a cycle after ph0, and a phase kick also lifts its node by q / capacitance."""
    print(f"jitter: synthetic ring, {phase_kicks} phase kicks and {2 * control_kicks} control kicks")
    origin = ORIGIN
    plan, stop = jitter.kick_plan(PERIOD, origin, phase_kicks, control_kicks)
    t = np.arange(0.0, stop, PERIOD / 200)
    phase = 2 * np.pi * (t - origin) / PERIOD
    offset = np.zeros_like(t)
    bumps = {f"ph{k}": np.zeros_like(t) for k in range(8)}
    for when, node, _ in plan:
        now = 2 * np.pi * (when + jitter.KICK_WIDTH / 2 - origin) / PERIOD + np.interp(when, t, offset)
        if node.startswith("ph"):
            own = now - 2 * np.pi * int(node[2:]) / 8
            step = sensitivity(own % (2 * np.pi)) * jitter.KICK_CHARGE
            after = t >= when + jitter.KICK_WIDTH / 2
            bumps[node][after] += (jitter.KICK_CHARGE / capacitance
                                   * np.exp(-(t[after] - when - jitter.KICK_WIDTH / 2) / 15e-12))
        else:
            step = control_shift[node] * jitter.KICK_CHARGE

        # spread each step over one cycle, because a sudden step backwards would cross the edge again
        offset += step * np.clip((t - when - jitter.KICK_WIDTH) / PERIOD, 0.0, 1.0)
    data = {"time": t}
    for k in range(8):
        argument = phase + offset - 2 * np.pi * k / 8
        data[f"v(ph{k})"] = VDD / 2 * (1 + np.tanh(3 * np.sin(argument))) + bumps[f"ph{k}"]
    for node, target in jitter.CONTROL_NODES.items():
        data[f"v({target})"] = np.full_like(t, 0.9)
    return data, plan


def isf_of(sensitivity, control_shift, **keywords):
    data, plan = kicked_ring(sensitivity, control_shift, **keywords)
    return jitter.isf_from_waveforms(data, plan, F_RING, VDD)


SINE = 4e12
CONTROL = {"pctl": -9e13, "nctl": 4e13}


def test_kicks_recover_a_known_isf():
    print("jitter: kicks on a synthetic ring recover sensitivity SINE * sin(x)")
    isf = isf_of(lambda x: SINE * np.sin(x), CONTROL)
    assert 1 / isf.frequency_hz == pytest.approx(PERIOD, rel=1e-6)
    assert isf.node_phase == pytest.approx(2 * np.pi * np.arange(8) / 8, abs=1e-3)
    assert isf.sensitivity == pytest.approx(SINE * np.sin(isf.x), abs=0.02 * SINE)
    assert isf.residual_s < 20e-15


def test_kick_half_a_cycle_later_gives_the_opposite_shift():
    print("jitter: kicks before and after the half cycle move the phase in opposite directions")
    isf = isf_of(lambda x: SINE * np.sin(x), CONTROL)
    early = isf.sensitivity[(isf.x > 0.3) & (isf.x < np.pi - 0.3)]
    late = isf.sensitivity[(isf.x > np.pi + 0.3) & (isf.x < 2 * np.pi - 0.3)]
    assert early.size >= 3 and late.size >= 3
    assert np.all(early > 0) and np.all(late < 0)


def test_control_nodes_keep_their_sign_and_size():
    print("jitter: pctl and nctl kicks give their own shifts")
    isf = isf_of(lambda x: SINE * np.sin(x), CONTROL)
    for node, value in CONTROL.items():
        assert isf.control[node][1] == pytest.approx(np.full(2, value), rel=0.01)


def test_node_capacitance_from_the_bump():
    print("jitter: a 2 fC kick lifting a 50 fF node by 40 mV reads 50 fF")
    isf = isf_of(lambda x: SINE * np.sin(x), CONTROL, capacitance=50e-15)
    assert isf.capacitance_f == pytest.approx(50e-15, rel=0.05)


def test_control_run_alone_gives_its_shifts_and_the_grid():
    print("jitter: one pctl and one nctl kick alone give their shifts, the period and ph0's origin")
    data, plan = kicked_ring(lambda x: 0.0 * x, CONTROL, phase_kicks=0, control_kicks=1)
    fit = jitter.fit_kicks(data, plan, 1.01 * F_RING, VDD)
    assert fit.period == pytest.approx(PERIOD, rel=1e-6)
    cycles = (fit.origins[0] - ORIGIN) / PERIOD
    assert cycles == pytest.approx(round(cycles), abs=1e-3)
    control = jitter.control_isf(fit, plan)
    assert sorted(control) == ["nctl", "pctl"]
    for node, value in CONTROL.items():
        assert control[node][1] == pytest.approx([value], rel=0.01)


def test_control_run_cut_short_fails():
    print("jitter: a control run that stops before the nctl kick has settled fails")
    data, plan = kicked_ring(lambda x: 0.0 * x, CONTROL, phase_kicks=0, control_kicks=1)
    keep = data["time"] < plan[-1][0] + 3 * PERIOD
    with pytest.raises(ValueError):
        jitter.fit_kicks({key: value[keep] for key, value in data.items()}, plan, F_RING, VDD)


# kick plan

def test_phase_kicks_keep_their_spacing_and_targets():
    print("jitter: 32 phase kicks land at (k + 0.5)/32 of node k mod 8's cycle, two cycles or more apart")
    plan, stop = jitter.kick_plan(PERIOD, ORIGIN, 32, 0)
    times = np.array([when for when, _, _ in plan])
    gaps = np.diff(times) / PERIOD
    assert np.all(gaps >= jitter.KICK_SPACING - 1e-9) and np.all(gaps < jitter.KICK_SPACING + 1)
    assert (stop - times[-1]) / PERIOD >= jitter.SKIP_CYCLES + 2
    seen = set()
    for when, node, skip in plan:
        own = ((when - ORIGIN) / PERIOD - int(node[2:]) / 8) % 1.0
        k = round(own * 32 - 0.5)
        assert own == pytest.approx((k + 0.5) / 32, abs=1e-9)
        assert node == f"ph{k % 8}" and skip == jitter.SKIP_CYCLES
        seen.add(k)
    assert seen == set(range(32))


def test_control_kicks_come_first_each_waiting_out_its_tail():
    print("jitter: pctl, nctl, pctl, nctl, then the phase kicks")
    plan, _ = jitter.kick_plan(PERIOD, ORIGIN, 8, 2)
    names = [node for _, node, _ in plan]
    assert names[:4] == ["pctl", "nctl", "pctl", "nctl"]
    assert all(name.startswith("ph") for name in names[4:])
    for (when, node, skip), (later, _, _) in zip(plan[:4], plan[1:5]):
        assert skip == jitter.CONTROL_SKIP[node]
        assert (later - when) / PERIOD >= jitter.CONTROL_SPACING[node] - 1


def test_kick_plan_refuses_bad_counts():
    print("jitter: a plan without kicks, with a negative count or a zero period fails")
    for args in ((PERIOD, 0.0, 0, 0), (PERIOD, 0.0, -1, 1), (0.0, 0.0, 8, 1)):
        with pytest.raises(ValueError):
            jitter.kick_plan(*args)


# fit of the kicked grid

def grid_edges(shifts, kicks, drift=0.0, nodes=3, cycles=200):
    n = np.arange(cycles)
    edges = []
    for node in range(nodes):
        times = 1e-9 + node * PERIOD / nodes + n * PERIOD + drift * (n / cycles) ** 2
        for when, shift in zip(kicks, shifts):
            times = times + np.where(times > when, shift, 0.0)
        edges.append(times)
    return edges


def test_kick_shifts_in_both_signs_with_drift():
    print("jitter: grid fit returns +3 ps and -2 ps steps under a 5 ps drift")
    kicks = [1e-9 + 40.3 * PERIOD, 1e-9 + 90.6 * PERIOD]
    period, shifts, _, residual = jitter.kick_shifts(grid_edges([3e-12, -2e-12], kicks, 5e-12), kicks, PERIOD)
    assert shifts == pytest.approx([3e-12, -2e-12], abs=1e-15)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert residual < 1e-15


def test_kick_shifts_refuse_a_missed_edge():
    print("jitter: a missing edge fails")
    kicks = [1e-9 + 40.3 * PERIOD]
    edges = grid_edges([1e-12], kicks)
    edges[1] = np.delete(edges[1], 50)
    with pytest.raises(ValueError):
        jitter.kick_shifts(edges, kicks, PERIOD)


def test_kick_shifts_refuse_unordered_kicks():
    print("jitter: kicks out of order fail")
    with pytest.raises(ValueError):
        jitter.kick_shifts(grid_edges([1e-12, 1e-12], [1e-9, 2e-9]), [60e-9, 30e-9], PERIOD)


# ISF figures and phase noise

def test_sinusoidal_isf_statistics():
    print("jitter: Gamma = 0.1 + 0.6 cos(x + 0.3) has rms sqrt(0.19) and dc 0.1")
    x = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    gamma_rms, gamma_dc = jitter.isf_stats(x, 0.1 + 0.6 * np.cos(x + 0.3))
    assert gamma_rms == pytest.approx(math.sqrt(0.19), rel=0.005)
    assert gamma_dc == pytest.approx(0.1, abs=0.002)


def test_isf_statistics_refuse_nan():
    print("jitter: an ISF with NaN fails")
    with pytest.raises(ValueError):
        jitter.isf_stats([0, 1, 2, 3], [0.1, np.nan, 0.2, 0.3])


def test_cyclostationary_matches_hajimiri_for_stationary_noise():
    print("jitter: steady noise through a sinusoidal ISF gives Hajimiri and Lee's L(f)")
    q_max = 100e-15
    x = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    gamma = 0.1 + 0.6 * np.cos(x)
    white, corner = 1e-22, 1e6
    frequency = np.logspace(3, 9, 25)
    density = white * (1 + corner / frequency)
    spectra = np.tile(density, (4, 1))
    floor, _, root = jitter.cyclostationary(x, gamma / q_max, [0.0, 1.5, 3.0, 4.5], frequency, spectra,
                                            white_at=1e9)
    f = frequency[4:16]
    ours = (floor + root[4:16] ** 2) / (2 * np.pi * f) ** 2 / 2
    gamma_rms, gamma_dc = jitter.isf_stats(x, gamma)
    theirs = jitter.hajimiri_phase_noise(f, gamma_rms, gamma_dc, q_max, white, corner)
    assert ours == pytest.approx(theirs, rel=0.01)


def test_hajimiri_flicker_term_rises_30_db_a_decade():
    print("jitter: below the corner L(f) falls 30 dB a decade")
    low, high = jitter.hajimiri_phase_noise(np.array([1e3, 1e4]), 0.5, 0.2, 1e-13, 1e-22, 1e8)
    assert 10 * math.log10(low / high) == pytest.approx(30, abs=0.1)


# integration

def test_integral_of_minus_20_db_a_decade():
    print("jitter: L(f) = A/f^2 integrates to 2A(1/f1 - 1/f2)")
    f = np.logspace(4, math.log10(12.5e6), 7)
    level = 1e-3
    assert jitter.integrate(f, 2 * level / f ** 2) == pytest.approx(2 * level * (1 / 1e4 - 1 / 12.5e6),
                                                                    rel=1e-9)


def test_integral_of_a_flat_density():
    print("jitter: a flat density integrates to its width")
    f = np.array([1e4, 1e5, 1e6, 12.5e6])
    assert jitter.integrate(f, np.full(4, 3.0)) == pytest.approx(3.0 * (12.5e6 - 1e4), rel=1e-12)


def test_integral_refuses_falling_frequencies():
    print("jitter: frequencies out of order fail")
    with pytest.raises(ValueError):
        jitter.integrate([1e6, 1e5, 1e7], [1.0, 1.0, 1.0])


# loop figures

def test_dither_of_proportional_path_alone():
    print("jitter: proportional limit cycle is (2D + 1) steps peak to peak")
    for latency in (0, 1, 2):
        pp, rms = jitter.dither(2e-12, 0.0, latency)
        assert pp == pytest.approx((2 * latency + 1) * 2e-12, rel=1e-6)
    assert jitter.dither(2e-12, 0.0, 0)[1] == pytest.approx(1e-12, rel=1e-6)


def test_dither_grows_with_the_integral_path():
    print("jitter: the integral path widens the cycle to about two steps")
    pp, _ = jitter.dither(2e-12, 0.075e-12, 0)
    assert 2 * 2e-12 > pp > 1.5 * 2e-12


def test_standin_transfer_is_the_plan_loop():
    print("jitter: stand-in at sigma_d 4.5 ps gives 2.0 MHz and 0.7 dB")
    corner, peaking = jitter.bandwidth(jitter.standin_transfer(Params.typical(), 800e6))
    assert corner == pytest.approx(2.0e6, rel=0.03)
    assert peaking == pytest.approx(0.7, abs=0.1)


def test_peaking_is_the_highest_point_wherever_it_lies():
    print("jitter: peaking found low and high in the band")
    for peak_at in (3e5, 2e6):
        def transfer(f, peak_at=peak_at):
            bump = 1 + 0.2 * np.exp(-np.log(f / peak_at) ** 2)
            return bump / (1 + (f / 6e6) ** 8)
        _, peaking = jitter.bandwidth(transfer)
        assert peaking == pytest.approx(20 * math.log10(1.2), abs=0.05)


def white_noise(white):
    """A noise model whose ring alone carries white noise, phase density white / (2 pi f)^2."""
    frequency = np.array([1.0, 1e10])
    silent = (frequency, np.full(2, 1e-300))
    return jitter.NoiseModel(frequency_hz=F_RING, ring=(white, frequency, np.zeros(2)),
                             bias=(0.0, frequency, np.zeros(2)), pumps=silent, stats={})


def test_decision_jitter_settles_on_its_own_loop():
    print("jitter: sigma_d reproduces itself through the loop it sets")
    noise = white_noise(1e4)
    params = Params.typical()
    sigma, tuned, transfer, _ = jitter.decision_jitter(noise, params, 800e6)
    again = jitter.decision_error(noise, transfer, params.step_p_s, jitter.integral_step_s(params, 800e6))
    assert again == pytest.approx(sigma, rel=0.01)
    assert tuned.sigma_d_s == sigma


def test_quieter_ring_gives_less_decision_jitter():
    print("jitter: a 10 dB quieter ring lowers sigma_d")
    params = Params.typical()
    loud = jitter.decision_jitter(white_noise(1e5), params, 800e6)[0]
    quiet = jitter.decision_jitter(white_noise(1e4), params, 800e6)[0]
    assert quiet < loud


def test_decision_jitter_runs_away_under_heavy_noise():
    print("jitter: a ring far noisier than the loop can hold fails")
    with pytest.raises(jitter.Runaway):
        jitter.decision_jitter(white_noise(1e8), Params.typical(), 800e6)


# files

def test_spectrum_file_reads_squared_density():
    print("jitter: wrdata columns read as V^2/Hz")
    path = CASES / "jitter_spectrum.dat"
    frequency, density = jitter.read_spectrum(path)
    assert frequency[0] == 1e3 and frequency.size == 5
    assert density[0] == pytest.approx(4e-18)


def test_garbled_spectrum_fails():
    print("jitter: a garbled noise file fails")
    with pytest.raises(ValueError):
        jitter.read_spectrum(CASES / "jitter_garbled.dat")


def test_missing_spectrum_fails():
    print("jitter: a missing noise file fails")
    with pytest.raises(RuntimeError):
        jitter.read_spectrum(CASES / "no_such_spectrum.dat")


def test_corner_params_place_the_measured_band_in_a_rising_table():
    print("jitter: the measured band sits in the plan's table, which still rises")
    params = jitter.corner_params(9, 786e6, 125e6, "typical")
    assert params.band_hz[9] == pytest.approx(786e6)
    assert all(high > low for low, high in zip(params.band_hz, params.band_hz[1:]))
    assert params.band_hz[10] - params.band_hz[9] == pytest.approx(800e6 / 15)
    assert params.kvco_i_hz_per_v == 125e6
    with pytest.raises(ValueError):
        jitter.corner_params(15, 500e6, 125e6, "typical")
