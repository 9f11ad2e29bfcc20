"""The model's equations, counts and noise sums against cases worked by hand."""

import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from grucap_model import (BOLTZMANN, Model, Noise, Oscillator, averaged_variance, edges_before,  # noqa: E402
                          endpoint_inl, jitter_parts, read_parameters, reading_noise, sampled_variance,
                          window_jitter, write_parameters)
from model_blocks import direct_gain, fit_oscillator, model_from, split_charger, with_nodesets  # noqa: E402

# 100 nA into 0.5 V is 5 us per pF
PLAIN = Oscillator(current=100e-9, trip=0.5, cp_sensor=0.0, cp_reference=0.0, delay=0.0, pulse=0.2e-6)


def plain_model(advance1=0.0, advance2=0.0, opening_advance=0.0):
    return Model(PLAIN, PLAIN, cref=2e-12, cpad=0.0, advance1=advance1, advance2=advance2, opening_advance=opening_advance)


# ---- period equation

def test_period_of_a_hand_case():
    osc = Oscillator(current=100e-9, trip=0.5, cp_sensor=50e-15, cp_reference=20e-15, delay=0.3e-6, pulse=0.2e-6)
    # (2 pF + 50 fF) 0.5 V / 100 nA + 0.3 us
    assert osc.period(2e-12) == pytest.approx(10.55e-6, rel=1e-12)
    assert osc.period(2e-12, "reference") == pytest.approx(10.40e-6, rel=1e-12)
    assert osc.slope() == pytest.approx(5e6)


def test_offset_is_cp_plus_current_times_delay_over_trip():
    osc = Oscillator(current=100e-9, trip=0.5, cp_sensor=50e-15, cp_reference=20e-15, delay=0.3e-6, pulse=0.2e-6)
    # 50 fF + 100 nA 0.3 us / 0.5 V = 110 fF, neither 220 nor 55
    assert osc.offset() == pytest.approx(110e-15, rel=1e-12)
    assert osc.offset("reference") == pytest.approx(80e-15, rel=1e-12)
    # the period is the load plus C0 on the slope
    assert osc.period(3e-12) == pytest.approx((3e-12 + osc.offset()) * osc.slope(), rel=1e-12)


def test_unknown_path_is_refused():
    with pytest.raises(ValueError):
        PLAIN.period(1e-12, "cx")


# ---- counts

def test_edges_before_is_strict():
    assert edges_before(230e-6, 10e-6) == 23
    assert edges_before(230.5e-6, 10e-6) == 24
    assert edges_before(-1e-6, 10e-6) == 0
    with pytest.raises(ValueError):
        edges_before(1e-6, 0.0)


def test_direct_count_by_hand():
    # Tx = 15.5 us, Tref = 10 us: the 16th OSC1 edge at 248 us, OSC2 edges at 10 ... 240 us
    model = plain_model()
    assert model.direct_count(3.1e-12, 16) == 24
    result = model.convert(3.1e-12, 16)
    assert (result.n, result.swapped, result.code) == (24, False, 24.0)
    assert model.exact_code(3.1e-12, 16) == pytest.approx(24.8)


def test_direct_edge_on_the_close_is_not_counted():
    # Tx = 15 us: the 24th OSC2 edge lands on the close at 240 us
    assert plain_model().direct_count(3.0e-12, 16) == 23


def test_direct_advances_move_the_count_their_way():
    # OSC2 8 us early: its edges at 2, 12 ... 242 us, before the close at 248 us
    assert plain_model(advance2=8e-6).direct_count(3.1e-12, 16) == 25
    # OSC1 8 us early: the close at 240 us, OSC2 edges at 10 ... 230 us
    assert plain_model(advance1=8e-6).direct_count(3.1e-12, 16) == 23


def test_swapped_count_by_hand():
    # Tx = 6.5 us on OSC2, Tref = 10 us on OSC1: the window closes at 160 us, OSC2 edges at
    # 6.5 ... 156 us are 24, and the preset makes 25
    model = plain_model()
    assert model.direct_count(1.3e-12, 16) == 10
    result = model.convert(1.3e-12, 16)
    assert (result.n, result.swapped) == (25, True)
    assert result.code == pytest.approx(256 / 25)
    assert result.ratio == pytest.approx(16 / 25)
    assert model.exact_code(1.3e-12, 16) == pytest.approx(10.4)


