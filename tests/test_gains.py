"""Gains bench tests"""

from pathlib import Path

import numpy as np
import pytest

import corner_runs
import gains

CASES = Path(__file__).resolve().parent / "cases"

F_RING = 800e6


# ring frequency

def test_frequency_of_antiphase_sines():
    print("gains: ring frequency of antiphase sines")
    t = np.linspace(0.0, 50e-9, 20001)
    ph0 = 0.9 + 0.9 * np.sin(2 * np.pi * F_RING * t)
    assert gains.ring_frequency(t, ph0, 1.8 - ph0) == pytest.approx(F_RING, rel=1e-6)


def test_frequency_reads_ph0_against_ph4():
    print("gains: swapped phases give the same frequency")
    t = np.linspace(0.0, 50e-9, 20001)
    ph0 = np.sin(2 * np.pi * 575e6 * t)
    assert gains.ring_frequency(t, -ph0, ph0) == pytest.approx(575e6, rel=1e-6)


def test_stopped_ring_is_rejected():
    print("gains: a stopped ring fails")
    t = np.linspace(0.0, 50e-9, 2001)
    with pytest.raises(ValueError):
        gains.ring_frequency(t, np.zeros_like(t), np.ones_like(t))


# band choice

def test_estimate_band_interpolates_between_probes():
    print("gains: band estimate from four probes")
    probes = {band: 200e6 + 60e6 * band for band in (4, 7, 10, 13)}
    assert gains.estimate_band(probes, 800e6) == 10
    assert gains.estimate_band(probes, 575e6) == 6
    assert gains.estimate_band(probes, 100e6) == 0


def test_estimate_band_refuses_a_falling_curve():
    print("gains: a frequency that falls with the band fails")
    with pytest.raises(ValueError):
        gains.estimate_band({2: 900e6, 6: 700e6, 10: 500e6}, 800e6)


def test_nearest_band_in_both_orders():
    print("gains: nearest band, lower and higher neighbour")
    assert gains.nearest_band({6: 790e6, 7: 830e6}, 800e6) == 6
    assert gains.nearest_band({6: 770e6, 7: 810e6}, 800e6) == 7


def test_nearest_band_needs_the_far_neighbour():
    print("gains: a nearest band without its far neighbour fails")
    with pytest.raises(ValueError):
        gains.nearest_band({6: 770e6, 8: 900e6}, 800e6)
    with pytest.raises(ValueError):
        gains.nearest_band({}, 800e6)


# gain and step

def test_gain_known_answer_and_sign():
    print("gains: gain from two steps")
    assert gains.gain(801e6, 799e6, 0.02) == pytest.approx(50e6)
    assert gains.gain(799e6, 801e6, 0.02) == pytest.approx(-50e6)


def test_gain_refuses_a_failed_frequency():
    print("gains: a missing frequency fails")
    with pytest.raises(ValueError):
        gains.gain(float("nan"), 799e6, 0.02)
    with pytest.raises(ValueError):
        gains.gain(801e6, 0.0, 0.02)


def rc_pulse(current=8e-6, resistance=1e3, capacitance=2e-12, width=4e-9, start=20e-9, offset=0.0):
    t = np.linspace(0.0, 140e-9, 28001)
    tau = resistance * capacitance
    rise = np.clip(t - start, 0.0, width)
    v = current * resistance * (1 - np.exp(-rise / tau))
    after = t > start + width
    v[after] = v[after][0] * np.exp(-(t[after] - start - width) / tau)
    return t, v + offset


def test_pulse_area_of_an_rc_pulse():
    print("gains: area of 8 uA for 4 ns into 1 kohm and 2 pF")
    t, v = rc_pulse(offset=0.012)
    area = gains.pulse_area(t, v, gains.UP_WINDOW, gains.BASELINE)
    assert area == pytest.approx(8e-6 * 1e3 * 4e-9, rel=2e-3)


def test_pulse_area_outside_the_run_fails():
    print("gains: a window past the run fails")
    t, v = rc_pulse()
    with pytest.raises(ValueError):
        gains.pulse_area(t[:5000], v[:5000], gains.UP_WINDOW, gains.BASELINE)


def test_step_of_the_design_point():
    print("gains: 50 MHz/V and 32 mV ns at 800 MHz is 2.0 ps")
    assert gains.step_ps(50e6, 32e-12, 800e6) == pytest.approx(2.0)
    assert gains.step_ps(50e6, 32e-12, 400e6) == pytest.approx(4.0)


