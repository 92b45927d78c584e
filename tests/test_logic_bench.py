"""Logic bench tests"""

import importlib.util
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(ROOT))

import figures  # noqa: E402
import simulate  # noqa: E402
from model.loop import Params  # noqa: E402


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CASES = Path(__file__).resolve().parent / "cases"
PERIOD_S = 40e-9


def edges(count, start_s=4e-9):
    return [start_s + index * PERIOD_S for index in range(count)]


# time to lock

def test_lock_time_takes_the_last_rise():
    print("logic bench: lock time from the last rise of locked")
    times = edges(40)
    levels = [0] * 10 + [1] * 5 + [0] * 5 + [1] * 20
    samples = list(zip(times, levels))
    assert figures.lock_time(samples, 0.0) == pytest.approx(times[20])
    assert figures.lock_time(samples, 2e-9) == pytest.approx(times[20] - 2e-9)


def test_lock_time_of_a_run_ending_unlocked_is_none():
    print("logic bench: a run that ends unlocked has no lock time")
    times = edges(30)
    levels = [0] * 10 + [1] * 15 + [0] * 5
    assert figures.lock_time(zip(times, levels), 0.0) is None


@pytest.mark.parametrize("samples, start", [
    ([], 0.0),
    ([(8e-9, 0), (4e-9, 1)], 0.0),
    ([(4e-9, 0), (44e-9, 2)], 0.0),
    ([(4e-9, 0), (44e-9, 1)], 10e-9),
    ([(4e-9, 0), (math.nan, 1)], 0.0),
])
def test_lock_time_refuses_garbled_samples(samples, start):
    print("logic bench: garbled lock samples raise")
    with pytest.raises(ValueError):
        figures.lock_time(samples, start)


def test_held_cycles_counts_the_tail():
    print("logic bench: cycles locked at the end of a run")
    assert figures.held_cycles([0, 1, 1, 0, 1, 1, 1]) == 3
    assert figures.held_cycles([1, 1, 0]) == 0
    with pytest.raises(ValueError):
        figures.held_cycles([1, 3])


# relock criterion

def decay(count, initial_s, final_s=0.0, tau=5.0):
    return [final_s + initial_s * math.exp(-index / tau) for index in range(count)]


@pytest.mark.parametrize("initial_s", [600e-12, -600e-12])
@pytest.mark.parametrize("final_s", [0.0, 10e-12])
def test_settle_time_of_a_decay(initial_s, final_s):
    print("logic bench: relock time of an exponential decay, both signs")
    times = edges(100)
    samples = list(zip(times, decay(100, initial_s, final_s)))

    # 600 ps * exp(-n/5) is within 25 ps from n = 16 on
    assert figures.settle_time(samples, 0.0) == pytest.approx(times[16])
    assert figures.settle_time(samples, times[0]) == pytest.approx(16 * PERIOD_S)


def test_settle_time_band_is_25_ps():
    print("logic bench: a 50 ps band settles earlier than 25 ps")
    times = edges(100)
    samples = list(zip(times, decay(100, 600e-12)))

    # 600 ps * exp(-n/5) is within 50 ps from n = 13 on
    assert figures.settle_time(samples, 0.0, band_s=50e-12) == pytest.approx(times[13])


def test_settle_time_of_a_late_excursion():
    print("logic bench: an excursion after settling moves the relock time")
    times = edges(100)
    errors = decay(100, 600e-12)
    errors[40] = -30e-12
    assert figures.settle_time(zip(times, errors), 0.0) == pytest.approx(times[41])


def test_settle_time_of_a_wide_limit_cycle_is_none():
    print("logic bench: a phase that swings 80 ps never settles")
    times = edges(100)
    errors = [40e-12 if index % 2 else -40e-12 for index in range(100)]
    assert figures.settle_time(zip(times, errors), 0.0) is None


def test_settle_time_needs_a_settled_stretch():
    print("logic bench: settling in the last few samples is not settled")
    times = edges(40)
    errors = [300e-12] * 30 + [0.0] * 10
    assert figures.settle_time(zip(times, errors), 0.0) is None


@pytest.mark.parametrize("errors", [
    [0.0] * 10,
    [0.0] * 20 + [math.nan] + [0.0] * 20,
])
def test_settle_time_refuses_garbled_errors(errors):
    print("logic bench: short or garbled phase errors raise")
    with pytest.raises(ValueError):
        figures.settle_time(zip(edges(len(errors)), errors), 0.0)


# worst of several runs

