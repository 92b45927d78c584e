"""Ring bench run sizes"""

import math

import numpy as np
import pytest

import gains
import ring


def sine_run(frequency, step, stop):
    t = np.arange(0.0, stop + step / 2, step)
    ph0 = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t + 0.3)
    return {"time": t, "v(ph0)": ph0, "v(ph4)": 1.8 - ph0}


class StandInBench:
    """Answers ring runs with sines at fixed frequencies, and keeps every deck it was asked for."""

    def __init__(self, frequencies):
        self.frequencies = frequencies
        self.calls = []

    def ring_waves(self, points, name, stop, step, vint_from_vmid, split):
        self.calls.append({"name": name, "points": list(points), "steps": list(step), "stops": list(stop),
                           "modes": list(vint_from_vmid), "split": split})
        return [sine_run(self.frequencies[point], each_step, each_stop)
                for point, each_step, each_stop in zip(points, step, stop)]


# run sizes

def test_plan_of_a_fast_range():
    print("ring runs: 500 MHz to 1 GHz starts split, takes 20 ps steps and stops four 2 ns cycles after 8 ns")
    plan = ring.run_plan(500e6, 1e9)
    assert plan.step == pytest.approx(20e-12)
    assert plan.stop == pytest.approx(16e-9)
    assert plan.settle == pytest.approx(8e-9)
    assert plan.split == pytest.approx(0.05)


def test_plan_of_a_slow_range():
    print("ring runs: 60 to 80 MHz starts low-high, takes 100 steps a cycle at 80 MHz and settles 15 ns")
    plan = ring.run_plan(60e6, 80e6)
    assert plan.step == pytest.approx(125e-12)
    assert plan.stop == pytest.approx(81.7e-9)
    assert plan.settle == pytest.approx(15e-9)
    assert plan.split is None


def test_settle_follows_the_ring_speed():
    print("ring runs: a ring twice as fast settles 6 ns, one half as fast 15 ns, and slow runs keep 15 ns")
    assert ring.run_plan(500e6, 1e9, speed=1.25).settle == pytest.approx(6.4e-9)
    assert ring.run_plan(500e6, 1e9, speed=0.8).settle == pytest.approx(10e-9)
    assert ring.run_plan(500e6, 1e9, speed=2.0).settle == pytest.approx(6e-9)
    assert ring.run_plan(500e6, 1e9, speed=0.5).settle == pytest.approx(15e-9)
    assert ring.run_plan(500e6, 1e9, speed=2.0).stop == pytest.approx(14e-9)
    assert ring.run_plan(60e6, 80e6, speed=2.0).settle == pytest.approx(15e-9)


def test_plan_rounds_toward_more_steps_and_cycles():
    print("ring runs: rounding keeps 100 steps a cycle or 20 ps, and four cycles after the settle")
    for lowest, highest in ((58.7e6, 91.3e6), (317e6, 421e6), (917e6, 1213e6), (67.5e6 / 1.15, 161.3e6 * 1.15)):
        plan = ring.run_plan(lowest, highest)
        steps = 1 / (plan.step * highest)
        assert steps >= ring.STEPS_PER_CYCLE or plan.step == pytest.approx(ring.SHORTEST_STEP)
        assert plan.step >= ring.SHORTEST_STEP
        assert ring.CYCLES <= (plan.stop - plan.settle) * lowest < ring.CYCLES * 1.01
        assert float(f"{plan.step:.4g}") == plan.step and float(f"{plan.stop:.4g}") == plan.stop


def test_plan_refuses_a_bad_range():
    print("ring runs: an upside-down, zero, missing or garbled range or speed fails")
    for lowest, highest in ((1e9, 500e6), (0.0, 1e9), (-1e6, 1e9), (float("nan"), 1e9), (500e6, None), ("1e9", 2e9)):
        with pytest.raises(ValueError):
            ring.run_plan(lowest, highest)
    for speed in (0.0, -1.0, float("inf"), None):
        with pytest.raises(ValueError):
            ring.run_plan(500e6, 1e9, speed)


