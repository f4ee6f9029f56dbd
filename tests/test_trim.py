"""Tests of the trim routine."""

import math

import pytest

from dinrex import trim


def test_centre_reading_keeps_code_16():
    print("reading of exactly 1.0 V")
    assert trim.pick_code(1.0) == 16


def test_high_reading_lowers_code():
    # 1/1.035 - 1 = -3.38 %, five steps of 0.673 %
    print("reading 35 mV high")
    assert trim.pick_code(1.035) == 11


def test_low_reading_raises_code():
    # 0.965 V needs 1/0.965 - 1 = 3.63 %, 5.39 steps
    print("reading 35 mV low")
    assert trim.pick_code(0.965) == 21


def test_both_sides_in_both_orders():
    for high, low in ((1.05, 0.95), (0.95, 1.05)):
        codes = {reading: trim.pick_code(reading) for reading in (high, low)}
        assert codes[1.05] < 16 < codes[0.95]


def test_step_is_segment_over_string():
    assert trim.STEP_RATIO == pytest.approx(3.5 / 520)


def test_factor_of_two_in_step_is_caught():
    # 6.2 steps down; twice the step would pick code 13, half of it code 4
    assert trim.pick_code(1.0436) == 10
    assert trim.setting(1.0436, 10) == pytest.approx(1.0436 * (1 - 6 * 3.5 / 520))


def test_trimmed_setting_within_half_a_step():
    for reading in (0.93, 0.97, 1.0, 1.02, 1.07):
        code = trim.pick_code(reading)
        assert abs(trim.setting(reading, code) - 1.0) <= reading * trim.STEP_RATIO / 2


def test_out_of_range_reading_fails():
    with pytest.raises(ValueError):
        trim.pick_code(1.3)
    with pytest.raises(ValueError):
        trim.pick_code(0.8)


@pytest.mark.parametrize("bad", [None, "1.0", math.nan, math.inf, -1.0, 0.0, True])
def test_missing_or_garbled_reading_fails(bad):
    with pytest.raises(ValueError):
        trim.pick_code(bad)


def test_parse_reading_from_log():
    log = "Doing analysis\nvrail               =  1.012345e+00 from=  1.0e-06\n"
    assert trim.parse_reading(log) == pytest.approx(1.012345)


@pytest.mark.parametrize("log", [
    "no figure here\n",
    "vrail = nan(x)\n",
    "vrail =\n",
    "vrail = 1.0\nvrail = 1.1\n",
])
def test_parse_reading_rejects_missing_or_garbled(log):
    with pytest.raises(ValueError):
        trim.parse_reading(log)