def test_swapped_opening_advance_adds_an_edge():
    # OSC2's first edge 4 us early, at 2.5 us: edges at 2.5 ... 158.5 us are 25
    assert plain_model(opening_advance=4e-6).swapped_count(1.3e-12, 16) == 26


def test_quantization_is_one_sided():
    model = plain_model()
    caps = np.linspace(1.0e-12, 6.8e-12, 40)
    for m in (16, 64):
        for cx in caps:
            error = model.convert(cx, m).code - model.exact_code(cx, m)
            assert -1.0 < error <= 1e-9


def test_endpoint_inl_of_a_bent_line():
    assert endpoint_inl([1, 2, 3, 4], [0, 1.5, 2, 3]) == pytest.approx(0.5)
    assert endpoint_inl([1, 2, 3, 4], [0, 0.5, 2, 3]) == pytest.approx(0.5)


# ---- noise

# white from 1 mHz to 1 GHz; the tests pass a floor of 1 mHz, far below every window rate
GRID = np.geomspace(1e-3, 1e9, 1201)
FLOOR = 1e-3


def flat(level):
    return tuple(GRID), tuple(np.full(GRID.size, level))


def noise_of(charger=1e-60, detector=1e-60, temperature=0.0, shared=1e-60):
    """The spectra: each a number for a flat density, or a (freq, psd) pair; shared is flat."""
    charger = flat(charger) if np.isscalar(charger) else charger
    detector = flat(detector) if np.isscalar(detector) else detector
    return Noise(charger_freq=charger[0], charger_psd=charger[1],
                 charger_shared_psd=tuple(np.full(len(charger[0]), shared)), detector_freq=detector[0],
                 detector_psd=detector[1], temperature=temperature)


def band(level, low, high):
    """level from low to high and nearly nothing elsewhere."""
    psd = np.where((GRID >= low) & (GRID <= high), level, level * 1e-12)
    return tuple(GRID), tuple(psd)


def test_white_charger_jitter_by_hand():
    noise = noise_of(charger=1e-26)
    # ramp of 10 us at 2 pF: sqrt(1e-26 A^2/Hz 10 us / 2) / 100 nA = 2.236 ns
    assert window_jitter(PLAIN, noise, 2e-12, "sensor", 1, FLOOR) == pytest.approx(2.2361e-9, rel=2e-3)
    # independent from ramp to ramp, so 64 periods give 8 times one
    assert window_jitter(PLAIN, noise, 2e-12, "sensor", 64, FLOOR) == pytest.approx(8 * 2.2361e-9, rel=2e-3)


def test_floor_leaves_out_the_drift():
    noise = noise_of(charger=1e-26)
    # a floor of 1 kHz takes about 1000 Hz of the 50 kHz noise bandwidth of a 10 us window
    ratio = (window_jitter(PLAIN, noise, 2e-12, "sensor", 1, 1e3) / window_jitter(PLAIN, noise, 2e-12, "sensor", 1,
                                                                                   FLOOR)) ** 2
    assert ratio == pytest.approx(0.98, abs=2e-3)


def test_reset_ktc_jitter_by_hand():
    noise = noise_of(temperature=300.0)
    # sqrt(kT / 2 pF) = 45.5 uV, over 0.5 V in 10 us
    expected = math.sqrt(BOLTZMANN * 300.0 / 2e-12) * 10e-6 / 0.5
    assert expected == pytest.approx(0.910e-9, rel=1e-3)
    assert window_jitter(PLAIN, noise, 2e-12, "sensor", 1, FLOOR) == pytest.approx(expected, rel=1e-6)


def test_fast_detector_noise_adds_trip_by_trip():
    # 1e-14 V^2/Hz from 100 kHz to 1.1 MHz, all above the trips' Nyquist rate of 50 kHz: 100 uV
    # rms at each trip, over 0.5 V in 10 us is 2 ns, and 64 trips add as 8
    noise = noise_of(detector=band(1e-14, 1e5, 1.1e6))
    assert window_jitter(PLAIN, noise, 2e-12, "sensor", 1, FLOOR) == pytest.approx(2e-9, rel=0.02)
    assert window_jitter(PLAIN, noise, 2e-12, "sensor", 64, FLOOR) == pytest.approx(16e-9, rel=0.02)