def test_summary_picks_extremes_in_both_orders():
    print("gains: least and greatest step over targets and pulses")
    frequency = {"575": 575e6, "800": 800e6}
    for first, second in ((36e6, 50e6), (50e6, 36e6)):
        steps, low, high, sign = gains.summarize({"575": first, "800": second}, frequency, 32e-12, -30e-12)
        expected = [first * 32e-12 / 575e6 * 1e12, second * 32e-12 / 800e6 * 1e12,
                    first * 30e-12 / 575e6 * 1e12, second * 30e-12 / 800e6 * 1e12]
        assert low == pytest.approx(min(expected))
        assert high == pytest.approx(max(expected))
        assert sign == 1
        assert steps["step_ps_800"] == pytest.approx(second * 32e-12 / 800e6 * 1e12)


def test_sign_is_zero_for_a_reversed_path():
    print("gains: a negative gain or a reversed pulse clears the sign")
    frequency = {"575": 575e6, "800": 800e6}
    assert gains.summarize({"575": -36e6, "800": 50e6}, frequency, 32e-12, -32e-12)[3] == 0
    assert gains.summarize({"575": 36e6, "800": 50e6}, frequency, -32e-12, 32e-12)[3] == 0


def test_summary_needs_matching_targets():
    print("gains: gains and frequencies of different targets fail")
    with pytest.raises(ValueError):
        gains.summarize({"575": 36e6}, {"800": 800e6}, 32e-12, -32e-12)


# inputs

def test_netlist_without_a_cell_fails():
    print("gains: a netlist that lacks a cell fails")
    text = "".join(f".subckt {cell} a b\nXM1 a b sky130_fd_pr__nfet_01v8\n.ends\n" for cell in gains.CELLS[:-1])
    with pytest.raises(ValueError):
        corner_runs.check_netlist(text, gains.CELLS)
    corner_runs.check_netlist(text + ".subckt hasp_pump_p a b\nXM1 a b sky130_fd_pr__nfet_01v8\n.ends\n", gains.CELLS)


def test_behavioural_view_fails():
    print("gains: a behavioural cell fails")
    text = "".join(f".subckt {cell} a b\nXM1 a b sky130_fd_pr__nfet_01v8\n.ends\n" for cell in gains.CELLS)
    text = text.replace(".subckt hasp_ring a b\n", ".subckt hasp_ring a b\nbfreq f 0 v=1\n")
    with pytest.raises(ValueError):
        corner_runs.check_netlist(text, gains.CELLS)


def test_header_without_a_temperature_fails():
    print("gains: a header without .temp fails")
    with pytest.raises(ValueError):
        corner_runs.corner_header(".param vdd=1.8\n", ".")


def test_garbled_raw_fails(tmp_path):
    print("gains: a garbled or missing raw file fails")
    with pytest.raises(ValueError):
        gains.measure.read_raw(CASES / "gains_garbled_raw.txt")
    with pytest.raises(FileNotFoundError):
        gains.measure.read_raw(tmp_path / "missing.raw")


def test_bias_initial_holds_vmid_and_vpref_of_every_bias():
    print("gains: each hasp_bias instance gets vmid and vpref at half the supply before .control")
    deck = ("* deck\nxa vdda vss a1 a2 a3 amid apref a4 hasp_bias\nxb vdda vss b1 b2 b3 bmid bpref b4 hasp_bias\n"
            "r1 a1 0 1k\n.control\ntran 1n 2n\n.endc\n.end\n")
    text = gains.bias_initial(deck)
    lines = text.splitlines()
    assert lines.index(".ic v(amid)={vdd/2} v(apref)={vdd/2} v(bmid)={vdd/2} v(bpref)={vdd/2}") == 4
    assert lines[5] == ".control"
    assert gains.bias_initial("* deck\nr1 a 0 1k\n.end\n") == "* deck\nr1 a 0 1k\n.end\n"
    inline = gains.bias_initial("* deck\n.subckt s a\nr1 a 0 1k\n.ends\nxa vdda vss a1 a2 a3 m p a4 hasp_bias\n.end\n")
    assert inline.splitlines()[-2:] == [".ic v(m)={vdd/2} v(p)={vdd/2}", ".end"]


def test_bias_initial_refuses_a_garbled_bias():
    print("gains: a bias instance with a port missing, or a deck with no end, fails")
    with pytest.raises(ValueError):
        gains.bias_initial("* deck\nxa vdda vss a1 a2 amid apref a4 hasp_bias\n.end\n")
    with pytest.raises(ValueError):
        gains.bias_initial("* deck\nxa vdda vss a1 a2 a3 amid apref a4 hasp_bias\n")