def test_significant_digits_up_and_down():
    print("ring runs: three significant digits, up and down")
    assert ring.significant(1.5886e-11, 3, up=False) == pytest.approx(1.58e-11)
    assert ring.significant(1.5886e-11, 3, up=True) == pytest.approx(1.59e-11)
    assert ring.significant(2.0e-8, 3, up=True) == pytest.approx(2.0e-8)
    with pytest.raises(ValueError):
        ring.significant(0.0, 3, up=True)


def test_planned_range_either_way():
    print("ring runs: a run is planned 15 % either way of its expected frequency")
    assert ring.planned_range(100e6) == pytest.approx((100e6 / 1.15, 115e6))
    with pytest.raises(ValueError):
        ring.planned_range(float("inf"))


# expected table

ENDS_MHZ = (ring.EXPECTED_LOW_MHZ[0], ring.EXPECTED_HIGH_MHZ[-1])


def test_expected_table_at_its_own_ends():
    print("ring runs: the table scaled to its own ends is itself")
    ends_hz = (ENDS_MHZ[0] * 1e6, ENDS_MHZ[1] * 1e6)
    assert ring.expected(ring.EXPECTED_LOW_MHZ, ENDS_MHZ, ends_hz) == pytest.approx(
        [value * 1e6 for value in ring.EXPECTED_LOW_MHZ])
    assert ring.expected(ring.EXPECTED_VMID_MHZ, ENDS_MHZ, ends_hz) == pytest.approx(
        [value * 1e6 for value in ring.EXPECTED_VMID_MHZ])


def test_expected_table_follows_the_measured_ends():
    print("ring runs: doubled ends double every band, and a wider span stretches the table in log")
    first, last = ENDS_MHZ
    low = ring.expected(ring.EXPECTED_LOW_MHZ, ENDS_MHZ, (2 * first * 1e6, 2 * last * 1e6))
    assert low[7] == pytest.approx(2 * ring.EXPECTED_LOW_MHZ[7] * 1e6)
    high = ring.expected(ring.EXPECTED_HIGH_MHZ, ENDS_MHZ, (first * 1e6, 4 * last * 1e6))
    assert high[-1] == pytest.approx(4 * last * 1e6)
    position = math.log(ring.EXPECTED_HIGH_MHZ[6] / first) / math.log(last / first)
    assert high[6] == pytest.approx(first * 1e6 * (4 * last / first) ** position)


def test_expected_table_refuses_falling_or_missing_ends():
    print("ring runs: ends that do not rise, or are not numbers, fail")
    for ends_hz in ((1e9, 60e6), (60e6, 60e6), (0.0, 1e9), (60e6, float("nan"))):
        with pytest.raises(ValueError):
            ring.expected(ring.EXPECTED_LOW_MHZ, ENDS_MHZ, ends_hz)
    with pytest.raises(ValueError):
        ring.expected(ring.EXPECTED_LOW_MHZ, (1144.5, 67.5), (60e6, 1e9))


def test_tables_rise_with_the_band_and_the_window():
    print("ring runs: the expected tables rise with the band, and vmid lies inside the window")
    for table in (ring.EXPECTED_LOW_MHZ, ring.EXPECTED_HIGH_MHZ, ring.EXPECTED_VMID_MHZ):
        assert len(table) == ring.BANDS
        assert all(later > earlier for earlier, later in zip(table, table[1:]))
    for low, vmid, high in zip(ring.EXPECTED_LOW_MHZ, ring.EXPECTED_VMID_MHZ, ring.EXPECTED_HIGH_MHZ):
        assert low < vmid < high


# rough frequency

def test_rough_frequency_of_a_sine():
    print("ring runs: a rough frequency over the whole run")
    data = sine_run(300e6, 10e-12, 30e-9)
    assert ring.rough_frequency(data["time"], data["v(ph0)"], data["v(ph4)"]) == pytest.approx(300e6, rel=1e-4)
    data = sine_run(300e6, 10e-12, 30e-9)
    assert ring.rough_frequency(data["time"], data["v(ph4)"], data["v(ph0)"]) == pytest.approx(300e6, rel=1e-4)


