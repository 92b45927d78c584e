"""Ring filter settling tests of the bias bench"""

import math
import re

import numpy as np
import pytest

from test_bias_started import DECK, STANDIN, run_deck

# supply through 90 % of vdd on the deck's ramp, 0 V at 100 ns to vdd at 1.1 us
RISE = 1.0e-6
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def parse_settle(log):
    """Return filter_settle_us from the deck's log, failing on an error or a missing or garbled line."""
    if re.search(r"^\s*error", log, re.M | re.I):
        raise ValueError("ngspice reports an error")
    values = re.findall(r"^filter_settle_us\s*=\s*(\S+)", log, re.M)
    if len(values) != 1:
        raise ValueError(f"expected one filter_settle_us line, found {len(values)}")
    value = float(values[0])
    if not math.isfinite(value):
        raise ValueError(f"filter_settle_us is {values[0]}")
    return value


def settle(folder, deck=None, standin=STANDIN, **line):
    """Run the deck on the stand-ins at nominal currents and return its log."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    print(f"filtered line {line}")
    return run_deck(folder, 20, 10, 10, line=line, deck=deck, standin=standin)


def expected_us(start, tau, period=1.0):
    """Last time the stand-in's line is 0.1 % or more off its final value, from the supply's rise."""
    offset = np.arange(0, 30 * tau, 1e-11)
    outside = np.exp(-offset / tau) * np.abs(np.cos(2 * np.pi * offset / period)) >= 1e-3
    return 1e6 * (start + offset[np.nonzero(outside)[0][-1]] - RISE)


# known answers

@pytest.mark.parametrize("tau", [0.1e-6, 0.2e-6])
def test_settle_from_below(tmp_path, tau):
    figure = parse_settle(settle(tmp_path, start=1.5e-6, tau=tau))
    print(f"settled {figure:.4f} us, expected {1e6 * (1.5e-6 + tau * math.log(1000) - RISE):.4f} us")
    assert figure == pytest.approx(1e6 * (1.5e-6 + tau * math.log(1000) - RISE), abs=0.01)


def test_settle_from_above_matches_below(tmp_path):
    below = parse_settle(settle(tmp_path, start=1.5e-6, tau=0.1e-6, sign=1))
    above = parse_settle(settle(tmp_path, start=1.5e-6, tau=0.1e-6, sign=-1))
    assert above == pytest.approx(below, abs=0.005)
    assert above == pytest.approx(1.1908, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_ringing_line_takes_its_last_exit_on_either_side(tmp_path, sign):
    # The last excursion of 0.1 % lies above the band for sign 1 and below it for sign -1.
    figure = parse_settle(settle(tmp_path, start=1.5e-6, tau=0.15e-6, sign=sign, period=0.4e-6))
    assert figure == pytest.approx(expected_us(1.5e-6, 0.15e-6, 0.4e-6), abs=0.01)
    assert figure == pytest.approx(1.5246, abs=0.01)


def test_later_line_reads_later(tmp_path):
    early = parse_settle(settle(tmp_path, start=1.5e-6, tau=0.1e-6))
    late = parse_settle(settle(tmp_path, start=2.5e-6, tau=0.1e-6))
    assert late - early == pytest.approx(1.0, abs=0.01)


# a line or supply the deck cannot judge

@pytest.mark.parametrize("tau", [20e-6, 3e-6])
def test_line_still_charging_gives_no_figure(tmp_path, tau):
    log = settle(tmp_path, start=1.5e-6, tau=tau)
    assert "filtered line still moving after 10 us" in log
    with pytest.raises(ValueError):
        parse_settle(log)


def test_ring_without_the_line_gives_no_figure(tmp_path):
    broken = tmp_path / "no_line.spice"
    text = STANDIN.read_text()
    broken.write_text(re.sub(r"^bline .*\n\+.*\n", "", text, flags=re.M))
    assert "ib_f" not in broken.read_text().split(".subckt hasp_ring", 1)[1]
    log = settle(tmp_path, standin=broken)
    assert "supply rise or filtered line not measured" in log
    with pytest.raises(ValueError):
        parse_settle(log)


def test_supply_short_of_90_percent_gives_no_figure(tmp_path):
    text = DECK.read_text()
    low = text.replace("pwl(0 0 100n 0 1.1u {vdd})", "pwl(0 0 100n 0 1.1u {0.85*vdd})")
    assert low != text
    log = settle(tmp_path, deck=low)
    assert "supply rise or filtered line not measured" in log
    with pytest.raises(ValueError):
        parse_settle(log)


@pytest.mark.parametrize("log", ["", "filter_settle_us = 1.2\nfilter_settle_us = 1.2\n", "filter_settle_us = nan\n",
                                 "filter_settle_us = fast\n", "Error: no such vector xring.ib_f\nfilter_settle_us = 1.2\n"])
def test_garbled_log_is_rejected(log):
    with pytest.raises(ValueError):
        parse_settle(log)
