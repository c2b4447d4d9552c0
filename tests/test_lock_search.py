"""Trim search tests."""

import math

import pytest

from ilfd.search import (BASE_UNITS, CODES, TrimSearch, search, target_count, tolerance,
                         window_count)

WINDOW = 256
F_REF = 32e6


def law_counts(f_floor, exponent=0.9, band_ratio=1.38, stopped=()):
    """Window counts of clk_half with f growing as the DAC current to a power."""
    def counts(band, code):
        assert 0 <= code < CODES and band in (0, 1), f"code {code}, band {band} out of range"
        if (band, code) in stopped:
            return 0
        f = f_floor * ((BASE_UNITS + code) / BASE_UNITS) ** exponent
        return window_count((f / band_ratio if band else f) / 2, WINDOW, F_REF)
    return counts


def nearest(counts, band, target):
    return min(range(CODES), key=lambda code: (abs(counts(band, code) - target), code))


@pytest.mark.parametrize("exponent", [0.68, 0.83, 0.97])
@pytest.mark.parametrize("f_out", [760e6, 850e6, 900e6, 950e6])
def test_known_law_lands_on_known_code(exponent, f_out):
    counts = law_counts(700e6, exponent)
    target = target_count(2 * f_out, 2, WINDOW, F_REF)
    assert counts(0, 0) < target < counts(0, CODES - 1)
    trim = search(counts, target)
    print(f"x = {exponent}, target {target}: floor {trim.floor}, predicted {trim.predicted}, "
          f"code {trim.code} after {len(trim.trials) - 1} trials")
    assert trim.band == 0
    assert trim.code == nearest(counts, 0, target)
    assert len(trim.trials) - 1 <= 18


def test_nearer_code_either_order():
    def counts(band, code):
        return 3000 + 40 * code

    below = search(counts, 3000 + 40 * 20 + 15)
    above = search(counts, 3000 + 40 * 20 + 25)
    print(f"15 counts above code 20: code {below.code}; 25 above: code {above.code}")
    assert below.code == 20
    assert above.code == 21


def test_trial_order():
    counts = law_counts(700e6, 0.83)
    target = counts(0, 30) + 5
    trim = search(counts, target)
    codes = [code for _, code, _, kept in trim.trials if kept is not None]
    print(f"target {target}: predicted {trim.predicted}, trials {codes}, code {trim.code}")

    # Linear prediction from the floor, then two codes lower
    assert trim.predicted == max(code for code in range(CODES)
                                 if trim.floor * (BASE_UNITS + code) <= target * BASE_UNITS)
    assert codes[0] == max(trim.predicted - 2, 1)

    # Up by 4 codes until a count reaches the target, then halve the last step
    assert trim.predicted == 24
    assert codes == [22, 26, 30, 34, 32, 31]
    assert trim.code == 30


def test_band_one_when_floor_is_above_target():
    counts = law_counts(700e6)
    trim = search(counts, target_count(2 * 600e6, 2, WINDOW, F_REF))
    print(f"band {trim.band}, code {trim.code}, trials {trim.trials}")
    assert [trial[:2] for trial in trim.trials[:2]] == [(0, 0), (1, 0)]
    assert [trial[3] for trial in trim.trials[:2]] == [None, None]
    assert trim.band == 1
    assert trim.floor == counts(1, 0)


def test_edges_of_the_code_range():
    counts = law_counts(700e6)
    top = search(counts, counts(0, 63) + 400)
    bottom = search(counts, counts(1, 0) - 400)
    print(f"top: band {top.band} code {top.code}; bottom: band {bottom.band} code {bottom.code}")
    assert (top.band, top.code) == (0, 63)
    assert (bottom.band, bottom.code) == (1, 0)
    assert top.verify_codes() == (63, 62)
    assert bottom.verify_codes() == (0, 1)


def test_slow_reads_are_too_fast():
    # Codes 20 and above read at half, below the floor
    read = law_counts(700e6)

    def counts(band, code):
        return read(band, code) // 2 if code >= 20 else read(band, code)

    trim = search(counts, read(0, 25))
    print(f"trials {trim.trials}")
    assert trim.code == 19
    assert any(code >= 20 and kept is False for _, code, _, kept in trim.trials)


def test_stopped_oscillator_ends_in_error():
    trim = search(lambda band, code: 0, 3600)
    print(f"trials {trim.trials}")
    assert (trim.band, trim.floor, trim.predicted, trim.code) == (0, 0, 63, 63)
    assert trim.verify(0, 0) == (False, True)


def test_verify_tolerance():
    trim = search(law_counts(700e6), 3600)
    limit = tolerance(3600)
    assert limit == 2
    assert tolerance(40000) == 2 + 4
    assert trim.verify(3600 + limit, 3600 - limit) == (True, False)
    assert trim.verify(3600, 3600 + limit + 1) == (False, True)
    assert trim.verify(3600 - limit - 1, 3600) == (False, True)


def test_counts_of_a_window():
    assert target_count(1.8e9, 2, 256, 32e6) == 3600
    assert target_count(1.8e9, 3, 4, 50e6) == 24
    assert window_count(450e6, 4, 50e6) == 36
    assert window_count(0.0, 256, 32e6) == 0


def test_request_and_report():
    trim = TrimSearch(3600)
    assert trim.request() == (0, 0)
    assert trim.request() == (0, 0)
    trim.report(3000)
    assert trim.floor == 3000
    assert trim.request() == (0, max(trim.predicted - 2, 1))


@pytest.mark.parametrize("count", [-1, 1.5, "12", None, True])
def test_garbled_count_raises(count):
    trim = TrimSearch(3600)
    trim.request()
    with pytest.raises(ValueError):
        trim.report(count)


def test_garbled_use_raises():
    with pytest.raises(ValueError, match="requested"):
        TrimSearch(3600).report(3000)
    for target in (-1, 2.5, 1 << 18):
        with pytest.raises(ValueError, match="target"):
            TrimSearch(target)
    for frequency in (math.nan, math.inf, -1.0):
        with pytest.raises(ValueError, match="frequency"):
            window_count(frequency, 256, 32e6)
    with pytest.raises(ValueError, match="not ended"):
        TrimSearch(3600).verify_codes()

    # Nothing is requested once the search has ended
    trim = search(law_counts(700e6), 3600)
    assert trim.request() is None
    with pytest.raises(ValueError, match="requested"):
        trim.report(3600)
