"""Model bench tests"""

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# load the bench by its path
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from model.loop import Params  # noqa: E402

COLUMNS = ["v-sweep", "into_vint", "vmid_v"]


# band table

def test_band_table_passes_a_rising_table():
    print("model bench: 16 rising bands pass")
    table = [100e6 + 80e6 * band for band in range(16)]
    assert bench.band_table(table) == pytest.approx(table)


def test_band_table_refuses_a_bad_table():
    print("model bench: a short, falling or failed band table fails")
    table = [100e6 + 80e6 * band for band in range(16)]
    with pytest.raises(ValueError):
        bench.band_table(table[:15])
    swapped = list(table)
    swapped[7], swapped[8] = swapped[8], swapped[7]
    with pytest.raises(ValueError):
        bench.band_table(swapped)
    for bad in (float("nan"), 0.0, -5e6):
        broken = list(table)
        broken[3] = bad
        with pytest.raises(ValueError):
            bench.band_table(broken)


# sweep files

def test_read_columns_of_a_sweep():
    print("model bench: a wrdata sweep reads back")
    columns = bench.read_columns(CASES / "model_sweep_up.dat", COLUMNS)
    assert columns["v-sweep"][0] == pytest.approx(0.5)
    assert columns["v-sweep"].size == 81
    assert columns["into_vint"][40] == pytest.approx(100e-9)
    assert columns["vmid_v"][-1] == pytest.approx(0.9)


@pytest.mark.parametrize("name", ["model_sweep_garbled.dat", "model_sweep_header.dat", "model_sweep_short.dat",
                                  "model_sweep_falling.dat", "model_sweep_nan.dat", "model_sweep_missing.dat"])
def test_read_columns_refuses_a_bad_file(name):
    print(f"model bench: {name} fails")
    with pytest.raises(ValueError):
        bench.read_columns(CASES / name, COLUMNS)


def test_at_voltage_interpolates_inside_the_sweep():
    print("model bench: current at vmid between two sweep points")
    volts = np.array([0.5, 0.9, 1.3])
    current = np.array([1.0, 2.0, 4.0])
    assert bench.at_voltage(volts, current, 1.1) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        bench.at_voltage(volts, current, 1.4)


# pump currents

def sweeps(up=100e-9, down=90e-9, cal_up=20e-6, cal_down=18e-6, hold=(1e-12, -3e-12)):
    volts = np.linspace(0.5, 1.3, 81)
    flat = np.ones_like(volts)
    leak = np.linspace(hold[0], hold[1], volts.size)
    return {"up": (volts, up * flat), "down": (volts, -down * flat), "cal_up": (volts, cal_up * flat),
            "cal_down": (volts, -cal_down * flat), "hold": (volts, leak)}


def test_pump_currents_known_answer():
    print("model bench: x1 and calibration currents at vmid")
    figures = bench.pump_currents(sweeps(), 0.9)
    assert figures["i_up_a"] == pytest.approx(100e-9)
    assert figures["i_dn_a"] == pytest.approx(90e-9)
    assert figures["i_cal_dc_a"] == pytest.approx(19e-6)
    assert figures["leak_a"] == pytest.approx(-3e-12)


def test_leak_keeps_the_sign_of_the_largest_in_both_orders():
    print("model bench: hold leakage is the largest, with its sign")
    assert bench.pump_currents(sweeps(hold=(1e-12, -3e-12)), 0.9)["leak_a"] == pytest.approx(-3e-12)
    assert bench.pump_currents(sweeps(hold=(-1e-12, 3e-12)), 0.9)["leak_a"] == pytest.approx(3e-12)
    assert bench.pump_currents(sweeps(hold=(3e-12, -1e-12)), 0.9)["leak_a"] == pytest.approx(3e-12)


def test_pump_currents_refuse_reversed_currents():
    print("model bench: an UP that sinks or a DOWN that sources fails")
    for bad in ({"up": -100e-9}, {"down": -90e-9}, {"cal_up": -20e-6}, {"cal_down": -18e-6}, {"up": 0.0}):
        with pytest.raises(ValueError):
            bench.pump_currents(sweeps(**bad), 0.9)