def test_slow_detector_noise_moves_every_trip_alike():
    # 1e-12 V^2/Hz from 1 Hz to 11 Hz, far below the window rate: 3.16 uV rms that shifts all
    # 64 trips of a window together, so the window takes 64 times one trip's error
    noise = noise_of(detector=band(1e-12, 1.0, 11.0))
    one = math.sqrt(1e-11) * 10e-6 / 0.5
    assert window_jitter(PLAIN, noise, 2e-12, "sensor", 1, FLOOR) == pytest.approx(one, rel=0.03)
    assert window_jitter(PLAIN, noise, 2e-12, "sensor", 64, FLOOR) == pytest.approx(64 * one, rel=0.03)


def test_flicker_does_not_average_in_a_window():
    freq = np.geomspace(1e-1, 1e9, 1001)
    noise = noise_of(charger=(tuple(freq), tuple(1e-22 / freq)))
    one = window_jitter(PLAIN, noise, 2e-12, "sensor", 1)
    window = window_jitter(PLAIN, noise, 2e-12, "sensor", 64)
    # far more than the sqrt(64) of white noise, and less than the 64 of a constant error
    assert 30 * one < window < 64 * one


def test_averaged_flicker_far_above_the_window_rate():
    # floor x window = 100: sinc^2 averages to 1 / (2 x^2), which leaves K / (4 pi^2 window^2 floor^2)
    freq = np.geomspace(1.0, 1e7, 701)
    assert averaged_variance(freq, 1e-22 / freq, 1.0, 100.0) == pytest.approx(1e-22 / (4 * math.pi ** 2 * 1e4),
                                                                             rel=0.02)
    # a longer window averages more of it away
    assert averaged_variance(freq, 1e-22 / freq, 1e-3) > averaged_variance(freq, 1e-22 / freq, 1e-2)


def test_sampled_variance_of_white_noise():
    # white to 1 GHz sampled at 10 us: each sample holds nearly all of it, 1e-18 x 1e9
    freq, psd = flat(1e-18)
    assert sampled_variance(freq, psd, 10e-6, 1, FLOOR) == pytest.approx(1e-9, rel=1e-3)
    assert sampled_variance(freq, psd, 10e-6, 4, FLOOR) == pytest.approx(4e-9, rel=1e-3)


def test_broken_spectrum_fails():
    freq = np.geomspace(10, 1e7, 121)
    for psd in (np.zeros_like(freq), np.full_like(freq, np.nan), -np.ones_like(freq)):
        with pytest.raises(ValueError):
            averaged_variance(freq, psd, 1e-5)
    with pytest.raises(ValueError):
        averaged_variance(freq[::-1], np.ones_like(freq), 1e-5)
    with pytest.raises(ValueError):
        sampled_variance(freq[:1], np.ones(1), 1e-5, 4)
    with pytest.raises(ValueError):
        averaged_variance(freq, np.ones(120), 1e-5)


def test_reading_noise_by_hand():
    noise = noise_of(charger=1e-26)
    model = plain_model()
    # Cx = 4 pF: Tx = 20 us over 64 periods, Tref = 10 us over 128 periods
    error1 = math.sqrt(64 * 1e-26 * 20e-6 / 2) / 100e-9 / (64 * 20e-6)
    error2 = math.sqrt(128 * 1e-26 * 10e-6 / 2) / 100e-9 / (128 * 10e-6)
    expected = math.hypot(error1, error2) * 2.0 * 10e-6 / 5e6
    assert reading_noise(model, noise, noise, 4e-12, 64, FLOOR) == pytest.approx(expected, rel=2e-3)
    # twice the charger's noise density is sqrt(2) in the reading, not 2
    louder = noise_of(charger=2e-26)
    assert reading_noise(model, louder, louder, 4e-12, 64, FLOOR) == pytest.approx(math.sqrt(2) * expected, rel=2e-3)
    with pytest.raises(ValueError):
        reading_noise(model, noise, noise, 1e-12, 64)


def test_shared_bias_noise_cancels_without_delay():
    # with no delay both ramps fill their periods, so the bias noise moves both alike
    quiet = noise_of(charger=1e-26)
    loud = noise_of(charger=1e-26, shared=1e-20)
    model = plain_model()
    assert reading_noise(model, loud, loud, 4e-12, 64, FLOOR) == pytest.approx(
        reading_noise(model, quiet, quiet, 4e-12, 64, FLOOR), rel=1e-9)