def test_worst_in_both_orders():
    print("logic bench: the worst of several times, in both orders")
    assert figures.worst([21.4, 26.9, 18.0]) == 26.9
    assert figures.worst([26.9, 21.4, 18.0]) == 26.9
    assert figures.worst([18.0, 21.4, 26.9]) == 26.9
    assert figures.worst([math.inf, 0.5]) == math.inf
    assert figures.worst([0.5, math.inf]) == math.inf


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [None, 1.0], [-0.2, 1.0]])
def test_worst_refuses_garbled_values(values):
    print("logic bench: garbled times raise")
    with pytest.raises(ValueError):
        figures.worst(values)


# frequency check

def test_target_frequency_and_wrong_m():
    print("logic bench: the right M and sign from the final frequency")
    assert figures.target_hz(0) == 575e6
    assert figures.target_hz(9) == 800e6
    assert figures.on_target(650.2e6, 3)
    assert not figures.on_target(775e6, 3)
    assert not figures.on_target(652e6, 3)
    with pytest.raises(ValueError):
        figures.target_hz(7)
    with pytest.raises(ValueError):
        figures.target_hz(16)


def test_mean_frequency_of_the_last_cycles():
    print("logic bench: mean of the last 32 ring frequencies")
    values = [700e6] * 10 + [650e6, 650.1e6] * 16
    assert figures.mean_frequency(values) == pytest.approx(650.05e6)
    with pytest.raises(ValueError):
        figures.mean_frequency([650e6] * 31)
    with pytest.raises(ValueError):
        figures.mean_frequency([650e6] * 31 + [math.nan])


# case verdicts

def test_result_round_trip():
    print("logic bench: a case result reads back as written")
    text = figures.format_result("relock", "fail", "relock in 1.31 us;\n pump_i left x1", {"relock_us": 1.31})
    case, verdict, reason, values = figures.parse_result(text)
    assert (case, verdict, reason) == ("relock", "fail", "relock in 1.31 us; pump_i left x1")
    assert values == {"relock_us": 1.31}
    with pytest.raises(ValueError):
        figures.format_result("relock", "maybe")


def test_stored_results_parse():
    print("logic bench: stored passing and failing results")
    case, verdict, reason, values = figures.parse_result((CASES / "logic_result_pass.txt").read_text())
    assert (case, verdict, reason) == ("cold", "pass", "")
    assert values == {"lock_us": 21.4, "frequency_mhz": 650.001, "right": 1.0}
    case, verdict, reason, values = figures.parse_result((CASES / "logic_result_fail.txt").read_text())
    assert verdict == "fail" and reason.startswith("relock in 1.310 us")


@pytest.mark.parametrize("name", [
    "logic_result_fail_silent.txt",
    "logic_result_garbled_line.txt",
    "logic_result_garbled_verdict.txt",
    "logic_result_garbled_number.txt",
    "logic_result_no_verdict.txt",
    "logic_result_repeated.txt",
])
def test_garbled_results_raise(name):
    print(f"logic bench: {name} is refused")
    with pytest.raises(ValueError):
        figures.parse_result((CASES / name).read_text())


def test_empty_result_raises():
    print("logic bench: an empty result is refused")
    with pytest.raises(ValueError):
        figures.parse_result("")


# case settings

def test_gain_cases_set_the_true_gain():
    print("logic bench: TUNING_GAIN of 1.0 is 0.85 and 1.15 of the model's true gain")
    logic = load_bench()

    params = Params.typical()
    for ratio in (0.85, 1.15):
        changed = logic.gain_params(params, ratio)

        # ring step of one reference cycle of calibration current, against one 128-cycle count
        for current in (changed.i_cal_up_a, changed.i_cal_dn_a):
            step_hz = current * 40e-9 / changed.c_int_f * changed.kvco_i_hz_per_v
            true_gain = 3.125e6 / step_hz
            assert 1.0 / true_gain == pytest.approx(ratio, rel=1e-9)


def test_step_params_set_up_and_down_apart():
    print("logic bench: calibration steps of 1.25 up and 1.14 down, and the other way round")
    logic = load_bench()

    params = Params.typical()
    for up_counts, down_counts in ((1.25, 1.14), (1.14, 1.25)):
        changed = logic.step_params(params, up_counts, down_counts)
        for current, counts in ((changed.i_cal_up_a, up_counts), (changed.i_cal_dn_a, down_counts)):
            step_hz = current * 40e-9 / changed.c_int_f * changed.kvco_i_hz_per_v
            assert step_hz / 3.125e6 == pytest.approx(counts, rel=1e-9)
    # 20 uA for one cycle moves the typical ring by 3 MHz, 0.96 counts
    same = logic.step_params(params, 0.4)
    assert same.i_cal_up_a == same.i_cal_dn_a == pytest.approx(0.4 * 20e-6 / 0.96, rel=1e-9)