def test_pump_currents_need_every_sweep():
    print("model bench: a missing sweep fails")
    partial = sweeps()
    del partial["hold"]
    with pytest.raises(ValueError):
        bench.pump_currents(partial, 0.9)
    with pytest.raises(ValueError):
        bench.pump_currents(sweeps(), 1.5)


# calibration pulses

def pulse_run(current=40e-6, start=500e-9, width=160e-9):
    t = np.linspace(0.0, 1300e-9, 13001)
    i = np.where((t >= start) & (t < start + width), current, 0.0)
    return t, i


def test_pulse_charge_of_a_rectangle():
    print("model bench: 40 uA for 160 ns is 6.4 pC")
    t, i = pulse_run()
    assert bench.pulse_charge(t, i, (500e-9, 700e-9)) == pytest.approx(6.4e-12, rel=1e-3)
    assert bench.pulse_charge(t, -i, (500e-9, 700e-9)) == pytest.approx(-6.4e-12, rel=1e-3)


def test_pulse_charge_outside_the_run_fails():
    print("model bench: a charge window past the run fails")
    t, i = pulse_run()
    with pytest.raises(ValueError):
        bench.pulse_charge(t, i, (1200e-9, 1400e-9))
    with pytest.raises(ValueError):
        bench.pulse_charge(t[::-1], i, (500e-9, 700e-9))


def test_mean_level_of_a_step():
    print("model bench: mean level before and after a 160 mV step")
    t = np.linspace(0.0, 1300e-9, 13001)
    v = 0.9 + 0.16 * (t > 600e-9)
    rise = bench.mean_level(t, v, bench.AFTER_UP) - bench.mean_level(t, v, bench.BEFORE_UP)
    assert rise == pytest.approx(0.16, rel=1e-6)
    with pytest.raises(ValueError):
        bench.mean_level(t, v, (1250e-9, 1400e-9))


def test_calibration_figures_known_answer():
    print("model bench: 6.4 pC and 4.8 pC over four cycles, 160 mV rise")
    figures = bench.calibration_figures(6.4e-12, 4.8e-12, 0.16)
    assert figures["i_cal_up_a"] == pytest.approx(40e-6)
    assert figures["i_cal_dn_a"] == pytest.approx(30e-6)
    assert figures["i_cal_a"] == pytest.approx(35e-6)
    assert figures["c_int_f"] == pytest.approx(40e-12)


def test_calibration_figures_refuse_wrong_signs():
    print("model bench: calibration charge or rise of the wrong sign fails")
    for charges in ((-6.4e-12, 4.8e-12, 0.16), (6.4e-12, -4.8e-12, 0.16), (6.4e-12, 4.8e-12, -0.16),
                    (6.4e-12, 4.8e-12, 0.0), (float("nan"), 4.8e-12, 0.16)):
        with pytest.raises(ValueError):
            bench.calibration_figures(*charges)


def step_pair(up=0.09, down=-0.07):
    t = np.linspace(0.0, 1300e-9, 13001)
    v = 0.9 + up * (t > 580e-9) + down * (t > 1080e-9)
    return t, v


def test_vint_changes_of_an_up_and_a_down_step():
    print("model bench: vint +90 mV at the UP pulse and -70 mV at the DOWN pulse")
    up, down = bench.vint_changes(*step_pair())
    assert (up, down) == (pytest.approx(0.09, rel=1e-6), pytest.approx(-0.07, rel=1e-6))
    up, down = bench.vint_changes(*step_pair(-0.07, 0.09))
    assert (up, down) == (pytest.approx(-0.07, rel=1e-6), pytest.approx(0.09, rel=1e-6))


def test_vint_changes_of_a_short_run_fail():
    print("model bench: a run that ends before the DOWN pulse is over fails")
    t, v = step_pair()
    keep = t < 1100e-9
    with pytest.raises(ValueError):
        bench.vint_changes(t[keep], v[keep])


