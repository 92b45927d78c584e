"""Startpoint bench measurement tests"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "startpoint.sp"
STANDIN = ROOT / "tests" / "cases" / "hasp_standin.spice"


def run_deck(folder, early_mhz, late_mhz, standin=STANDIN):
    """Run the startpoint deck on the stand-in ring and return its log and exit code."""
    body = DECK.read_text().split("\n", 1)[1]
    body = body.replace(".include spice/hasp.spice", f".include {standin}")
    text = (f"startpoint on a stand-in\n.param vdd=1.8\n"
            f".param early_mhz={early_mhz} late_mhz={late_mhz}\n{body}")
    (folder / "run.sp").write_text(text)
    print(f"running the startpoint deck: {early_mhz} MHz early, {late_mhz} MHz late")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    return result.stdout + result.stderr, result.returncode


def figure(log, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(values) != 1:
        raise ValueError(f"expected one {name} line, found {len(values)}")
    return float(values[0])


# known frequencies

@pytest.mark.parametrize("early, late", [(800, 800), (801.6, 800), (798.4, 800), (880, 800), (720, 800)])
def test_error_is_the_early_shift(tmp_path, early, late):
    log, code = run_deck(tmp_path, early, late)
    assert code == 0, log
    assert figure(log, "early_mhz") == pytest.approx(early, rel=2e-5)
    assert figure(log, "settled_mhz") == pytest.approx(late, rel=2e-5)
    expected = 100 * (early / late - 1)
    assert figure(log, "shift_pct") == pytest.approx(expected, abs=2e-3)
    assert figure(log, "error_pct") == pytest.approx(abs(expected), abs=2e-3)


# a stopped ring

def test_stopped_ring_gives_no_figure(tmp_path):
    log, code = run_deck(tmp_path, 0, 0)
    assert code != 0 or "error_pct" not in log
    with pytest.raises(ValueError):
        figure(log, "error_pct")


def test_ring_too_slow_for_the_settled_window_gives_no_figure(tmp_path):
    log, code = run_deck(tmp_path, 500, 500)
    with pytest.raises(ValueError):
        figure(log, "error_pct")