def test_step_cases_span_the_spread():
    print("logic bench: steps from 0.2 to 2.8 counts a cycle at codes 0 and 9, the ends outside the budget")
    logic = load_bench()

    listed = {label: args for label, _, _, args in logic.cases(Params.typical())}
    for counts in (0.2, 0.27, 0.4, 0.6, 1.0, 1.25, 1.6, 2.0, 2.45, 2.8):
        for code in (0, 9):
            args = listed[f"step_{counts}_k{code}"]
            assert args["code"] == code
            assert args["budget"] == (counts not in (0.2, 2.8))
    for label, budget in (("step_2.45_from_-12.5_k9", True), ("step_2.45_from_+12.5_k9", True),
                          ("step_2.8_from_+10.3_k9", False)):
        assert listed[label]["budget"] == budget
    assert listed["bounce_start"]["error_counts"] == -6.58
    for error_counts in (8.0, 4.0):
        short = listed[f"step_0.4_from_{error_counts:+g}_at_tuning_0.5_k9"]
        assert (short["error_counts"], short["tuning_gain"], short["up_counts"], short["budget"]) == (error_counts, 8, 0.4,
                                                                                                    False)
    assert {"tuning_gain_0.85", "tuning_gain_1.15", "half_counts_k0", "half_counts_k9"} <= set(listed)


def test_calibration_pulses_count_a_cut_period_as_its_high_time():
    print("logic bench: pulse lengths in cycles, a period cut on its falling edge counting 0.2")
    import cases

    def record(up, down, cut=False):
        return SimpleNamespace(controls=SimpleNamespace(cal_up=up, cal_dn=down), cal_cut=cut)

    records = ([record(0, 0)] + [record(1, 0)] * 3 + [record(1, 0, True), record(0, 0)]
               + [record(0, 1)] * 2 + [record(0, 0)] + [record(0, 1, True)] + [record(1, 0)] * 2)
    assert cases.calibration_pulses(records) == pytest.approx([3.2, -2, -0.2, 2])
    assert cases.calibration_pulses([record(0, 0)] * 4) == []


def test_case_figures_print_lock_and_steps():
    print("logic bench: a case's lock time, steps and gain as printed")
    logic = load_bench()

    figures = {"lock_us": 38.2, "steps": 2.0, "step_1_cycles": -9.0, "step_2_cycles": 5.0, "step_gain": 0.8125,
               "measured": 1.0, "clamped": 0.0}
    assert logic.case_figures(figures) == ", lock 38.20 us, steps (-9, +5) cycles, gain 0.8125 cycles a count (measured)"
    assert logic.case_figures({}) == ""
    doubled = dict(figures, step_gain=2.0, measured=0.0, doubled=1.0)
    assert logic.case_figures(doubled).endswith(", gain 2 cycles a count (TUNING_GAIN, doubled)")
    assert logic.case_figures({"steps": 0.0}) == ", no step"
    with pytest.raises(KeyError):
        logic.case_figures({"steps": 2.0, "step_1_cycles": 3.0})


def test_unreachable_case_is_out_of_reach():
    print("logic bench: no band and vint reach 800 MHz in the unreachable case")
    logic = load_bench()

    changed = logic.unreachable_params(Params.typical())
    assert changed.band_hz[-1] == pytest.approx(600e6)
    assert changed.band_hz[-1] + (1.8 - changed.vmid_v) * changed.kvco_i_hz_per_v < 800e6
    assert len(logic.cases(Params.typical())) >= 12


# one short case on the RTL

def test_register_port_case_runs(tmp_path):
    print("logic bench: the register port case on Icarus")
    runner = simulate.build(tmp_path)
    case, verdict, reason, values = simulate.run_case(
        runner, tmp_path, "register_port", "register_port", Params.typical(),
        {"accesses": 4, "bus_periods_ps": [30_030]})
    assert case == "register_port"
    assert verdict == "pass", reason
    assert values["accesses"] >= 14


def test_counts_read_to_half_a_count(tmp_path):
    print("logic bench: BAND and STEP counts on Icarus within one half-count of the ring's frequency")
    runner = simulate.build(tmp_path)
    case, verdict, reason, values = simulate.run_case(
        runner, tmp_path, "half_counts", "half_counts", Params.typical(), {"code": 9})
    assert verdict == "pass", reason
    assert values["worst_half_counts"] < 1.0
    assert values["odd_readings"] > 0


