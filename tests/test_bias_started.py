"""Bias start-up flag tests"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "blocks" / "bias_start.sp"
STANDIN = ROOT / "tests" / "cases" / "bias_standin.spice"
MODELS = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet"]


def header(temp):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {kit / 'continuous' / name}.spice" for name in MODELS]
    lines += [f".include {kit / 'corners' / 'tt.spice'}", f".temp {temp}", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


def parse_started(log):
    """Return the started flag printed by the deck, failing on an error or a missing or garbled line."""
    if re.search(r"^\s*error", log, re.M | re.I):
        raise ValueError("ngspice reports an error")
    values = re.findall(r"^started\s*=\s*(\S+)", log, re.M)
    if len(values) != 1:
        raise ValueError(f"expected one started line, found {len(values)}")
    value = float(values[0])
    if value not in (0.0, 1.0):
        raise ValueError(f"started is {values[0]}")
    return int(value)


def run_deck(folder, ring_ua, pp_ua, pi_ua, temp=27, standin=STANDIN):
    """Run the start-up deck on the stand-in and return its log."""
    body = DECK.read_text().split("\n", 1)[1]
    text = (f"bias start-up on a stand-in\n{header(temp)}"
            f".param ring_ua={ring_ua} pp_ua={pp_ua} pi_ua={pi_ua}\n.include {standin}\n{body}")
    (folder / "run.sp").write_text(text)
    print(f"running the start-up deck: ring {ring_ua} uA, pp {pp_ua} uA, pi {pi_ua} uA at {temp} C")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    return result.stdout + result.stderr


def started(folder, *args, **kw):
    return parse_started(run_deck(folder, *args, **kw))


def verdict(folder, *args, **kw):
    """Return 1 only for a clean run that prints started = 1, because signoff voids a run with an error."""
    try:
        return started(folder, *args, **kw)
    except ValueError as error:
        print(f"run judged failed: {error}")
        return 0


# nominal and near the 20 % bounds

def test_nominal_currents_pass(tmp_path):
    assert started(tmp_path, 20, 10, 10) == 1


@pytest.mark.parametrize("ring, pp, pi", [(16.4, 8.2, 11.8), (23.6, 11.8, 8.2)])
def test_currents_within_bounds_pass(tmp_path, ring, pp, pi):
    assert started(tmp_path, ring, pp, pi) == 1


# each output low or high in turn

@pytest.mark.parametrize("ring, pp, pi", [
    (15.6, 10, 10), (10, 10, 10), (20, 7.8, 10), (20, 5, 10), (20, 10, 7.8), (20, 10, 5),
    (24.4, 10, 10), (20, 12.2, 10), (20, 10, 12.2), (40, 20, 20)])
def test_an_output_out_of_bounds_fails(tmp_path, ring, pp, pi):
    assert verdict(tmp_path, ring, pp, pi) == 0


@pytest.mark.parametrize("pp, pi", [(7.5, 12.5), (12.5, 7.5)])
def test_unequal_pump_outputs_fail_in_both_orders(tmp_path, pp, pi):
    assert verdict(tmp_path, 20, pp, pi) == 0


# the ring's nominal follows temperature

def test_ring_nominal_falls_with_temperature(tmp_path):
    assert started(tmp_path, 17, 10, 10, temp=27) == 1
    assert verdict(tmp_path, 17, 10, 10, temp=-40) == 0
    assert verdict(tmp_path, 22.5, 10, 10, temp=105) == 0


# missing, reversed or garbled outputs

@pytest.mark.parametrize("ring, pp, pi", [(0, 10, 10), (20, 0, 10), (20, 10, 0), (20, -10, 10)])
def test_missing_or_reversed_output_fails(tmp_path, ring, pp, pi):
    assert verdict(tmp_path, ring, pp, pi) == 0


def test_stand_in_without_an_output_port_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    text = STANDIN.read_text().replace("ib_pi vmid vpref ib_cal\n", "vmid vpref ib_cal\n", 1)
    broken.write_text(re.sub(r"^bpi .*\n", "", text, flags=re.M))
    with pytest.raises(ValueError):
        started(tmp_path, 20, 10, 10, standin=broken)


@pytest.mark.parametrize("log", ["", "started = 1\nstarted = 1\n", "started = nan\n", "started = 0.5\n",
                                 "Error: measure i_pp failed\nstarted = 1\n"])
def test_garbled_log_is_rejected(log):
    with pytest.raises(ValueError):
        parse_started(log)