def test_rough_frequency_of_a_stopped_ring_fails():
    print("ring runs: a stopped ring has no rough frequency")
    t = np.linspace(0.0, 30e-9, 3001)
    with pytest.raises(ValueError):
        ring.rough_frequency(t, np.full_like(t, 1.8), np.zeros_like(t))


# settling

def stepped_run(first, second, switch, step, stop):
    """Return a ring run at `first` Hz up to `switch` seconds and at `second` Hz after it."""
    t = np.arange(0.0, stop + step / 2, step)
    phase = 2 * np.pi * np.where(t < switch, first * t, first * switch + second * (t - switch))
    ph0 = 0.9 - 0.9 * np.cos(phase)
    return {"time": t, "v(ph0)": ph0, "v(ph4)": 1.8 - ph0}


def test_drift_of_a_stepped_ring_in_both_orders():
    print("ring runs: a ring that steps 1 % up or down between the halves of its cycles drifts by that")
    for first, second in ((400e6, 404e6), (404e6, 400e6)):
        switch = 10.25 / first
        data = stepped_run(first, second, switch, 1e-12, switch + 4.5 / second)
        value = ring.drift(data["time"], data["v(ph0)"], data["v(ph4)"], 6 / first)
        assert value == pytest.approx(second / first - 1, abs=1e-4)


def test_drift_of_a_steady_ring_is_nil():
    print("ring runs: a steady ring does not drift")
    data = sine_run(500e6, 10e-12, 30e-9)
    assert abs(ring.drift(data["time"], data["v(ph0)"], data["v(ph4)"], 10e-9)) < 1e-5


def test_drift_needs_three_edges():
    print("ring runs: a run with too few edges after its settle has no drift")
    data = sine_run(100e6, 10e-12, 30e-9)
    with pytest.raises(ValueError):
        ring.drift(data["time"], data["v(ph0)"], data["v(ph4)"], 15e-9)


def test_a_settling_run_runs_again_from_the_low_high_start():
    print("ring runs: a split-start run still settling runs again from the low-high start, which is not checked")

    class Settling(StandInBench):
        def ring_waves(self, points, name, stop, step, vint_from_vmid, split):
            runs = super().ring_waves(points, name, stop, step, vint_from_vmid, split)
            if split is not None:
                plan = ring.run_plan(*ring.planned_range(500e6))
                runs[0] = stepped_run(490e6, 500e6, plan.settle + 2.5 / 490e6, step[0], stop[0])
            return runs

    bench = Settling({(5, 0, 0): 500e6})
    found = ring.run_planned(bench, [(5, 0, 0)], [ring.planned_range(500e6)], "bands", ["five"], True)
    assert found == pytest.approx([500e6], rel=1e-4)
    assert [(call["name"], call["split"]) for call in bench.calls] == [("bands", ring.SPLIT), ("bands_again_low", None)]
    assert bench.calls[1]["stops"][0] == pytest.approx(ring.run_plan(*ring.planned_range(500e6), 1.0, True).stop)


# planned runs

def test_runs_inside_their_plans_run_once():
    print("ring runs: runs inside their plans are measured once, slow and fast starts in decks of their own")
    bench = StandInBench({(3, 0.5, 0): 400e6, (9, 1.2, 0): 800e6, (0, 0.5, 0): 70e6})
    points = [(3, 0.5, 0), (9, 1.2, 0), (0, 0.5, 0)]
    ranges = [ring.planned_range(380e6), ring.planned_range(820e6), ring.planned_range(68e6)]
    found = ring.run_planned(bench, points, ranges, "bands", ["three", "nine", "zero"], [False, True, False])
    assert found == pytest.approx([400e6, 800e6, 70e6], rel=1e-4)
    assert [call["name"] for call in bench.calls] == ["bands", "bands_low"]
    fast, slow = bench.calls
    assert fast["points"] == points[:2] and fast["split"] == ring.SPLIT and fast["modes"] == [False, True]
    assert slow["points"] == points[2:] and slow["split"] is None
    assert fast["steps"][1] == pytest.approx(ring.run_plan(*ranges[1]).step)
    assert slow["stops"][0] == pytest.approx(ring.run_plan(*ranges[2]).stop)