def test_shared_bias_noise_by_hand():
    # td = 1 us: Tx = 21 us with a ramp share of 20/21, Tref = 11 us with 10/11; the shared noise
    # of 1e-24 A^2/Hz averaged over 64 Tx leaves the difference of the shares in the ratio
    osc = Oscillator(current=100e-9, trip=0.5, cp_sensor=0.0, cp_reference=0.0, delay=1e-6, pulse=0.2e-6)
    model = Model(osc, osc, cref=2e-12, cpad=0.0, advance1=0.0, advance2=0.0, opening_advance=0.0)
    window = 64 * 21e-6
    relative = (20 / 21 - 10 / 11) * math.sqrt(1e-24 / (2 * window)) / 100e-9
    expected = relative * 21e-6 / 5e6
    noise = noise_of(shared=1e-24)
    assert reading_noise(model, noise, noise, 4e-12, 64, FLOOR) == pytest.approx(expected, rel=0.01)
    # the own noise of the same density is far larger: it does not cancel
    own = noise_of(charger=1e-24)
    assert reading_noise(model, own, own, 4e-12, 64, FLOOR) > 10 * expected


def test_jitter_parts_split_the_sources():
    noise = noise_of(charger=1e-26, detector=band(1e-14, 1e5, 1.1e6), temperature=300.0)
    parts = jitter_parts(PLAIN, noise, 2e-12, "sensor", 1, FLOOR)
    assert parts["charger"] == pytest.approx(2.2361e-9, rel=0.01)
    assert parts["detector"] == pytest.approx(2e-9, rel=0.02)
    assert parts["reset_ktc"] == pytest.approx(0.910e-9, rel=1e-3)
    total = window_jitter(PLAIN, noise, 2e-12, "sensor", 1, FLOOR)
    assert math.sqrt(sum(value ** 2 for value in parts.values())) == pytest.approx(total, rel=1e-6)


# ---- fit

def records_of(osc, loads, cref, path_loads):
    records = []
    for load in loads:
        records.append({"path": "sensor", "load": load, "period": osc.period(load), "ramp": osc.ramp(load),
                        "trip": osc.trip, "pulse": osc.pulse, "advance": 0.1e-6})
    for _ in range(path_loads):
        records.append({"path": "reference", "load": cref, "period": osc.period(cref, "reference"),
                        "ramp": osc.ramp(cref, "reference"), "trip": osc.trip, "pulse": osc.pulse, "advance": 0.2e-6})
    return records


def test_fit_recovers_the_oscillator():
    osc = Oscillator(current=110e-9, trip=0.51, cp_sensor=60e-15, cp_reference=45e-15, delay=0.35e-6, pulse=0.17e-6)
    fitted = fit_oscillator(records_of(osc, [1.25e-12, 2.45e-12], 2.01e-12, 2), 2.01e-12)
    for name in ("current", "trip", "cp_sensor", "cp_reference", "delay", "pulse"):
        assert getattr(fitted, name) == pytest.approx(getattr(osc, name), rel=1e-9)


def test_fit_needs_two_loads_and_a_reference():
    osc = PLAIN
    with pytest.raises(RuntimeError):
        fit_oscillator(records_of(osc, [1e-12], 2e-12, 1), 2e-12)
    with pytest.raises(RuntimeError):
        fit_oscillator(records_of(osc, [1e-12, 2e-12], 2e-12, 0), 2e-12)


def test_model_from_runs_takes_each_advance_from_its_pass():
    osc = Oscillator(current=110e-9, trip=0.51, cp_sensor=60e-15, cp_reference=45e-15, delay=0.35e-6, pulse=0.17e-6)
    sensor = records_of(osc, [1.25e-12, 2.45e-12], 2.01e-12, 0)
    reference = records_of(osc, [], 2.01e-12, 1)[0]
    direct = [[sensor[0], reference], [sensor[1], reference]]
    swapped = [[reference, {**sensor[0], "advance": -0.3e-6}], [reference, {**sensor[1], "advance": -0.3e-6}]]
    model = model_from(direct, swapped, 2.01e-12)
    assert (model.advance1, model.advance2, model.opening_advance) == pytest.approx((0.1e-6, 0.2e-6, -0.3e-6))
    # the slope of Tx / Tref against Cx / Cref
    assert direct_gain(direct, 2.01e-12) == pytest.approx(osc.slope() * 2.01e-12 / osc.period(2.01e-12, "reference"))
    assert model.gain() == pytest.approx(direct_gain(direct, 2.01e-12))


