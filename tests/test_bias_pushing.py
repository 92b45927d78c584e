"""Pushing bench measurement tests"""

import re
import subprocess
from pathlib import Path

import pytest

from test_bias_started import header

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pushing.sp"
STANDIN = ROOT / "tests" / "cases" / "pushing_standin.spice"


def run_deck(folder, f0_mhz, k_mhz_per_v):
    """Run the pushing deck on the stand-ins and return its log."""
    body = DECK.read_text().split("\n", 1)[1]
    text = (f"pushing on stand-ins\n{header(27)}"
            f".param f0_mhz={f0_mhz} k_mhz_per_v={k_mhz_per_v}\n.include {STANDIN}\n{body}")
    (folder / "run.sp").write_text(text)
    print(f"running the pushing deck: {f0_mhz} MHz, {k_mhz_per_v} MHz/V")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    return result.stdout + result.stderr


def figure(log, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(values) != 1:
        raise ValueError(f"expected one {name} line, found {len(values)}")
    return float(values[0])


@pytest.mark.parametrize("k", [15, -30])
def test_pushing_is_the_frequency_change_per_volt(tmp_path, k):
    log = run_deck(tmp_path, 800, k)
    assert figure(log, "step_mv") == pytest.approx(10, abs=0.01)
    assert figure(log, "f_mhz") == pytest.approx(800, rel=1e-5)
    assert figure(log, "pushing_mhz_per_v") == pytest.approx(k, abs=0.5)
    assert figure(log, "middle_mhz_per_v") == pytest.approx(k, abs=0.5)


def test_stopped_ring_gives_no_figure(tmp_path):
    log = run_deck(tmp_path, 0, 15)
    with pytest.raises(ValueError):
        figure(log, "pushing_mhz_per_v")


def test_ring_stopped_by_the_step_gives_no_figure(tmp_path):
    log = run_deck(tmp_path, 800, -80000)
    assert "ring edges missing in window 1" in log
    with pytest.raises(ValueError):
        figure(log, "pushing_mhz_per_v")


def test_slow_ring_overruns_the_reference_window(tmp_path):
    log = run_deck(tmp_path, 500, 15)
    assert "window 0 runs past" in log
    with pytest.raises(ValueError):
        figure(log, "pushing_mhz_per_v")