def test_a_run_outside_its_plan_runs_again():
    print("ring runs: a ring faster or slower than planned runs again about its own frequency")
    for actual in (600e6, 330e6):
        bench = StandInBench({(5, 0.5, 0): actual, (6, 0.5, 0): 500e6})
        points = [(5, 0.5, 0), (6, 0.5, 0)]
        ranges = [ring.planned_range(450e6), ring.planned_range(500e6)]
        found = ring.run_planned(bench, points, ranges, "bands", ["five", "six"])
        assert found == pytest.approx([actual, 500e6], rel=1e-3)
        assert [call["name"] for call in bench.calls] == ["bands", "bands_again"]
        again = bench.calls[1]
        assert again["points"] == [(5, 0.5, 0)]
        plan = ring.run_plan(*ring.planned_range(actual))
        assert again["steps"][0] == pytest.approx(plan.step, rel=0.02)
        assert (again["stops"][0] - plan.settle) * actual >= ring.CYCLES


def test_a_second_miss_fails():
    print("ring runs: a run outside its second plan fails the bench")

    class Drifting(StandInBench):
        def ring_waves(self, points, name, stop, step, vint_from_vmid, split):
            self.frequencies = {key: value * 2 for key, value in self.frequencies.items()}
            return super().ring_waves(points, name, stop, step, vint_from_vmid, split)

    bench = Drifting({(5, 0.5, 0): 300e6})
    with pytest.raises(RuntimeError):
        ring.run_planned(bench, [(5, 0.5, 0)], [ring.planned_range(400e6)], "bands", ["five"])


def test_a_stopped_ring_fails():
    print("ring runs: a ring with no edges fails")

    class Stopped(StandInBench):
        def ring_waves(self, points, name, stop, step, vint_from_vmid, split):
            runs = super().ring_waves(points, name, stop, step, vint_from_vmid, split)
            for data in runs:
                data["v(ph0)"] = np.full_like(data["time"], 1.8)
                data["v(ph4)"] = np.zeros_like(data["time"])
            return runs

    with pytest.raises(ValueError):
        ring.run_planned(Stopped({(5, 0.5, 0): 400e6}), [(5, 0.5, 0)], [ring.planned_range(400e6)], "bands", ["five"])


# deck

HEADER = ".temp 27\n.param vdd=1.8\n"


def tran_lines(deck):
    return [line.split() for line in deck.splitlines() if line.startswith("tran ")]


def test_deck_takes_a_step_and_stop_a_point():
    print("ring runs: each run of the deck has its own step, stop, band code and vint reference")
    deck = gains.ring_deck(HEADER, "cells.spice", [(5, 0.5, 0), (10, 0, 0.04)], "bands",
                           stop=[23e-9, 112.8e-9], vint_from_vmid=[False, True], step=[15.8e-12, 269e-12])
    assert tran_lines(deck) == [["tran", "1.58e-11", "2.3e-08", "0", "1.58e-11"],
                                ["tran", "2.69e-10", "1.128e-07", "0", "2.69e-10"]]
    first, second = deck.split("write bands_point0.raw")
    assert "alter vb0 dc = 1.8\nalter vb1 dc = 0\nalter vb2 dc = 1.8\nalter vb3 dc = 0\n" in first
    assert "alter eint gain = 0\nalter vdint dc = 0.5\n" in first
    assert "alter vb0 dc = 0\nalter vb1 dc = 1.8\nalter vb2 dc = 0\nalter vb3 dc = 1.8\n" in second
    assert "alter eint gain = 1\nalter vdint dc = 0\nalter vdprop dc = 0.04\n" in second
    assert "reset" not in deck