@pytest.mark.parametrize("label", ["bounce_start", "clamp_0.15_from_-20_at_tuning_1_k9"])
def test_measured_step_cases_run(tmp_path, label):
    print(f"logic bench: {label} on Icarus")
    logic = load_bench()
    listed = {name: (case, params, args) for name, case, params, args in logic.cases(Params.typical())}
    case, params, args = listed[label]
    runner = simulate.build(tmp_path)
    _, verdict, reason, values = simulate.run_case(runner, tmp_path, label, case, params, args)
    assert verdict == "pass", reason
    if label == "bounce_start":
        # -6.58 counts read as -13 half-counts ask for 6.5 cycles, which the pulse cut on the falling edge
        # gives as 6.2; at 1.3 counts a cycle that leaves +1.4 half-counts, inside the hand-over window
        assert (values["steps"], values["step_1_cycles"], values["measured"]) == (1, 6.2, 0)
    else:
        # 8 cycles move the ring by 1.2 counts, too few to measure, so the gain goes to 4 cycles a count;
        # the second step then measures 6.7, which is clamped to 4
        assert values["doubled"] == 1 and values["measured"] == 1 and values["measured_step"] == 2
        assert (values["step_gain"], values["clamped"]) == (4.0, 1)


def test_listed_misses_name_cases_of_the_bench():
    logic = load_bench()
    labels = {name for name, _, _, _ in logic.cases(Params.typical())}
    assert logic.LISTED_MISSES and set(logic.LISTED_MISSES) <= labels


def test_short_steps_double_the_gain(tmp_path):
    print("logic bench: steps too short to measure double TUNING_GAIN of 0.5 twice on Icarus")
    logic = load_bench()
    label = "step_0.4_from_+4_at_tuning_0.5_k9"
    listed = {name: (case, params, args) for name, case, params, args in logic.cases(Params.typical())}
    case, params, args = listed[label]
    runner = simulate.build(tmp_path)
    _, verdict, reason, values = simulate.run_case(runner, tmp_path, label, case, params, args)
    assert verdict == "pass", reason

    # 2 cycles move 0.8 of 4 counts, then 3 cycles at 1.0 and 4 at 2.0 leave 0.4
    pulses = [values[f"step_{index}_cycles"] for index in range(1, int(values["steps"]) + 1)]
    assert pulses == [-2, -3, -4]
    assert (values["step_gain"], values["doubled"], values["measured"], values["clamped"]) == (2.0, 1, 0, 0)


def test_broken_rtl_cannot_run(tmp_path, monkeypatch):
    print("logic bench: RTL that does not compile stops the bench")
    broken = tmp_path / "hasp_ctrl.sv"
    broken.write_text(simulate.RTL.read_text().replace("endmodule", "endmodul", 1))
    monkeypatch.setattr(simulate, "RTL", broken)
    with pytest.raises(simulate.CaseCrash):
        simulate.build(tmp_path / "build")


def test_missing_simulator_cannot_run(tmp_path, monkeypatch):
    print("logic bench: a missing Icarus stops the bench")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(simulate.CaseCrash):
        simulate.build(tmp_path / "build")


def test_unknown_case_crashes(tmp_path):
    print("logic bench: a case that does not exist gives no verdict")
    runner = simulate.build(tmp_path)
    with pytest.raises(simulate.CaseCrash):
        simulate.run_case(runner, tmp_path, "nothing", "nothing", Params.typical())


# figures for the model bench

def test_run_starts_at_typical(tmp_path):
    print("logic bench: cold starts and relocks of the typical model")
    import starts

    values = starts.run_starts({code: Params.typical() for code in starts.START_CODES}, tmp_path)
    assert set(values) == {"coldstart_us", "coldstart_right", "relock_us"}
    assert values["coldstart_right"] == 1
    assert 10.0 < values["coldstart_us"] <= 30.0
    assert 0.1 < values["relock_us"] <= 1.2


def test_run_starts_needs_every_code(tmp_path):
    print("logic bench: cold starts refuse Params that miss a target code")
    import starts

    by_code = {code: Params.typical() for code in starts.START_CODES if code != 6}
    with pytest.raises(ValueError):
        starts.run_starts(by_code, tmp_path)
    with pytest.raises(ValueError):
        starts.run_starts({**by_code, 6: Params.typical(), 7: Params.typical()}, tmp_path)
