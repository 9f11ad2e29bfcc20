import math

import pytest

from grucap_measure import (
    CAP_AREA_FACTOR,
    code_lsb,
    cref_corner,
    endpoint_inl,
    err_lsb,
    gain_slope,
    mismatch_pct,
    parse_values,
    period,
    reading,
    trim_closest,
    trim_codes,
    trim_neighbour,
    trim_pick,
    trim_step,
)

CAPS = [1.0e-12, 2.2e-12, 4.7e-12, 6.8e-12]

# pytest.approx adds abs=1e-12 by default, which would pass any capacitance, so
# values in farads and seconds are compared with abs=0.


# code_lsb

def test_code_direct_is_n():
    assert code_lsb(10, 16, False) == 10


def test_code_swapped_is_m_squared_over_n():
    assert code_lsb(10, 16, True) == pytest.approx(25.6, abs=1e-12)


@pytest.mark.parametrize("n", [0, -3])
def test_code_swapped_refuses_no_count(n):
    with pytest.raises(ValueError):
        code_lsb(n, 16, True)


@pytest.mark.parametrize("n, m", [("ten", 16), (None, 16), (10, 0), (float("nan"), 16)])
def test_code_refuses_garbled_input(n, m):
    with pytest.raises(ValueError):
        code_lsb(n, m, False)


# reading

def test_reading_direct():
    result = reading(37.0, 16.0, 0.0, 2.0e-12)
    assert (result.n, result.m, result.swapped) == (37, 16, False)
    assert result.code == pytest.approx(37, abs=1e-12)
    assert result.ratio == pytest.approx(2.3125, abs=1e-12)
    assert result.cx_pad == pytest.approx(4.625e-12, rel=1e-12, abs=0)


def test_reading_swapped_inverts_the_ratio():
    result = reading(25.0, 16.0, 1.0, 2.0e-12)
    assert result.swapped
    assert result.code == pytest.approx(10.24, abs=1e-12)
    assert result.ratio == pytest.approx(0.64, abs=1e-12)
    assert result.cx_pad == pytest.approx(1.28e-12, rel=1e-12, abs=0)


def test_reading_takes_levels_near_the_rails():
    assert reading(24.98, 16.02, 0.97, 2.0e-12) == reading(25, 16, 1, 2.0e-12)


@pytest.mark.parametrize("n, m, swapped, cref", [
    (36.5, 16, 0, 2e-12),
    (37, 15.6, 0, 2e-12),
    (37, 16, 0.5, 2e-12),
    (37, 16, 2, 2e-12),
    (None, 16, 0, 2e-12),
    ("37", 16, "high", 2e-12),
    (float("nan"), 16, 0, 2e-12),
    (37, 16, 0, 0),
    (37, 16, 0, -2e-12),
    (0, 16, 1, 2e-12),
])
def test_reading_refuses_garbled_input(n, m, swapped, cref):
    with pytest.raises(ValueError):
        reading(n, m, swapped, cref)


# endpoint_inl

def _codes_on_line(deviations):
    return [8.0e12 * c + 0.5 + d for c, d in zip(CAPS, deviations)]


def test_inl_of_a_straight_line_is_zero():
    assert endpoint_inl(CAPS, _codes_on_line([0, 0, 0, 0])) == pytest.approx(0, abs=1e-9)


def test_inl_line_through_end_points():
    # line through (1, 2) and (4, 8) is 4 at x = 2
    assert endpoint_inl([1, 2, 4], [2, 5, 8]) == pytest.approx(1.0, abs=1e-12)


def test_inl_worst_point_first():
    assert endpoint_inl(CAPS, _codes_on_line([0, 0.7, -0.3, 0])) == pytest.approx(0.7, abs=1e-9)


def test_inl_worst_point_last():
    assert endpoint_inl(CAPS, _codes_on_line([0, 0.3, -0.7, 0])) == pytest.approx(0.7, abs=1e-9)


def test_inl_moves_the_line_with_the_end_points():
    # end points 2 above and 2 below the line tilt it, leaving 1.072 at 2.2 pF
    assert endpoint_inl(CAPS, _codes_on_line([2.0, 0.1, 0.1, -2.0])) == pytest.approx(1.0724, abs=1e-4)


