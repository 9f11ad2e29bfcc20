import numpy as np
import pytest

from grucap_measure import check_trips, read_raw_last, read_wrdata, rising_edges, window_periods

PERIOD = 10e-6
TRIP = 0.6
VDD = 1.2


def oscillator(peaks, start=5e-6, step=10e-9, hold=0.0):
    """A sawtooth on T that resets at each given peak, and an output pulse of 200 ns at each reset.

    T stays at its peak for `hold` after the output rises, as the reset switch takes a moment.
    """
    time = np.arange(0, start + len(peaks) * PERIOD + 2e-6, step)
    node = np.zeros_like(time)
    output = np.zeros_like(time)
    begin = start
    for peak in peaks:
        end = begin + PERIOD * peak / TRIP
        ramp = (time >= begin) & (time < end)
        node[ramp] = TRIP * (time[ramp] - begin) / PERIOD
        output[(time >= end) & (time < end + 200e-9)] = VDD
        node[(time >= end) & (time < end + hold)] = peak
        begin = end + 200e-9
    return time, node, output


# rising_edges

def test_rising_edge_is_interpolated():
    edges = rising_edges([0, 1, 2, 3], [0, 0, 1, 1], 0.25)
    assert edges == pytest.approx([1.25], abs=1e-12)


def test_falling_crossing_is_no_edge():
    assert rising_edges([0, 1, 2, 3], [1, 1, 0, 0], 0.5).size == 0


def test_rising_edges_refuses_unequal_lengths():
    with pytest.raises(ValueError):
        rising_edges([0, 1, 2], [0, 1], 0.5)


# check_trips

def test_clean_oscillator_passes_with_every_edge():
    time, node, output = oscillator([TRIP] * 6)
    trips = check_trips(time, node, output, VDD / 2, 1e-6, "osc")
    assert trips["edges"] == 6
    assert trips["low"] == pytest.approx(TRIP, rel=0.01)
    assert trips["high"] == pytest.approx(TRIP, rel=0.01)


@pytest.mark.parametrize("where", [1, 4])
def test_false_trip_at_44_percent_fails(where):
    peaks = [TRIP] * 6
    peaks[where] = 0.44 * TRIP
    time, node, output = oscillator(peaks)
    with pytest.raises(ValueError, match="median trip level"):
        check_trips(time, node, output, VDD / 2, 1e-6, "osc")


def test_tolerance_is_five_percent():
    time, node, output = oscillator([TRIP, TRIP, 0.97 * TRIP, TRIP, TRIP])
    assert check_trips(time, node, output, VDD / 2, 1e-6, "osc")["low"] == pytest.approx(0.97 * TRIP, rel=0.01)
    time, node, output = oscillator([TRIP, TRIP, 0.92 * TRIP, TRIP, TRIP])
    with pytest.raises(ValueError):
        check_trips(time, node, output, VDD / 2, 1e-6, "osc")


@pytest.mark.parametrize("ramp", [1, 3])
def test_runt_edge_without_reset_fails(ramp):
    # The latch flips for a moment at 96% of the trip level and lets go, so the ramp goes on.
    time, node, output = oscillator([TRIP] * 5)
    begin = 5e-6 + ramp * (PERIOD + 200e-9)
    runt = (time >= begin + 0.96 * PERIOD) & (time < begin + 0.96 * PERIOD + 30e-9)
    output[runt] = VDD
    with pytest.raises(ValueError, match="no reset"):
        check_trips(time, node, output, VDD / 2, 1e-6, "osc")


@pytest.mark.parametrize("ramp", [1, 3])
def test_second_edge_after_the_reset_fails(ramp):
    # The output falls at the end of the reset and rises again for 20 ns with T near 0 V.
    time, node, output = oscillator([TRIP] * 5, hold=50e-9)
    assert check_trips(time, node, output, VDD / 2, 1e-6, "osc")["edges"] == 5
    end = 5e-6 + ramp * (PERIOD + 200e-9) + PERIOD + 200e-9
    output[(time >= end + 20e-9) & (time < end + 40e-9)] = VDD
    with pytest.raises(ValueError, match="median trip level"):
        check_trips(time, node, output, VDD / 2, 1e-6, "osc")


def test_edges_before_release_are_left_out():
    time, node, output = oscillator([TRIP] * 5, start=30e-6)
    output[(time > 2e-6) & (time < 3e-6)] = VDD
    with pytest.raises(ValueError):
        check_trips(time, node, output, VDD / 2, 1e-6, "osc")
    assert check_trips(time, node, output, VDD / 2, 20e-6, "osc")["edges"] == 5


def test_dead_oscillator_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(ValueError, match="too few"):
        check_trips(time, np.zeros_like(time), np.zeros_like(time), VDD / 2, 0, "osc")


# read_wrdata