# ---- parameter file

NOISE = Noise(charger_freq=(10.0, 1e3, 1e5), charger_psd=(2.3e-23, 3.1e-25, 2.3e-25),
              charger_shared_psd=(9.1e-23, 4.0e-25, 1.1e-25), detector_freq=(10.0, 1e6, 1e9),
              detector_psd=(5.3e-12, 5.3e-14, 1e-20), temperature=300.15)


def test_parameters_survive_the_file(tmp_path):
    model = plain_model(1e-7, 2e-7, -3e-8)
    write_parameters(tmp_path / "p.json", model, NOISE, NOISE, {"corner": "typ"})
    again, noise1, noise2 = read_parameters(tmp_path / "p.json")
    assert again == model
    assert noise1 == NOISE and noise2 == NOISE


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_parameters(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"cref": 2e-12, "osc1": {')
    with pytest.raises(ValueError):
        read_parameters(path)
    path.write_text("[1, 2]")
    with pytest.raises(ValueError):
        read_parameters(path)


@pytest.mark.parametrize("section, key, value", [
    ("osc1", "current", None), ("osc2", "delay", float("nan")), ("noise1", "charger_psd", "loud"),
    ("noise2", "detector_freq", [10.0]), ("noise1", "detector_psd", [1e-12, float("nan"), 1e-14]),
    ("noise2", "charger_psd", [1e-24, -1e-25, 1e-25]), ("noise1", "charger_shared_psd", [1e-24, 1e-25]),
    ("noise2", "charger_shared_psd", None),
    ("noise2", "temperature", float("inf")), (None, "opening_advance", None), (None, "cref", True),
])
def test_missing_or_broken_parameter_fails(tmp_path, section, key, value):
    path = tmp_path / "p.json"
    write_parameters(path, plain_model(), NOISE, NOISE)
    data = json.loads(path.read_text())
    block = data[section] if section else data
    if value is None:
        del block[key]
    else:
        block[key] = value
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        read_parameters(path)


# ---- own and shared charger noise

def test_split_charger_by_hand():
    # one charger at 1 V/rtHz through 1 V per uA is 1e-12 A^2/Hz; the difference of two at
    # sqrt(0.5) V/rtHz holds 0.25e-12 A^2/Hz of each one's own noise, so the bias gives 0.75e-12
    own, shared = split_charger([1.0, 2.0], [math.sqrt(0.5), math.sqrt(2.0)])
    assert own == pytest.approx([0.25e-12, 1.0e-12])
    assert shared == pytest.approx([0.75e-12, 3.0e-12])
    # swapped inputs do not give the same split
    own, shared = split_charger([math.sqrt(0.5), math.sqrt(2.0)], [1.0, 2.0])
    assert own == pytest.approx([0.5e-12, 2.0e-12])
    assert np.all(shared < 1e-17)


@pytest.mark.parametrize("single, difference", [
    ([1.0, 2.0], [1.0]), ([1.0, float("nan")], [1.0, 1.0]), ([1.0, 2.0], [0.0, 1.0]), ([[1.0, 2.0]], [[1.0, 2.0]]),
])
def test_split_charger_refuses_a_broken_spectrum(single, difference):
    with pytest.raises(ValueError):
        split_charger(single, difference)


def test_nodesets_go_ahead_of_the_control():
    deck = "title\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    seeded = with_nodesets(deck, {"xtrimc.a0": 0.7842, "pbc": 0.5411, "n.xbias.xr1.nr1#i1": 0.06})
    assert seeded == ("title\nv1 a 0 1\n.nodeset v(pbc)=0.5411\n.nodeset v(xtrimc.a0)=0.7842\n"
                      ".control\nop\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        with_nodesets(deck, {})
    with pytest.raises(RuntimeError):
        with_nodesets("title\nv1 a 0 1\n.end\n", {"pbc": 0.5})