@pytest.mark.parametrize(
    "caps, codes",
    [
        (CAPS[:2], [8, 17]),
        ([1e-12, 4.7e-12, 2.2e-12, 6.8e-12], [8, 37, 17, 54]),
        ([1e-12, 2.2e-12, 2.2e-12, 6.8e-12], [8, 17, 17, 54]),
        (CAPS, [8, float("nan"), 37, 54]),
        (CAPS, [8, 17, 37]),
        (CAPS, [8, "x", 37, 54]),
    ],
)
def test_inl_refuses_bad_input(caps, codes):
    with pytest.raises(ValueError):
        endpoint_inl(caps, codes)


# err_lsb

def test_err_at_4p7():
    # 16 * (4.7 + 0.252) / 2.0107 = 39.405
    assert err_lsb(39, 16, 4.7e-12, 0.252e-12, 2.0107e-12) == pytest.approx(0.405, abs=1e-3)


def test_err_is_absolute():
    assert err_lsb(40, 16, 4.7e-12, 0.252e-12, 2.0107e-12) == pytest.approx(0.595, abs=1e-3)


@pytest.mark.parametrize("cref", [0.0, None, float("inf")])
def test_err_refuses_bad_cref(cref):
    with pytest.raises(ValueError):
        err_lsb(39, 16, 4.7e-12, 0.252e-12, cref)


# cref_corner

@pytest.mark.parametrize(
    "factor, expected",
    [(1.0, 2.01074e-12), (0.9, 1.81199e-12), (1.1, 2.20949e-12)],
)
def test_cref_at_cap_corners(factor, expected):
    assert cref_corner(area_factor=factor) == pytest.approx(expected, rel=1e-5, abs=0)


@pytest.mark.parametrize("cap, expected", [("typ", 2.01074e-12), ("bcs", 1.81199e-12), ("wcs", 2.20949e-12)])
def test_cref_from_corner_name(cap, expected):
    assert cref_corner(area_factor=CAP_AREA_FACTOR[cap]) == pytest.approx(expected, rel=1e-5, abs=0)


