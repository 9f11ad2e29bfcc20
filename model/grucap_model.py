"""Behavioural model of grucap: two relaxation oscillators, their edge counts and their jitter.

Each oscillator ramps its load from reset with a current I up to its trip level VT, and a delay td
(detector delay and reset pulse) later it starts the next ramp, so T = (C + Cp) VT / I + td. The
logic counts edges of the two oscillators exactly as grucap_ctrl does, with the first ramp of each
pass starting from reset with no pulse before it. The jitter is an estimate from .noise spectra,
because ngspice has no periodic noise analysis and its devices are silent in transient.
"""

import json
import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

# Noise below this frequency is taken as drift that the humidity calibration follows.
FLICKER_FLOOR_HZ = 100.0

FAST_M = 16
FINE_M = 64

# Direct pass ends with ERR past 4M + 4 counts, the swapped pass past 3M + 1.
DIRECT_LIMIT = 4
SWAPPED_LIMIT = 3


@dataclass(frozen=True)
class Oscillator:
    current: float        # A, effective charge current over the ramp
    trip: float           # V, trip level VT
    cp_sensor: float      # F, parasitic on T with the sensor path switched in
    cp_reference: float   # F, parasitic on T with the Cref path switched in
    delay: float          # s, td: detector delay plus reset pulse
    pulse: float          # s, output high time (the reset pulse)

    def slope(self):
        return self.trip / self.current

    def ramp(self, load, path="sensor"):
        return (load + self.parasitic(path)) * self.trip / self.current

    def period(self, load, path="sensor"):
        return self.ramp(load, path) + self.delay

    def parasitic(self, path):
        if path == "sensor":
            return self.cp_sensor
        if path == "reference":
            return self.cp_reference
        raise ValueError(f"unknown load path {path!r}")

    def offset(self, path="sensor"):
        """C0 = Cp + I td / VT, the capacitance that the oscillator adds to its load."""
        return self.parasitic(path) + self.current * self.delay / self.trip


@dataclass(frozen=True)
class Noise:
    """Noise densities from .noise on rising frequency grids, white and flicker together."""
    charger_freq: tuple       # Hz
    charger_psd: tuple        # A^2/Hz, the charger's own current noise with T held
    charger_shared_psd: tuple  # A^2/Hz, the part of it from the bias that both chargers share
    detector_freq: tuple      # Hz
    detector_psd: tuple       # V^2/Hz, the detector's output noise over its low-frequency gain squared
    temperature: float        # K, for the kT/C of the reset


@dataclass(frozen=True)
class Conversion:
    n: int
    m: int
    swapped: bool
    err: bool

    @property
    def code(self):
        """Result in LSB of Cref/M: N direct, M*M/N swapped."""
        return self.m * self.m / self.n if self.swapped else float(self.n)

    @property
    def ratio(self):
        return self.m / self.n if self.swapped else self.n / self.m


@dataclass(frozen=True)
class Model:
    """Both oscillators, the loads, and where the first edge of each pass falls.

    An advance is how much earlier than one whole period after its start an oscillator's first edge
    comes. In the direct pass both start from a long reset together. In the swapped pass OSC2 is
    held for the one OSC1 pulse that opens the window, and its advance runs from that OSC1 edge.
    """
    osc1: Oscillator
    osc2: Oscillator
    cref: float
    cpad: float
    advance1: float
    advance2: float
    opening_advance: float

    # direct state: OSC1 on the sensor, OSC2 on Cref, both released together at 0
    def direct_count(self, cx, m):
        load = cx + self.cpad
        period1 = self.osc1.period(load)
        period2 = self.osc2.period(self.cref, "reference")
        close = period1 - self.advance1 + (m - 1) * period1
        first2 = period2 - self.advance2
        # OSC2 edges strictly before the M-th OSC1 edge
        return edges_before(close - first2, period2)

    # swapped state: OSC1 on Cref, OSC2 on the sensor, window opened by an OSC1 edge at 0
    def swapped_count(self, cx, m):
        period2 = self.osc2.period(cx + self.cpad)
        close = m * self.osc1.period(self.cref, "reference")
        first2 = period2 - self.opening_advance
        # the up-counter is preset to 1 by the first edge
        return 1 + edges_before(close - first2, period2)

    def convert(self, cx, m):
        n = self.direct_count(cx, m)
        if n > DIRECT_LIMIT * m + 3:
            return Conversion(n, m, False, True)
        if n >= m:
            return Conversion(n, m, False, False)
        n = self.swapped_count(cx, m)
        return Conversion(n, m, True, n > SWAPPED_LIMIT * m or n < m)

    def exact_code(self, cx, m):
        """Code without quantization: M Tx / Tref direct, M Tref / Tx swapped turned into M*M/N."""
        tx = self.osc1.period(cx + self.cpad)
        tref = self.osc2.period(self.cref, "reference")
        if tx >= tref:
            return m * tx / tref
        tref = self.osc1.period(self.cref, "reference")
        tx = self.osc2.period(cx + self.cpad)
        return m * tx / tref

    def gain(self):
        """Slope of Tx / Tref against Cx / Cref in the direct state."""
        return self.osc1.slope() * self.cref / self.osc2.period(self.cref, "reference")

    def gain_mismatch(self):
        """Relative difference of the two oscillators' slopes VT / I."""
        return self.osc1.slope() / self.osc2.slope() - 1