def test_calibration_reach_known_answer_in_both_directions():
    print("model bench: 45 of 90 mV up and 63 of -70 mV down are 0.5 and 0.9")
    reach = bench.calibration_reach((0.045, -0.063), (0.09, -0.07))
    assert reach == {"up": pytest.approx(0.5), "down": pytest.approx(0.9)}
    reach = bench.calibration_reach((0.063, -0.035), (0.07, -0.07))
    assert reach == {"up": pytest.approx(0.9), "down": pytest.approx(0.5)}
    stuck = bench.calibration_reach((1e-7, 2e-7), (0.09, -0.07))
    assert abs(stuck["up"]) < 1e-5 and stuck["down"] < 0


def test_calibration_reach_refuses_a_reversed_or_failed_reference():
    print("model bench: a closed-switch reference of the wrong sign, or a failed change, fails")
    for step, closed in (((0.09, -0.07), (-0.09, -0.07)), ((0.09, -0.07), (0.09, 0.07)),
                         ((0.09, -0.07), (0.0, -0.07)), ((float("nan"), -0.07), (0.09, -0.07)),
                         ((0.09, -0.07), (0.09, float("inf")))):
        with pytest.raises(ValueError):
            bench.calibration_reach(step, closed)


def test_reach_range_in_both_orders():
    print("model bench: least and greatest share of the two directions, in both orders")
    assert bench.reach_range({"up": 0.98, "down": 1.03}) == (0.98, "up", 1.03, "down")
    assert bench.reach_range({"down": 0.98, "up": 1.03}) == (0.98, "down", 1.03, "up")
    assert bench.reach_range({"up": 0.0001, "down": -0.002}) == (-0.002, "down", 0.0001, "up")
    for bad in ({"up": 1.0}, {"up": 1.0, "down": float("nan")}, {"up": 1.0, "down": 1.0, "sideways": 1.0}):
        with pytest.raises(ValueError):
            bench.reach_range(bad)


def step_data(up_peak=0.0, lost_peak=0.0, edges=32):
    t = np.linspace(0.0, 1300e-9, 26001)
    clock = np.where((t % 40e-9) < 20e-9, 1.8, 0.0) if edges else np.zeros_like(t)
    clock[t > edges * 40e-9] = 0.0
    return {"time": t, "v(cvint)": np.full_like(t, 0.9), "v(cup)": np.where(t > 600e-9, up_peak, 0.0),
            "v(cdn)": np.zeros_like(t), "v(cref_lost)": np.where(t > 700e-9, lost_peak, 0.0), "v(cclk_ref)": clock}


def test_step_deck_checks_pass_a_quiet_run():
    print("model bench: a run with the reference running and the detector quiet passes")
    bench.step_deck_checks(step_data(up_peak=0.2, lost_peak=0.3), 1.8)


def test_step_deck_checks_refuse_a_pulse_a_loss_or_a_stopped_reference():
    print("model bench: an UP pulse, a reference loss, a stopped reference or a missing net fails")
    for data in (step_data(up_peak=1.8), step_data(lost_peak=1.8), step_data(edges=10), step_data(edges=0)):
        with pytest.raises(ValueError):
            bench.step_deck_checks(data, 1.8)
    data = step_data()
    del data["v(cref_lost)"]
    with pytest.raises(ValueError):
        bench.step_deck_checks(data, 1.8)