def test_deck_keeps_one_step_and_stop_for_every_run():
    print("ring runs: without sizes the deck keeps the 20 ps step, the one stop, Sparse and the low-high start")
    deck = gains.ring_deck(HEADER, "cells.spice", [(4, 0, 0), (7, 0, 0)], "probe")
    assert tran_lines(deck) == [["tran", "2e-11", "5e-08", "0", "2e-11"]] * 2
    assert deck.count("alter eint gain = 1\n") == 2
    assert ".ic v(ph0)=0 v(ph4)={vdd}\n" in deck
    assert "klu" not in deck


def test_deck_takes_the_split_start():
    print("ring runs: a split start sets ph0 and ph4 either side of half the supply, still on Sparse")
    deck = gains.ring_deck(HEADER, "cells.spice", [(4, 0, 0)], "bands", split=0.05)
    assert ".ic v(ph0)={vdd/2-0.05} v(ph4)={vdd/2+0.05}\n" in deck
    assert "klu" not in deck.lower()
    for split in (0.0, -0.05, 0.9, "0.05"):
        with pytest.raises(ValueError):
            gains.ring_deck(HEADER, "cells.spice", [(4, 0, 0)], "bands", split=split)


def test_deck_refuses_garbled_runs():
    print("ring runs: mismatched sizes, a bad band, a step past its stop and a header without vdd fail")
    points = [(5, 0.5, 0), (6, 0.5, 0)]
    bad = [dict(stop=[20e-9]), dict(step=[10e-12, 0.0]), dict(vint_from_vmid=[True]),
           dict(stop=30e-12, step=40e-12), dict(stop=[20e-9, float("nan")])]
    for options in bad:
        with pytest.raises(ValueError):
            gains.ring_deck(HEADER, "cells.spice", points, "bands", **options)
    for band in (16, -1, 2.5):
        with pytest.raises(ValueError):
            gains.ring_deck(HEADER, "cells.spice", [(band, 0, 0)], "bands")
    with pytest.raises(ValueError):
        gains.ring_deck(".temp 27\n", "cells.spice", points, "bands")


# whole bench

class TableBench(StandInBench):
    """Stands in for gains.Bench with a band table that the bench must print back in order."""

    def __init__(self, *args, **kwargs):
        self.header = ".temp 27\n.param vdd=1.71\n"
        self.netlist = None
        self.folder = None
        self.calls = []

    def ring_waves(self, points, name, stop, step, vint_from_vmid, split):
        self.frequencies = {point: table_frequency(point, mode) for point, mode in zip(points, vint_from_vmid)}
        return super().ring_waves(points, name, stop, step, vint_from_vmid, split)


def table_frequency(point, from_vmid):
    band, level, _ = point
    low, high = 0.8 * ring.EXPECTED_LOW_MHZ[band] * 1e6, 0.8 * ring.EXPECTED_HIGH_MHZ[band] * 1e6
    if from_vmid:
        return (low + high) / 2
    return low if level < 0.85 else high


def test_bench_prints_every_band_end_in_order(monkeypatch, capsys):
    print("ring runs: the bench prints each band's bottom and top and band 15 at vmid from the right runs")
    monkeypatch.setattr(gains, "Bench", TableBench)
    monkeypatch.setattr("sys.argv", ["ring.py"])
    ring.main()
    text = capsys.readouterr().out
    for band in (0, 7, 15):
        low, high = (0.8 * table[band] for table in (ring.EXPECTED_LOW_MHZ, ring.EXPECTED_HIGH_MHZ))
        assert f"# ring: band {band}: {low:.2f} to {high:.2f} MHz" in text
    figures = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    assert float(figures["band0_low_mhz"]) == pytest.approx(0.8 * ring.EXPECTED_LOW_MHZ[0], rel=1e-4)
    assert float(figures["band15_high_mhz"]) == pytest.approx(0.8 * ring.EXPECTED_HIGH_MHZ[-1], rel=1e-4)
    assert float(figures["band15_vmid_mhz"]) == pytest.approx(
        0.4 * (ring.EXPECTED_LOW_MHZ[-1] + ring.EXPECTED_HIGH_MHZ[-1]), rel=1e-4)
    assert float(figures["window_low_v"]) == pytest.approx(0.5)
    assert float(figures["cpu_s"]) >= 0
