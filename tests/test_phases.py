"""Phase spacing measurement tests"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = next(folder for folder in Path(__file__).resolve().parents if (folder / "benches" / "phases.sp").is_file())
DECK = ROOT / "benches" / "phases.sp"
PERIOD = 1.25e-9
DEGREES_PER_PS = 360 / (PERIOD * 1e12)

# use the interpreter settings of the sign-off runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def run_deck(tmp_path, shifts=None, order=range(8), missing=None, period=PERIOD, mismatch=0, header=None):
    """Run the deck's measurement on eight ideal clocks; return its figures or None on failure.

    shifts moves single clocks by seconds, order gives each output's place in the sequence,
    missing names an output held low, and mismatch stands for the sign-off header's switch."""
    shifts = shifts or {}
    sources = []
    for k in range(8):
        if k == missing:
            sources.append(f"vck{k} ck{k} 0 0")
            continue
        delay = 1e-9 + order[k] * period / 8 + shifts.get(k, 0.0)
        sources.append(f"vck{k} ck{k} 0 pulse(0 {{vdd}} {delay:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})")
        sources.append(f"rck{k} ck{k} 0 1k")
    text = DECK.read_text()
    control = text.split(".control", 1)[1]
    csparams = [line for line in text.splitlines() if line.startswith(".csparam")]
    if header is None:
        header = f".param vdd=1.8\n.param MC_MM_SWITCH={mismatch}\n"
    deck = tmp_path / "phases.sp"
    deck.write_text("phase spacing stand-in\n" + header + "\n".join(csparams) + "\n" + "\n".join(sources)
                    + "\n.control" + control)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    print(f"stand-in: shifts {shifts}, order {list(order)}, missing {missing}, "
          f"{1e-6 / period:.1f} MHz, mismatch {mismatch}")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(spacing_error_deg|freq_mhz) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(f"exit {result.returncode}, figures {figures}")
    if result.returncode != 0:
        return None
    return figures


# known answers

def test_even_clocks_have_no_error(tmp_path):
    figures = run_deck(tmp_path)
    assert figures["spacing_error_deg"] < 0.01
    assert figures["freq_mhz"] == pytest.approx(800, rel=1e-4)


def test_one_late_clock_gives_its_shift_in_degrees(tmp_path):
    figures = run_deck(tmp_path, {3: 5e-12})
    assert figures["spacing_error_deg"] == pytest.approx(5 * DEGREES_PER_PS, rel=0.02)


def test_doubled_shift_doubles_the_figure(tmp_path):
    small = run_deck(tmp_path, {6: 4e-12})["spacing_error_deg"]
    large = run_deck(tmp_path, {6: 8e-12})["spacing_error_deg"]
    assert large / small == pytest.approx(2, rel=0.02)


def test_early_clock_counts_as_much_as_a_late_one(tmp_path):
    early = run_deck(tmp_path, {2: -6e-12})["spacing_error_deg"]
    late = run_deck(tmp_path, {2: 6e-12})["spacing_error_deg"]
    assert early == pytest.approx(late, rel=0.02)
    assert early == pytest.approx(6 * DEGREES_PER_PS, rel=0.02)


def test_wrap_from_ck7_to_ck0_is_judged(tmp_path):
    figures = run_deck(tmp_path, {0: 7e-12})
    assert figures["spacing_error_deg"] == pytest.approx(7 * DEGREES_PER_PS, rel=0.02)


@pytest.mark.parametrize("first, second", [(1, 5), (5, 1)])
def test_worst_is_taken_in_either_order(tmp_path, first, second):
    figures = run_deck(tmp_path, {first: 3e-12, second: 9e-12})
    assert figures["spacing_error_deg"] == pytest.approx(9 * DEGREES_PER_PS, rel=0.02)


# failures

def test_missing_clock_fails(tmp_path):
    assert run_deck(tmp_path, missing=4) is None


def test_reversed_phase_order_fails(tmp_path):
    assert run_deck(tmp_path, order=[(8 - k) % 8 for k in range(8)]) is None


def test_swapped_pair_fails(tmp_path):
    order = list(range(8))
    order[2], order[3] = 3, 2
    assert run_deck(tmp_path, order=order) is None


# frequency of the run without mismatch

@pytest.mark.parametrize("mhz", [790, 810])
def test_nominal_within_two_percent_passes(tmp_path, mhz):
    figures = run_deck(tmp_path, period=1e-6 / mhz)
    assert figures["freq_mhz"] == pytest.approx(mhz, rel=1e-4)
    assert figures["spacing_error_deg"] < 0.01


@pytest.mark.parametrize("mhz", [400, 700, 770, 830, 1600])
def test_nominal_off_800_mhz_fails(tmp_path, mhz):
    assert run_deck(tmp_path, period=1e-6 / mhz) is None


@pytest.mark.parametrize("mhz", [740, 860])
def test_mismatch_sample_off_800_mhz_is_judged(tmp_path, mhz):
    figures = run_deck(tmp_path, {4: 5e-12}, period=1e-6 / mhz, mismatch=1)
    assert figures["freq_mhz"] == pytest.approx(mhz, rel=1e-4)
    assert figures["spacing_error_deg"] == pytest.approx(5e-12 * mhz * 1e6 * 360, rel=0.02)


def test_missing_mismatch_switch_fails(tmp_path):
    assert run_deck(tmp_path, header=".param vdd=1.8\n") is None