def test_step_deck_drives_the_enables_of_step():
    print("model bench: the step deck joins the blocks as the top level does, with pd_en, pp_en and pi_en low")
    deck = bench.step_deck("* header\n", "cells.spice", "pump", 8)
    assert re.search(r"^\.options .*method=trap", deck, re.M)
    assert re.search(r"^\.options .*bypass=0", deck, re.M)
    assert "set num_threads=1" in deck
    for net in ("pd_en", "pp_en", "pi_en", "fb", "swap", "gi0", "gi1", "gi2", "gp0", "gp1", "gp2"):
        assert re.search(rf"^vcc_{net} c{net}_drive 0 0$", deck, re.M), net
        assert re.search(rf"^rcc_{net} c{net}_drive c{net} 50$", deck, re.M), net
    assert re.search(r"^vcc_cal ccal_drive 0 \{vdd\}$", deck, re.M)
    assert re.search(r"^vcc_preset cpreset_drive 0 pwl\(0 \{vdd\} 3e-08 \{vdd\} ", deck, re.M)
    assert "pwl(0 0 5e-07 0 5.0015e-07 {vdd} 6.6e-07 {vdd} 6.6015e-07 0)" in deck
    assert "pwl(0 0 1e-06 0 1.00015e-06 {vdd} 1.16e-06 {vdd} 1.16015e-06 0)" in deck
    assert re.search(r"^xcdetector vddd vss cclk_ref cfb cswap cpd_en cstrobe_early cstrobe_late cup cupb cdn cdnb "
                     r"cwide cref_lost$", deck, re.M)
    assert re.search(r"^xcpump_p vdda vss cup cupb cdn cdnb cgp0 cgp1 cgp2 cpp_en cref_lost cib_pp cvprop cvpref "
                     r"hasp_pump_p$", deck, re.M)
    assert re.search(r"^xcpump_i vdda vss cup cupb cdn cdnb cgi0 cgi1 cgi2 ccal ccal_up ccal_dn cpreset cpi_en "
                     r"cref_lost cib_pi cvmid cvint$", deck, re.M)
    assert "+ vss vss vss vdda cib_cal hasp_pump_i" in deck
    assert not re.search(r"^i\S*\s", deck, re.M | re.I)
    assert "write pump_step.raw v(cvint) v(cup) v(cdn) v(cref_lost) v(cclk_ref)" in deck


def test_calibration_gain_of_the_design_point():
    print("model bench: 20 uA into 40 pF at 156.25 MHz/V is one count a cycle")
    assert bench.calibration_gain(20e-6, 40e-12, 156.25e6) == pytest.approx(1.0)
    assert bench.calibration_gain(40e-6, 40e-12, 156.25e6) == pytest.approx(2.0)
    assert bench.calibration_gain(20e-6, 80e-12, 156.25e6) == pytest.approx(0.5)
    for bad in ((0.0, 40e-12, 150e6), (20e-6, -40e-12, 150e6), (20e-6, 40e-12, float("nan"))):
        with pytest.raises(ValueError):
            bench.calibration_gain(*bad)


# proportional step

def test_proportional_step_of_the_design_point():
    print("model bench: 50 MHz/V and 32 mV ns each way at 800 MHz is 2.0 ps")
    assert bench.proportional_step(50e6, 32e-12, -32e-12, 800e6) == pytest.approx(2.0e-12)
    assert bench.proportional_step(50e6, 34e-12, -30e-12, 800e6) == pytest.approx(2.0e-12)
    assert bench.proportional_step(50e6, 32e-12, -32e-12, 400e6) == pytest.approx(4.0e-12)


def test_proportional_step_refuses_reversed_pulses():
    print("model bench: reversed or missing pulse areas fail")
    for areas in ((-32e-12, -32e-12), (32e-12, 32e-12), (-32e-12, 32e-12), (0.0, -32e-12)):
        with pytest.raises(ValueError):
            bench.proportional_step(50e6, *areas, 800e6)


# worst of the two bands

def test_worst_bandwidth_in_both_orders():
    print("model bench: bandwidth farther from 2 MHz, either band")
    assert bench.worst_bandwidth({"575": 1.4e6, "800": 2.3e6}) == ("575", 1.4e6)
    assert bench.worst_bandwidth({"575": 2.3e6, "800": 1.4e6}) == ("800", 1.4e6)
    assert bench.worst_bandwidth({"575": 2.6e6, "800": 1.5e6}) == ("575", 2.6e6)
    assert bench.worst_bandwidth({"575": 1.5e6, "800": 2.6e6}) == ("800", 2.6e6)


def test_worst_bandwidth_refuses_a_failed_figure():
    print("model bench: a missing or failed bandwidth fails")
    with pytest.raises(ValueError):
        bench.worst_bandwidth({})
    for bad in (float("nan"), 0.0, -1e6, float("inf")):
        with pytest.raises(ValueError):
            bench.worst_bandwidth({"575": 2.0e6, "800": bad})