def test_cref_unit():
    assert cref_corner(units=1) == pytest.approx(125.671e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("kwargs", [{"units": 0}, {"w": -1e-6}, {"area_factor": float("nan")}, {"l": "9u"}])
def test_cref_refuses_bad_input(kwargs):
    with pytest.raises(ValueError):
        cref_corner(**kwargs)


# period

def test_period_of_even_edges():
    assert period([1e-6, 3e-6, 5e-6, 7e-6, 9e-6]) == pytest.approx(2e-6, rel=1e-12, abs=0)


def test_period_averages_all_cycles():
    assert period([0.0, 1.5, 2.0, 3.0, 4.0]) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize(
    "times",
    [
        [1e-6, 3e-6, 5e-6, 7e-6],
        [1e-6, 5e-6, 3e-6, 7e-6, 9e-6],
        [1e-6, 3e-6, float("nan"), 7e-6, 9e-6],
        [],
    ],
)
def test_period_refuses_bad_edges(times):
    with pytest.raises(ValueError):
        period(times)


# gain_slope

def test_gain_slope_known_line():
    x = [1.094, 2.337, 3.382]
    y = [0.98 * v + 0.03 for v in x]
    assert gain_slope(x, y) == pytest.approx(0.98, abs=1e-12)


def test_gain_slope_keeps_its_sign():
    assert gain_slope([0, 1, 2], [1, -1, -3]) == pytest.approx(-2.0, abs=1e-12)


@pytest.mark.parametrize("x, y", [([2, 2, 2], [1, 2, 3]), ([1, 2], [1, 2, 3]), ([1, 2, float("nan")], [1, 2, 3])])
def test_gain_slope_refuses_bad_input(x, y):
    with pytest.raises(ValueError):
        gain_slope(x, y)


# trim

def test_mismatch_sign_and_size():
    assert mismatch_pct(1.02e-5, 1.0e-5) == pytest.approx(1.980198, abs=1e-6)
    assert mismatch_pct(1.0e-5, 1.02e-5) == pytest.approx(-1.980198, abs=1e-6)


def test_trim_osc1_slow():
    # 1.98 % at 0.4 % per LSB is 5 LSB, 3 on OSC1 and 2 on OSC2
    assert trim_pick(1.02e-5, 1.0e-5, 0.004) == (11, 6)


def test_trim_osc2_slow():
    assert trim_pick(1.0e-5, 1.02e-5, 0.004) == (5, 10)


def test_trim_from_other_codes():
    assert trim_pick(1.0e-5, 1.012e-5, 0.004, code1=12, code2=3) == (10, 4)


def test_trim_equal_periods_keep_codes():
    assert trim_pick(1.0e-5, 1.0e-5, 0.0042) == (8, 8)


def test_trim_clamps_to_range():
    assert trim_pick(1.2e-5, 1.0e-5, 0.004) == (15, 0)
    assert trim_pick(1.0e-5, 1.2e-5, 0.004) == (0, 15)


@pytest.mark.parametrize(
    "args, kwargs",
    [
        ((1e-5, 1e-5, 0.0), {}),
        ((1e-5, -1e-5, 0.004), {}),
        ((1e-5, float("nan"), 0.004), {}),
        ((1e-5, 1e-5, 0.004), {"code1": 16}),
        ((1e-5, 1e-5, 0.004), {"code2": 7.5}),
    ],
)
def test_trim_refuses_bad_input(args, kwargs):
    with pytest.raises(ValueError):
        trim_pick(*args, **kwargs)


def test_trim_codes_split_and_sign():
    assert trim_codes(5) == (11, 6)
    assert trim_codes(-5) == (5, 10)
    assert trim_codes(0, code1=12, code2=3) == (12, 3)
    assert trim_codes(20) == (15, 0)


@pytest.mark.parametrize("total", [1.5, True, "2"])
def test_trim_codes_refuses_bad_total(total):
    with pytest.raises(ValueError):
        trim_codes(total)


def test_trim_neighbour_follows_the_residual():
    # (11, 6) is 5 LSB; OSC1 still slow asks for 6, OSC1 fast for 4
    assert trim_neighbour(1.002e-5, 1.0e-5, 11, 6) == (11, 5)
    assert trim_neighbour(1.0e-5, 1.002e-5, 11, 6) == (10, 6)
    assert trim_neighbour(1.0e-5, 1.002e-5, 5, 10) == (5, 11)


def test_trim_neighbour_refuses_bad_input():
    with pytest.raises(ValueError):
        trim_neighbour(1.0e-5, float("nan"), 8, 8)
    with pytest.raises(ValueError):
        trim_neighbour(1.0e-5, 1.0e-5, 8, 16)


def test_trim_closest_keeps_the_smallest_residual_in_either_order():
    near = (11, 6, 1.0001e-5, 1.0e-5)
    far = (12, 6, 1.0e-5, 1.0030e-5)
    assert trim_closest([near, far])[:2] == (11, 6)
    assert trim_closest([far, near])[:2] == (11, 6)
    assert trim_closest([near, far])[2] == pytest.approx(0.0099995, abs=1e-6)


def test_trim_closest_refuses_bad_input():
    with pytest.raises(ValueError):
        trim_closest([])
    with pytest.raises(ValueError):
        trim_closest([(8, 8, 1.0e-5)])
    with pytest.raises(ValueError):
        trim_closest([(8, 8, 1.0e-5, -1.0e-5)])


def test_trim_step_from_two_runs():
    # 2.0 % at code difference 0 and 0.3 % at 4 LSB: 0.425 % per LSB, in either order
    assert trim_step(2.0, 0, 0.3, 4) == pytest.approx(0.00425, abs=1e-9)
    assert trim_step(0.3, 4, 2.0, 0) == pytest.approx(0.00425, abs=1e-9)
    with pytest.raises(ValueError):
        trim_step(2.0, 3, 0.3, 3)
    with pytest.raises(ValueError):
        trim_step(float("inf"), 0, 0.3, 4)


# parse_values

LOG = """\
Note: Simulation executed from .control section
trise               =  3.030148e-09 targ=  1.600883e-05 trig=  1.600580e-05
ron_max_kohm = 252.866
ron_zero_kohm = 0.644851
"""


def test_parse_reads_meas_and_echo_lines():
    values = parse_values(LOG, ["trise", "ron_max_kohm", "ron_zero_kohm"])
    assert values == {"trise": 3.030148e-09, "ron_max_kohm": 252.866, "ron_zero_kohm": 0.644851}


def test_parse_takes_the_last_value():
    assert parse_values("gain = 1.0\ngain = 0.98\n", ["gain"]) == {"gain": 0.98}


@pytest.mark.parametrize(
    "text",
    [
        LOG,
        LOG + "gain = failed\n",
        LOG + "gain = nan\n",
        LOG + "gain =\n",
        LOG + "gain = 0.98\ngain = 1.2.3\n",
    ],
)
def test_parse_refuses_missing_or_garbled(text):
    with pytest.raises(ValueError):
        parse_values(text, ["gain"])
