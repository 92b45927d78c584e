"""Reference-loss count tests"""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "refloss.sp"
STANDIN = ROOT / "tests" / "cases" / "refloss_standin.sp"

PERIOD = 40e-9
TOLERANCE = 0.005

# use the interpreter settings of the sign-off runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

BASE = {"t_lost": 200e-9, "t_up": 210e-9, "t_dn": 260e-9, "rest": 0, "tau_p": 4e-9, "tau_i": 2e-9,
        "ip": 10e-6, "ii": 100e-9, "polarity": 1, "ref_on": 1, "lost_stuck": 0, "dip_at": 0, "dip_width": 0}


def run_deck(tmp_path, **changes):
    values = {**BASE, **changes}

    # insert the case and the stand-ins after the title
    title, body = DECK.read_text().split("\n", 1)
    params = " ".join(f"{name}={value:g}" for name, value in values.items())
    deck = tmp_path / "refloss.sp"
    deck.write_text(f"{title}\n.param vdd=1.8\n.param {params}\n.include {STANDIN}\n{body}")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    print(f"refloss stand-in: {params}")

    # run the deck and collect its figures
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(up_periods|dn_periods) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(f"refloss stand-in: exit {result.returncode}, figures {figures}")
    return result, figures


def expected_periods(values, cut):
    # take the last of ref_lost rising, its dip ending and the slower pump falling to 1 %
    pumps = values[cut] + max(values["tau_p"], values["tau_i"]) * math.log(100)
    return max(values["t_lost"], values["dip_at"] + values["dip_width"], pumps) / PERIOD


# known answers

KNOWN = {
    "pump_p last, up cut first": {},
    "pump_p last, down cut first": {"t_up": 260e-9, "t_dn": 210e-9},
    "pump_i last": {"tau_p": 2e-9, "tau_i": 5e-9},
    "ref_lost last": {"t_lost": 300e-9, "t_up": 285e-9, "t_dn": 285e-9, "tau_p": 2e-9, "tau_i": 2e-9},
    "ref_lost dips after the up pumps settle": {"dip_at": 250e-9, "dip_width": 10e-9},
}


@pytest.mark.parametrize("case", KNOWN)
def test_count_matches_known_delay(case, tmp_path):
    values = {**BASE, **KNOWN[case]}
    result, figures = run_deck(tmp_path, **KNOWN[case])
    assert result.returncode == 0, result.stdout[-2000:]
    for figure, cut in (("up_periods", "t_up"), ("dn_periods", "t_dn")):
        expected = expected_periods(values, cut)
        print(f"{case}: {figure} {figures.get(figure)} against {expected:.4f}")
        assert figure in figures, result.stdout[-2000:]
        assert figures[figure] == pytest.approx(expected, abs=TOLERANCE)


# failures

FAILING = {
    "pumps never cut": ({"t_up": 1, "t_dn": 1}, "not settled by the end of the run"),
    "pumps left at 2 %": ({"rest": 0.02}, "not settled by the end of the run"),
    "ref_lost never rises": ({"t_lost": 1}, "ref_lost never rose"),
    "ref_lost high from the start": ({"lost_stuck": 1}, "ref_lost set at the start"),
    "pump currents reversed": ({"polarity": -1}, "an on current has the wrong sign"),
    "no integral pump current": ({"ii": 0}, "an on current is below 1 nA"),
}


@pytest.mark.parametrize("case", FAILING)
def test_broken_case_gives_no_figure(case, tmp_path):
    changes, reason = FAILING[case]
    result, figures = run_deck(tmp_path, **changes)
    assert figures == {}, f"{case} printed {figures}"
    assert result.stdout.count("refloss: no figure for this case") == 2
    assert reason in result.stdout


def test_missing_reference_stops_the_deck(tmp_path):
    result, figures = run_deck(tmp_path, ref_on=0)
    assert figures == {}
    assert result.returncode != 0
    assert "refloss: no reference edge" in result.stdout
