"""Ring range bench tests"""

import pytest

import ring


def linear_bands(step=53e6, span=105e6, first=400e6, count=16):
    low = [first + step * band for band in range(count)]
    return low, [value + span for value in low]


def test_range_and_overlap_of_the_band_plan():
    print("ring: 53 MHz steps, 105 MHz spans give 50 % overlap")
    low, high = linear_bands()
    bottom, top, overlap = ring.band_range(low, high)
    assert bottom == pytest.approx(400e6)
    assert top == pytest.approx(400e6 + 15 * 53e6 + 105e6)
    assert overlap == pytest.approx(100 * 52 / 105)


def test_least_overlap_in_both_orders():
    print("ring: the narrowest pair is found low and high in the range")
    low, high = linear_bands()
    narrow = list(low)
    narrow[3] += 40e6
    high_narrow = list(high)
    high_narrow[3] += 40e6
    first = ring.band_range(narrow, high_narrow)[2]
    low, high = linear_bands()
    low[12] += 40e6
    high[12] += 40e6
    second = ring.band_range(low, high)[2]
    assert first == pytest.approx(100 * 12 / 105)
    assert second == pytest.approx(first)


def test_gap_keeps_the_longest_run():
    print("ring: a gap splits the range and the longer side is kept")
    low, high = linear_bands(step=100e6, span=150e6)
    for band in range(5, 16):
        low[band] += 200e6
        high[band] += 200e6
    bottom, top, overlap = ring.band_range(low, high)
    assert bottom == pytest.approx(low[5])
    assert top == pytest.approx(high[15])
    assert overlap < 0


def test_window_scales_with_the_supply():
    print("ring: 0.5 to 1.2 V at 1.71 V, scaled at 1.89 V")
    assert ring.window_at(1.71) == pytest.approx((0.5, 1.2))
    assert ring.window_at(1.89) == pytest.approx((0.5 * 1.89 / 1.71, 1.2 * 1.89 / 1.71))


def test_band_that_falls_across_the_window_fails():
    print("ring: a band whose top is below its bottom fails")
    low, high = linear_bands()
    low[7], high[7] = high[7], low[7]
    with pytest.raises(ValueError):
        ring.band_range(low, high)


def test_missing_or_garbled_inputs_fail():
    print("ring: missing bands, a zero frequency and a header without vdd fail")
    low, high = linear_bands()
    with pytest.raises(ValueError):
        ring.band_range(low[:5], high)
    low[0] = 0.0
    with pytest.raises(ValueError):
        ring.band_range(low, high)
    with pytest.raises(ValueError):
        ring.supply_of(".temp 27\n.param vdd={1.8}\n")
    assert ring.supply_of(".temp 27\n.param vdd=1.89\n") == pytest.approx(1.89)


def test_gaps_between_570_and_800_mhz():
    print("ring: overlapping bands leave no gap, a lifted band leaves its own")
    low, high = linear_bands(step=50e6, span=60e6, first=500e6)
    assert ring.band_gaps(low, high) == 0.0
    low[3] += 15e6
    high[3] += 15e6
    low[4] += 30e6
    high[4] += 30e6
    assert ring.band_gaps(low, high) == pytest.approx(10e6)


def test_gaps_at_the_range_ends_in_both_orders():
    print("ring: a range that starts late or ends early leaves a gap at that end")
    low, high = linear_bands(step=50e6, span=60e6, first=580e6)
    assert ring.band_gaps(low, high) == pytest.approx(10e6)
    low, high = linear_bands(step=50e6, span=60e6, first=300e6, count=9)
    assert high[-1] == pytest.approx(760e6)
    assert ring.band_gaps(low, high) == pytest.approx(40e6)
    assert ring.band_gaps(low[::-1], high[::-1]) == pytest.approx(40e6)


def test_gaps_of_garbled_bands_fail():
    print("ring: a falling band, a nan or a missing band fails the gap count")
    low, high = linear_bands()
    with pytest.raises(ValueError):
        ring.band_gaps(low[:5], high)
    low[2] = float("nan")
    with pytest.raises(ValueError):
        ring.band_gaps(low, high)
    low, high = linear_bands()
    low[4], high[4] = high[4], low[4]
    with pytest.raises(ValueError):
        ring.band_gaps(low, high)