def test_wrdata_columns(tmp_path):
    path = tmp_path / "run.trips"
    path.write_text("0 0.1 0 1.2\n1e-6 0.2 1e-6 0\n2e-6 0.3 2e-6 1.2\n")
    time, (first, second) = read_wrdata(path, 2)
    assert time == pytest.approx([0, 1e-6, 2e-6], abs=0)
    assert first == pytest.approx([0.1, 0.2, 0.3])
    assert second == pytest.approx([1.2, 0, 1.2])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "none.trips", 2)


@pytest.mark.parametrize("text", [
    "0 0.1 0 1.2\n1e-6 zero 1e-6 0\n",
    "0 0.1 0\n1e-6 0.2 1e-6\n",
    "0 0.1 0 1.2\n1e-6 0.2 2e-6 0\n",
    "0 0.1 0 1.2\n",
    "1e-6 0.1 1e-6 1.2\n0 0.2 0 0\n",
])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "run.trips"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, 2)


def test_window_periods_share_one_stretch():
    edges_x = 3e-6 + 25e-6 * np.arange(8)
    edges_ref = 1e-6 + 10e-6 * np.arange(30)
    tx, tref = window_periods(edges_x, edges_ref)
    assert tx == pytest.approx(25e-6)
    assert tref == pytest.approx(10e-6)


def test_window_periods_follow_drift_in_the_stretch():
    # the reference slows down as time goes on; only its edges inside the stretch count
    edges_ref = np.cumsum(np.linspace(10e-6, 12e-6, 60))
    edges_x = np.array([0, 100e-6, 200e-6, 300e-6, 400e-6, 500e-6, 600e-6])
    _, tref = window_periods(edges_x, edges_ref)
    inside = edges_ref[(edges_ref >= 100e-6) & (edges_ref <= 500e-6)]
    assert tref == pytest.approx((inside[-1] - inside[0]) / (inside.size - 1))
    assert tref > np.mean(np.diff(edges_ref[:10]))


def test_window_periods_in_swapped_order():
    # a reference slower than the first oscillator gives too few periods in the stretch
    edges_slow = 25e-6 * np.arange(8)
    edges_fast = 10e-6 * np.arange(30)
    with pytest.raises(ValueError):
        window_periods(edges_fast, edges_slow)
    tx, tref = window_periods(edges_slow, edges_fast)
    assert (tx, tref) == (pytest.approx(25e-6), pytest.approx(10e-6))


def test_window_periods_least_reference_count():
    # 5 periods of 10 us hold only 4 whole periods of a 11 us reference that starts late
    edges_x = 10e-6 * np.arange(8)
    edges_ref = 16e-6 + 11e-6 * np.arange(10)
    with pytest.raises(ValueError, match="4 reference periods"):
        window_periods(edges_x, edges_ref, cycles=5)
    tx, tref = window_periods(edges_x, edges_ref, cycles=5, least=4)
    assert (tx, tref) == (pytest.approx(10e-6), pytest.approx(11e-6))
    with pytest.raises(ValueError):
        window_periods(edges_x, edges_ref, cycles=5, least=5)


def test_window_periods_refuse_short_input():
    with pytest.raises(ValueError):
        window_periods([1e-6, 2e-6, 3e-6], 1e-7 * np.arange(100))
    with pytest.raises(ValueError):
        window_periods(10e-6 * np.arange(8), [[1e-6]])


RAW = """Title: leaf
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(pbc)\tvoltage
\t2\tv(xtrimc.a0)\tvoltage
\t3\ti(vhold)\tcurrent
Values:
 0\t0.000000000000000e+00
\t5.332e-01
\t8.547e-01
\t-8.95e-08
 1\t2.000000000000000e-05
\t5.411e-01
\t7.842e-01
\t-7.07e-08
"""


def test_raw_last_point_by_node(tmp_path):
    path = tmp_path / "leaf.raw"
    path.write_text(RAW)
    assert read_raw_last(path) == {"pbc": pytest.approx(0.5411), "xtrimc.a0": pytest.approx(0.7842)}


def test_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_raw_last(tmp_path / "leaf.raw")


@pytest.mark.parametrize("old, new, match", [
    ("\t-7.07e-08\n", "", "values where"),
    ("7.842e-01", "garbled", "could not convert"),
    (" 1\t2.0", " 0\t2.0", "garbled"),
    (" 1\t2.0", " x\t2.0", "the last point"),
    ("No. Points: 2\n", "", "not an ngspice"),
    ("No. Points: 2\n", "No. Points: two\n", "unreadable line"),
])
def test_raw_refuses_a_short_or_garbled_file(tmp_path, old, new, match):
    path = tmp_path / "leaf.raw"
    path.write_text(RAW.replace(old, new))
    with pytest.raises(ValueError, match=match):
        read_raw_last(path)