def edges_before(span, period):
    """Edges at 0, T, 2T, ... that fall strictly before span."""
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    if span <= 0:
        return 0
    return int(math.ceil(span / period))


def endpoint_line(caps, codes):
    """The straight line through the first and the last code."""
    caps = np.asarray(caps, dtype=float)
    codes = np.asarray(codes, dtype=float)
    return codes[0] + (codes[-1] - codes[0]) * (caps - caps[0]) / (caps[-1] - caps[0])


def endpoint_inl(caps, codes):
    return float(np.max(np.abs(np.asarray(codes, dtype=float) - endpoint_line(caps, codes))))


# ---- jitter

def _fine_grid(freq, psd, low, high, points=20001):
    """psd interpolated log-log onto a fine grid from low to high, held flat past the last point."""
    grid = np.geomspace(low, high, points)
    density = np.exp(np.interp(np.log(grid), np.log(freq), np.log(psd)))
    return grid, density


def averaged_variance(freq, psd, window, floor=FLICKER_FLOOR_HZ):
    """Variance of a noise averaged over a window: the integral of psd sinc^2(pi f window) from floor up.

    Noise well below 1 / window passes whole, so flicker hardly averages. Above 10 / window the
    sinc^2 is replaced by its mean, 1 / (2 (pi f window)^2).
    """
    freq, psd = _spectrum(freq, psd)
    if window <= 0:
        raise ValueError("the window must be positive")
    corner = max(10 / window, 10 * floor)
    grid, density = _fine_grid(freq, psd, floor, corner)
    x = np.pi * grid * window
    body = np.trapezoid(density * (np.sin(x) / x) ** 2, grid)
    if freq[-1] > corner:
        grid, density = _fine_grid(freq, psd, corner, freq[-1], 2001)
        body += np.trapezoid(density / (2 * (np.pi * grid * window) ** 2), grid)
    return float(body)


def sampled_variance(freq, psd, period, count, floor=FLICKER_FLOOR_HZ):
    """Variance of the sum of count samples of a noise, one a period, as the trips take the detector's noise.

    Noise below half the trip rate moves the samples of a window alike; above it the samples are
    taken as independent, each with that part's power.
    """
    freq, psd = _spectrum(freq, psd)
    nyquist = 0.5 / period
    total = 0.0
    if nyquist > floor:
        grid, density = _fine_grid(freq, psd, floor, nyquist)
        x = np.pi * grid * count * period
        total += count ** 2 * float(np.trapezoid(density * (np.sin(x) / x) ** 2, grid))
    if freq[-1] > nyquist:
        grid, density = _fine_grid(freq, psd, max(nyquist, floor), freq[-1])
        total += count * float(np.trapezoid(density, grid))
    return total


