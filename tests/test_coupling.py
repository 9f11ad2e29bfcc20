import numpy as np
import pytest

from grucap_measure import coupling_shift

PERIOD = 10e-6
# 30 periods, of which 12 hold a reset
HELD = [index for index in range(30) if index % 5 in (1, 3)]


def edges(held=HELD, shifts=0.002, count=30, drift=0.0, phases=None):
    """Victim edges at 10 us periods, and an aggressor reset inside each period of held.

    Every held period is stretched by its share in shifts, and every period grows by drift of
    the first one per period. A reset sits at its phase of the period (mid-period unless given).
    """
    periods = PERIOD * (1 + drift * np.arange(count))
    shifts = np.broadcast_to(shifts, len(held))
    for index, shift in zip(held, shifts):
        periods[index] *= 1 + shift
    victim = np.concatenate([[3e-6], 3e-6 + np.cumsum(periods)])
    phases = np.full(len(held), 0.5) if phases is None else np.asarray(phases)
    aggressor = victim[held] + phases * periods[held]
    return victim, aggressor


def test_held_periods_longer_by_two_tenths():
    result = coupling_shift(*edges())
    assert result.shift_pct == pytest.approx(0.2, abs=1e-9)
    assert result.low_pct == pytest.approx(0.2, abs=1e-9)
    assert result.high_pct == pytest.approx(0.2, abs=1e-9)
    assert result.mean_pct == pytest.approx(0.2, abs=1e-9)
    assert result.scatter_pct == pytest.approx(0, abs=1e-9)
    assert (result.held, result.clean) == (12, 18)


def test_shorter_periods_give_a_positive_shift():
    result = coupling_shift(*edges(shifts=-0.002))
    assert result.shift_pct == pytest.approx(0.2, abs=1e-9)
    assert result.low_pct == pytest.approx(-0.2, abs=1e-9)


@pytest.mark.parametrize("worst, other", [(-0.003, 0.001), (0.003, -0.001)])
@pytest.mark.parametrize("where", [0, 11])
def test_worst_single_period_wins_in_either_order(worst, other, where):
    shifts = np.full(len(HELD), other)
    shifts[where] = worst
    result = coupling_shift(*edges(shifts=shifts))
    assert result.shift_pct == pytest.approx(0.3, abs=1e-9)
    assert (result.low_pct, result.high_pct) == pytest.approx(sorted([100 * worst, 100 * other]), abs=1e-9)
    assert result.mean_pct == pytest.approx((100 * worst + 11 * 100 * other) / 12, abs=1e-9)


def test_scatter_of_clean_periods():
    # one clean period 0.05% long and one 0.01% short against a median of 10 us
    victim, aggressor = edges()
    periods = np.diff(victim)
    periods[0] *= 1.0005
    periods[29] *= 0.9999
    victim = np.concatenate([[victim[0]], victim[0] + np.cumsum(periods)])
    aggressor = victim[HELD] + 0.5 * periods[HELD]
    result = coupling_shift(victim, aggressor)
    assert result.scatter_pct == pytest.approx(0.06, abs=1e-6)
    assert result.shift_pct == pytest.approx(0.2, abs=1e-6)


def test_drift_of_every_period_is_not_coupling():
    # Every period is 0.05% longer than the one before, against which a plain median would read
    # 0.87%. The held periods bend the time axis a little, so the line is not exact.
    result = coupling_shift(*edges(drift=0.0005))
    assert result.shift_pct == pytest.approx(0.2, abs=0.002)
    assert result.scatter_pct == pytest.approx(0, abs=0.005)


def test_resets_on_an_edge_or_outside_are_left_out():
    victim, aggressor = edges()
    extra = [victim[0] - 1e-6, victim[5], victim[-1], victim[-1] + 2e-6]
    result = coupling_shift(victim, np.sort(np.concatenate([aggressor, extra])))
    assert (result.held, result.clean) == (12, 18)
    assert result.shift_pct == pytest.approx(0.2, abs=1e-9)


def test_phase_gap():
    phases = np.arange(12) / 12 + 0.01
    assert coupling_shift(*edges(phases=phases)).phase_gap == pytest.approx(1 / 12, abs=1e-6)
    phases = np.where(np.arange(12) % 2, 0.3, 0.7)
    assert coupling_shift(*edges(phases=phases)).phase_gap == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("held", [HELD[:11], [index for index in range(30) if index % 5]])
def test_too_few_periods_of_either_class_fail(held):
    with pytest.raises(ValueError, match="needed"):
        coupling_shift(*edges(held=held))


def test_least_can_be_lowered():
    assert coupling_shift(*edges(held=HELD[:11]), least=11).held == 11


@pytest.mark.parametrize("victim, aggressor", [
    (None, [1e-6]),
    ([], [1e-6]),
    ([1e-6], [1e-6]),
    ("edges", [1e-6]),
    ([[1e-6, 2e-6], [3e-6, 4e-6]], [1e-6]),
    ([1e-6, float("nan"), 3e-6], [2e-6]),
    ([1e-6, 3e-6, 2e-6], [2.5e-6]),
    ([1e-6, 2e-6, 3e-6], [2.5e-6, 1.5e-6]),
    ([1e-6, 2e-6, 3e-6], None),
])
def test_missing_or_garbled_edges_fail(victim, aggressor):
    with pytest.raises(ValueError):
        coupling_shift(victim, aggressor, least=1)