def test_worst_peaking_in_both_orders():
    print("model bench: the larger peaking, either band")
    assert bench.worst_peaking({"575": 0.4, "800": 0.9}) == ("800", 0.9)
    assert bench.worst_peaking({"575": 0.9, "800": 0.4}) == ("575", 0.9)
    assert bench.worst_peaking({"575": 0.0, "800": 0.0})[1] == 0.0


def test_plan_gains_of_the_loop_budget():
    print("model bench: the plan's Kp and Ki from 2.0 ps, 1.5 kHz and 4.5 ps")
    kp, ki = bench.plan_gains(math.sqrt(2 / math.pi), 25e6)
    assert kp == pytest.approx(0.3547, rel=1e-3)
    assert ki == pytest.approx(0.0133, rel=1e-2)


def test_gain_ratios_known_answer():
    print("model bench: Kp against the plan's, Ki against its Kp^2-scaled value")
    plan = (0.36, 0.013)
    assert bench.gain_ratios(0.36, 0.013, plan) == pytest.approx((1.0, 1.0))

    # a step twice as large wants four times the Ki
    assert bench.gain_ratios(0.72, 0.052, plan) == pytest.approx((2.0, 1.0))
    assert bench.gain_ratios(0.72, 0.013, plan) == pytest.approx((2.0, 0.25))
    assert bench.gain_ratios(0.18, 0.013, plan) == pytest.approx((0.5, 4.0))