def _spectrum(freq, psd):
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise ValueError("a spectrum needs frequencies and densities of one length, at least 2")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise ValueError("the spectrum holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("the frequencies must be positive and rising")
    if np.any(psd <= 0):
        raise ValueError("the spectrum is not positive everywhere")
    return freq, psd


def window_jitter(osc, noise, load, path, periods, floor=FLICKER_FLOOR_HZ):
    """Rms error of the time taken by `periods` whole periods (one period when periods = 1).

    The charger's current noise acts through its average over the window. The detector's noise
    and the reset's kT/C shift each trip, and each trip starts the next ramp, so the errors of a
    window's trips add up.
    """
    ramp = osc.ramp(load, path)
    period = osc.period(load, path)
    node = load + osc.parasitic(path)
    charger = (periods * ramp / osc.current) ** 2 * averaged_variance(noise.charger_freq, noise.charger_psd,
                                                                      periods * period, floor)
    detector = (ramp / osc.trip) ** 2 * sampled_variance(noise.detector_freq, noise.detector_psd, period, periods,
                                                         floor)
    reset = periods * (ramp / osc.trip) ** 2 * BOLTZMANN * noise.temperature / node
    return math.sqrt(charger + detector + reset)


def jitter_parts(osc, noise, load, path="sensor", periods=1, floor=FLICKER_FLOOR_HZ):
    """Rms error of `periods` periods from each source of the oscillator's own, in seconds."""
    quiet_charger = replace(noise, charger_psd=tuple(1e-60 for _ in noise.charger_freq))
    quiet_detector = replace(noise, detector_psd=tuple(1e-60 for _ in noise.detector_freq))
    ramp = osc.ramp(load, path)
    node = load + osc.parasitic(path)
    reset = math.sqrt(periods * BOLTZMANN * noise.temperature / node) * ramp / osc.trip
    both = window_jitter(osc, noise, load, path, periods, floor) ** 2
    return {
        "charger": math.sqrt(max(both - window_jitter(osc, quiet_charger, load, path, periods, floor) ** 2, 0.0)),
        "detector": math.sqrt(max(both - window_jitter(osc, quiet_detector, load, path, periods, floor) ** 2, 0.0)),
        "reset_ktc": reset,
    }


def reading_noise(model, noise1, noise2, cx, m, floor=FLICKER_FLOOR_HZ):
    """Rms of the capacitance reading, without quantization, in the direct state (Cx above Cref).

    OSC1 times a window of m periods and OSC2 counts about n periods inside it, so the ratio takes
    the relative error of both, which are independent for each oscillator's own noise. The bias
    noise that both chargers share scales both ramps alike over the same window and cancels in
    the ratio, except for the difference of the two oscillators' ramp shares of their periods
    (the delays do not scale with it). The model turns a ratio error into a capacitance through
    the slope of Tx against Cx.
    """
    load = cx + model.cpad
    tx = model.osc1.period(load)
    tref = model.osc2.period(model.cref, "reference")
    if tx < tref:
        raise ValueError("the reading noise is worked out for the direct state only")
    counted = m * tx / tref
    error1 = window_jitter(model.osc1, noise1, load, "sensor", m, floor) / (m * tx)
    error2 = window_jitter(model.osc2, noise2, model.cref, "reference", counted, floor) / (counted * tref)
    shares = model.osc1.ramp(load) / tx - model.osc2.ramp(model.cref, "reference") / tref
    shared = abs(shares) * math.sqrt(averaged_variance(noise1.charger_freq, noise1.charger_shared_psd, m * tx,
                                                       floor)) / model.osc1.current
    ratio = tx / tref
    return math.sqrt(error1 ** 2 + error2 ** 2 + shared ** 2) * ratio * tref / model.osc1.slope()


# ---- parameter file

OSCILLATOR_KEYS = [field.name for field in fields(Oscillator)]
NOISE_KEYS = [field.name for field in fields(Noise)]
MODEL_KEYS = ["cref", "cpad", "advance1", "advance2", "opening_advance"]


def _finite(where, value):
    if isinstance(value, bool):
        raise ValueError(f"{where} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{where} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{where} is not finite: {value!r}")
    return number


def _section(data, key, names, where):
    block = data.get(key)
    if not isinstance(block, dict):
        raise ValueError(f"{where}: no {key} section")
    values = {}
    for name in names:
        value = block.get(name)
        if isinstance(value, list):
            values[name] = tuple(_finite(f"{where}: {key}.{name}", item) for item in value)
            if len(values[name]) < 2:
                raise ValueError(f"{where}: {key}.{name} holds fewer than 2 values")
        else:
            values[name] = _finite(f"{where}: {key}.{name}", value)
    return values


def write_parameters(path, model, noise1, noise2, extra=None):
    data = {name: getattr(model, name) for name in MODEL_KEYS}
    for index, (osc, noise) in enumerate(((model.osc1, noise1), (model.osc2, noise2)), 1):
        data[f"osc{index}"] = {name: getattr(osc, name) for name in OSCILLATOR_KEYS}
        data[f"noise{index}"] = {name: (list(value) if isinstance(value, tuple) else value)
                                 for name, value in ((name, getattr(noise, name)) for name in NOISE_KEYS)}
    if extra:
        data["blocks"] = extra
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


def read_parameters(path):
    """Model and noise of both oscillators from a parameter file; anything missing or not finite raises."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path}: not a parameter object")
    top = {name: _finite(f"{path}: {name}", data.get(name)) for name in MODEL_KEYS}
    oscillators = [Oscillator(**_section(data, f"osc{index}", OSCILLATOR_KEYS, path)) for index in (1, 2)]
    noises = [Noise(**_section(data, f"noise{index}", NOISE_KEYS, path)) for index in (1, 2)]
    for index, noise in enumerate(noises, 1):
        for kind, freq in (("charger", "charger"), ("charger_shared", "charger"), ("detector", "detector")):
            try:
                _spectrum(getattr(noise, f"{freq}_freq"), getattr(noise, f"{kind}_psd"))
            except ValueError as error:
                raise ValueError(f"{path}: noise{index} {kind}: {error}") from None
    for index, osc in enumerate(oscillators, 1):
        if osc.current <= 0 or osc.trip <= 0 or osc.delay < 0 or osc.pulse <= 0:
            raise ValueError(f"{path}: osc{index} needs a positive current, trip level and pulse")
    model = Model(*oscillators, **top)
    return model, noises[0], noises[1]