def test_gain_ratios_refuse_bad_gains():
    print("model bench: a zero, negative or missing gain fails")
    for bad in (0.0, -0.1, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            bench.gain_ratios(bad, 0.013, (0.36, 0.013))
        with pytest.raises(ValueError):
            bench.gain_ratios(0.36, bad, (0.36, 0.013))


def test_ratio_range_in_both_orders():
    print("model bench: least and greatest ratio over the targets")
    assert bench.ratio_range({"575": 0.9, "800": 1.2}) == (0.9, 1.2)
    assert bench.ratio_range({"575": 1.2, "800": 0.9}) == (0.9, 1.2)
    with pytest.raises(ValueError):
        bench.ratio_range({})
    with pytest.raises(ValueError):
        bench.ratio_range({"575": 1.0, "800": float("nan")})


class FlatNoise:
    """Phase noise of 1e-10 rad^2/Hz from ring and 4e-10 from bias at every offset."""

    levels = {"ring": 1e-10, "bias": 4e-10, "pumps": 0.0}

    def phase_psd(self, source, f):
        return self.levels[source]


def test_phase_noise_known_answer():
    print("model bench: L(f) is half the phase density, summed over the sources")
    noise = FlatNoise()
    assert bench.phase_noise_dbc(noise, ("ring",)) == pytest.approx(-103.01, abs=0.01)
    assert bench.phase_noise_dbc(noise, ("bias",)) == pytest.approx(-96.99, abs=0.01)
    assert bench.phase_noise_dbc(noise, ("ring", "bias", "pumps")) == pytest.approx(-96.02, abs=0.01)


def test_phase_noise_refuses_no_noise():
    print("model bench: a source with no noise or a bad density fails")
    noise = FlatNoise()
    with pytest.raises(ValueError):
        bench.phase_noise_dbc(noise, ("pumps",))
    noise.levels = dict(noise.levels, ring=float("nan"))
    with pytest.raises(ValueError):
        bench.phase_noise_dbc(noise, ("ring",))


def test_worst_peaking_refuses_a_failed_figure():
    print("model bench: a missing or failed peaking fails")
    with pytest.raises(ValueError):
        bench.worst_peaking({})
    for bad in (float("nan"), -0.1):
        with pytest.raises(ValueError):
            bench.worst_peaking({"575": 0.5, "800": bad})


def test_start_params_take_the_nearer_fit():
    print("model bench: codes 0 to 5 start with the 575 MHz fit, 6 to 9 with the 800 MHz fit")
    low, high = object(), object()
    by_code = bench.start_params({"575": low, "800": high})
    assert sorted(by_code) == [0, 1, 3, 4, 5, 6, 8, 9]
    assert all(by_code[code] is low for code in (0, 1, 3, 4, 5))
    assert all(by_code[code] is high for code in (6, 8, 9))
    with pytest.raises(KeyError):
        bench.start_params({"575": low})


def test_start_figures_refuse_garbled_results():
    print("model bench: missing or garbled start figures fail")
    good = {"coldstart_us": 21.5, "coldstart_right": 1, "relock_us": 0.71}
    assert bench.start_figures(good) == good
    never = dict(good, relock_us=math.inf)
    assert bench.start_figures(never)["relock_us"] == math.inf
    for bad in ({"coldstart_us": 21.5, "coldstart_right": 1}, dict(good, coldstart_us=float("nan")),
                dict(good, relock_us="0.7"), dict(good, coldstart_right=2), dict(good, coldstart_us=0.0)):
        with pytest.raises(ValueError):
            bench.start_figures(bad)


# params and decks

def test_loop_params_carry_every_measured_figure():
    print("model bench: Params from the measured figures")
    pump = {"i_up_a": 104e-9, "i_dn_a": 103e-9, "i_cal_up_a": 40e-6, "i_cal_dn_a": 30e-6, "i_cal_a": 35e-6,
            "cal_reach_up": 0.97, "cal_reach_dn": 0.02, "c_int_f": 41e-12, "leak_a": -2e-12, "vmid_v": 0.9}
    table = [100e6 + 80e6 * band for band in range(16)]
    params = bench.loop_params(Params, "slow", table, 160e6, 2.0e-12, pump, (0.5, 1.2))
    assert params.corner == "slow"
    assert params.band_hz == tuple(table)
    assert params.kvco_i_hz_per_v == 160e6
    assert params.step_p_s == 2.0e-12
    assert (params.i_up_a, params.i_dn_a) == (104e-9, 103e-9)
    assert (params.i_cal_up_a, params.i_cal_dn_a) == (40e-6, 30e-6)
    assert (params.cal_reach_up, params.cal_reach_dn) == (0.97, 0.02)
    assert (params.c_int_f, params.leak_a, params.vmid_v) == (41e-12, -2e-12, 0.9)
    assert params.window_v == (0.5, 1.2)


def test_pump_decks_settings_and_bias():
    print("model bench: both pump decks run trap, bypass=0, one thread, and the bias feeds every pump")
    sweep_deck, pulse_deck = bench.pump_decks("* header\n", "cells.spice", "pump", (0.5, 1.2), 1.71, [6, 9])
    for deck, prefixes in ((sweep_deck, ["s"]), (pulse_deck, ["r", "h6_", "h9_"])):
        assert re.search(r"^\.options .*method=trap", deck, re.M)
        assert re.search(r"^\.options .*bypass=0", deck, re.M)
        assert "set num_threads=1" in deck
        pumps = re.findall(r"^x(\w+?)pump .* (\w+?)ib_pi \w+ \w+ (\w+ \w+ \w+ \w+) (\w+?)ib_cal hasp_pump_i$",
                           deck, re.M)
        assert [found[0] for found in pumps] == prefixes
        for prefix, feed, _, reference in pumps:
            assert prefix == feed == reference
            assert re.search(rf"^x{prefix}bias vdda vss \S+ \S+ {prefix}ib_pi \S+ \S+ {prefix}ib_cal hasp_bias",
                             deck, re.M)
        assert not re.search(r"^i\S*\s", deck, re.M | re.I)
    bits = {found[0]: found[2] for found in re.findall(
        r"^x(\w+?)pump .* (\w+?)ib_pi \w+ \w+ (\w+ \w+ \w+ \w+) \w+ hasp_pump_i$", pulse_deck, re.M)}
    assert bits == {"r": "vss vss vss vdda", "h6_": "vss vdda vdda vss", "h9_": "vdda vss vss vdda"}
    for mode, _ in bench.SWEEP_MODES:
        assert f"wrdata pump_{mode}.dat into_vint vmid_v" in sweep_deck
    assert sweep_deck.count("dc vsweep 0.7950 0.9150 0.01") == 4
    assert "dc vsweep 0.5000 1.2000 0.02" in sweep_deck
    assert "tran " not in sweep_deck and "dc vsweep" not in pulse_deck
    assert "write pump_pulses.raw v(rvint) i(vh6_m) i(vh9_m)" in pulse_deck


def test_band_levels_of_each_bit():
    print("model bench: band bits, least significant first")
    assert bench.band_levels(0) == "vss vss vss vss"
    assert bench.band_levels(1) == "vdda vss vss vss"
    assert bench.band_levels(12) == "vss vss vdda vdda"
    for bad in (-1, 16):
        with pytest.raises(ValueError):
            bench.band_levels(bad)


# calibration step of every target

def test_split_gains_of_a_bent_curve():
    print("model bench: 10 MHz over 0.175 V above vmid and 5 MHz below give 114.3 and 57.1 MHz/V")
    above, below = bench.split_gains(710e6, 700e6, 695e6, 0.175)
    assert above == pytest.approx(10e6 / 0.175)
    assert below == pytest.approx(5e6 / 0.175)
    with pytest.raises(ValueError):
        bench.split_gains(700e6, 710e6, 695e6, 0.175)
    with pytest.raises(ValueError):
        bench.split_gains(710e6, float("nan"), 695e6, 0.175)


def test_calibration_steps_take_each_direction_its_own_gain():
    print("model bench: up with the gain above vmid, down with the gain below")
    up, down = bench.calibration_steps(20e-6, 10e-6, 40e-12, 156.25e6, 312.5e6)
    assert up == pytest.approx(1.0)
    assert down == pytest.approx(1.0)
    up, down = bench.calibration_steps(20e-6, 20e-6, 40e-12, 312.5e6, 156.25e6)
    assert (up, down) == (pytest.approx(2.0), pytest.approx(1.0))


def test_step_summary_known_answer_in_both_orders():
    print("model bench: least and greatest step and the worst up/down mismatch, in both orders")
    steps = {575: (0.9, 1.0), 800: (1.2, 0.8)}
    for ordered in (steps, dict(reversed(list(steps.items())))):
        summary = bench.step_summary(ordered)
        assert summary["cal_step_min"] == pytest.approx(0.8)
        assert summary["cal_step_min_at"] == "800 down"
        assert summary["cal_step_max"] == pytest.approx(1.2)
        assert summary["cal_step_max_at"] == "800 up"
        assert summary["cal_step_updown"] == pytest.approx(0.5)
        assert summary["cal_step_updown_at"] == 800
    assert bench.step_summary({700: (0.5, 1.0)})["cal_step_updown"] == pytest.approx(0.5)
    assert bench.step_summary({700: (1.0, 0.5)})["cal_step_updown"] == pytest.approx(1.0)


def test_step_summary_refuses_garbled_steps():
    print("model bench: a missing, failed or short step pair fails")
    for bad in ({}, {575: (1.0, float("nan"))}, {575: (1.0, 0.0)}, {575: (1.0,)}, {575: (-1.0, 1.0)}):
        with pytest.raises(ValueError):
            bench.step_summary(bad)


def test_band_pump_keeps_the_swept_capacitance():
    print("model bench: a band's pump figures take its currents and never its own charge over another band's rise")
    pump = {"i_cal_up_a": 1e-6, "i_cal_dn_a": 1.1e-6, "c_int_f": 41e-12,
            "calibration": {6: {"i_cal_up_a": 16e-6, "i_cal_dn_a": 17e-6, "c_int_f": 31e-12},
                            9: {"i_cal_up_a": 23e-6, "i_cal_dn_a": 24e-6, "c_int_f": 44e-12}}}
    for band, (up, down) in ((6, (16e-6, 17e-6)), (9, (23e-6, 24e-6))):
        figures = bench.band_pump(pump, band)
        assert (figures["i_cal_up_a"], figures["i_cal_dn_a"], figures["c_int_f"]) == (up, down, 41e-12)
    with pytest.raises(KeyError):
        bench.band_pump(pump, 12)


def test_code_params_take_each_code_its_own_gain_and_leg():
    print("model bench: each code's Params carry its own Kvco_i and its band's calibration currents")
    pump = {"i_up_a": 104e-9, "i_dn_a": 103e-9, "i_cal_up_a": 1e-6, "i_cal_dn_a": 1e-6, "c_int_f": 41e-12,
            "cal_reach_up": 0.99, "cal_reach_dn": 1.01, "leak_a": -2e-12, "vmid_v": 0.9,
            "calibration": {band: {"i_cal_up_a": band * 2e-6, "i_cal_dn_a": band * 2.1e-6, "c_int_f": band * 5e-12}
                            for band in range(16)}}
    table = [100e6 + 80e6 * band for band in range(16)]
    ends = {name: bench.loop_params(Params, "typical", table, 150e6, step, bench.band_pump(pump, band), (0.5, 1.2))
            for name, step, band in (("575", 2.1e-12, 6), ("800", 1.9e-12, 9))}
    bands = {0: 6, 1: 6, 3: 7, 4: 7, 5: 8, 6: 8, 8: 9, 9: 9}
    kvco = {code: 100e6 + 5e6 * code for code in bands}
    by_code = bench.code_params(ends, kvco, pump, bands)
    assert sorted(by_code) == [0, 1, 3, 4, 5, 6, 8, 9]
    for code, params in by_code.items():
        assert params.c_int_f == 41e-12
        assert params.kvco_i_hz_per_v == kvco[code]
        assert params.i_cal_up_a == pytest.approx(bands[code] * 2e-6)
        assert params.i_cal_dn_a == pytest.approx(bands[code] * 2.1e-6)
        assert params.step_p_s == (2.1e-12 if code <= 5 else 1.9e-12)
        assert (params.cal_reach_up, params.cal_reach_dn) == (0.99, 1.01)
    del kvco[9]
    with pytest.raises(ValueError):
        bench.code_params(ends, kvco, pump, bands)


def test_clock_records_each_run():
    print("model bench: the CPU clock keeps every run")
    clock = bench.Clock()
    with clock("first"):
        sum(range(10000))
    with clock("second"):
        pass
    assert set(clock.runs) == {"first", "second"}
    assert all(value >= 0 for value in clock.runs.values())
    assert clock.total == pytest.approx(sum(clock.runs.values()))


# Tuning curves

def test_bracketing_bands_take_the_bands_either_side_of_each_target():
    table = [100e6 * (band + 1) for band in range(16)]
    assert bench.bracketing_bands(table, [575e6, 800e6]) == [4, 5, 7, 8]
    # a target on a band's frequency is bracketed by that band and the next
    assert bench.bracketing_bands(table, [600e6]) == [5, 6]
    with pytest.raises(ValueError):
        bench.bracketing_bands(table, [50e6])
    with pytest.raises(ValueError):
        bench.bracketing_bands(table, [1700e6])


def test_curve_offsets_stop_at_the_window_ends():
    offsets = bench.curve_offsets(0.855, (0.5, 1.2))
    assert offsets[0] == pytest.approx(-0.355) and offsets[-1] == pytest.approx(0.345)
    assert 0.36 not in offsets and -0.36 not in offsets
    assert [round(value, 3) for value in offsets[1:-1]] == [-0.31, -0.26, -0.18, -0.12, -0.05, 0.05, 0.12,
                                                           0.18, 0.26, 0.31]
    wide = bench.curve_offsets(0.945, (0.5526, 1.3263))
    assert -0.36 in wide and 0.36 in wide and len(wide) == 14
    with pytest.raises(ValueError):
        bench.curve_offsets(1.3, (0.5, 1.2))


def test_tuning_curve_sorts_and_rejects_a_ring_that_slows():
    offsets, frequencies = bench.tuning_curve([(0.1, 810e6), (-0.1, 790e6), (0.0, 800e6)])
    assert offsets == (-0.1, 0.0, 0.1) and frequencies == (790e6, 800e6, 810e6)
    for garbled in ([(0.1, 790e6), (-0.1, 810e6), (0.0, 800e6)], [(0.1, 810e6), (0.0, 800e6), (0.0, 805e6)],
                    [(0.1, float("nan")), (0.0, 800e6), (-0.1, 790e6)]):
        with pytest.raises(ValueError):
            bench.tuning_curve(garbled)
