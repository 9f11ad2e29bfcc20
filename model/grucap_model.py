"""Behavioural model of grucap: two relaxation oscillators, their edge counts and their jitter.

Each oscillator ramps its load from reset with a current I up to its trip level VT, and a delay td
(detector delay and reset pulse) later it starts the next ramp, so T = (C + Cp) VT / I + td. The
logic counts edges of the two oscillators exactly as grucap_ctrl does, with the first ramp of each
pass starting from reset with no pulse before it. The jitter is an estimate from .noise spectra,
because ngspice has no periodic noise analysis and its devices are silent in transient.
"""

import json
import math
from dataclasses import dataclass, fields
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
    charger_white: float      # A^2/Hz
    charger_flicker: float    # A^2, the K of K/f
    detector_white: float     # V^2/Hz, input-referred
    detector_flicker: float   # V^2, the K of K/f
    detector_bandwidth: float  # Hz, noise bandwidth of the detector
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

    A lead is how much earlier than one whole period after its start an oscillator's first edge
    comes. In the direct pass both start from a long reset together. In the swapped pass OSC2 is
    held for the one OSC1 pulse that opens the window, and its lead runs from that OSC1 edge.
    """
    osc1: Oscillator
    osc2: Oscillator
    cref: float
    cpad: float
    lead1: float
    lead2: float
    opening_lead: float

    # direct state: OSC1 on the sensor, OSC2 on Cref, both released together at 0
    def direct_count(self, cx, m):
        load = cx + self.cpad
        period1 = self.osc1.period(load)
        period2 = self.osc2.period(self.cref, "reference")
        close = period1 - self.lead1 + (m - 1) * period1
        first2 = period2 - self.lead2
        # OSC2 edges strictly before the M-th OSC1 edge
        return edges_before(close - first2, period2)

    # swapped state: OSC1 on Cref, OSC2 on the sensor, window opened by an OSC1 edge at 0
    def swapped_count(self, cx, m):
        period2 = self.osc2.period(cx + self.cpad)
        close = m * self.osc1.period(self.cref, "reference")
        first2 = period2 - self.opening_lead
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


def endpoint_inl(caps, codes):
    caps = np.asarray(caps, dtype=float)
    codes = np.asarray(codes, dtype=float)
    line = codes[0] + (codes[-1] - codes[0]) * (caps - caps[0]) / (caps[-1] - caps[0])
    return float(np.max(np.abs(codes - line)))


# ---- jitter

def flicker_share(window, floor=FLICKER_FLOOR_HZ):
    """Integral of sinc^2(pi f window) / f from floor upwards: the K/f noise left in a window average."""
    if window <= 0 or floor <= 0:
        raise ValueError("window and floor must be positive")
    top = 1e4 / window
    freq = np.geomspace(floor, max(top, 10 * floor), 20001)
    x = np.pi * freq * window
    weight = (np.sin(x) / x) ** 2
    body = np.trapezoid(weight, np.log(freq))
    # tail above top, where sinc^2 averages to 1 / (2 x^2)
    tail = 1.0 / (4 * np.pi ** 2 * window ** 2 * freq[-1] ** 2)
    return float(body + tail)


def window_jitter(osc, noise, load, path, periods):
    """Rms error of the time taken by `periods` whole periods (one period when periods = 1).

    White terms are independent from ramp to ramp and add as periods; flicker shifts every ramp of
    the window alike, so its error grows as periods itself.
    """
    ramp = osc.ramp(load, path)
    window = periods * osc.period(load, path)
    node = load + osc.parasitic(path)
    per_ramp = (noise.charger_white * ramp / (2 * osc.current ** 2)
                + (ramp / osc.trip) ** 2 * noise.detector_white * noise.detector_bandwidth
                + (ramp / osc.trip) ** 2 * BOLTZMANN * noise.temperature / node)
    drift = ((noise.charger_flicker / osc.current ** 2 + noise.detector_flicker / osc.trip ** 2)
             * flicker_share(window))
    return math.sqrt(periods * per_ramp + (periods * ramp) ** 2 * drift)


def jitter_parts(osc, noise, load, path="sensor"):
    """Rms of one period from each source, in seconds."""
    ramp = osc.ramp(load, path)
    node = load + osc.parasitic(path)
    period = osc.period(load, path)
    return {
        "charger_white": math.sqrt(noise.charger_white * ramp / 2) / osc.current,
        "charger_flicker": ramp * math.sqrt(noise.charger_flicker * flicker_share(period)) / osc.current,
        "detector_white": ramp / osc.trip * math.sqrt(noise.detector_white * noise.detector_bandwidth),
        "detector_flicker": ramp / osc.trip * math.sqrt(noise.detector_flicker * flicker_share(period)),
        "reset_ktc": ramp / osc.trip * math.sqrt(BOLTZMANN * noise.temperature / node),
    }


def reading_noise(model, noise1, noise2, cx, m):
    """Rms of the capacitance reading, without quantization, in the direct state (Cx above Cref).

    OSC1 times a window of m periods and OSC2 counts about n periods inside it, so the ratio takes
    the relative error of both. The model turns a ratio error into a capacitance through the
    slope of Tx against Cx.
    """
    load = cx + model.cpad
    tx = model.osc1.period(load)
    tref = model.osc2.period(model.cref, "reference")
    if tx < tref:
        raise ValueError("the reading noise is worked out for the direct state only")
    counted = m * tx / tref
    error1 = window_jitter(model.osc1, noise1, load, "sensor", m) / (m * tx)
    error2 = window_jitter(model.osc2, noise2, model.cref, "reference", counted) / (counted * tref)
    ratio = tx / tref
    return math.hypot(error1, error2) * ratio * tref / model.osc1.slope()


# ---- spectra

def split_spectrum(freq, psd, low=FLICKER_FLOOR_HZ, high=1e5):
    """White level and flicker K of a noise density psd = white + K / f, fitted from low to high."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.shape != psd.shape or freq.ndim != 1:
        raise ValueError("freq and psd must be flat and of one length")
    if not np.all(np.isfinite(psd)) or not np.all(np.isfinite(freq)):
        raise ValueError("the spectrum holds a value that is not finite")
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 4:
        raise ValueError(f"fewer than 4 points of the spectrum between {low:g} and {high:g} Hz")
    if np.any(psd[band] <= 0):
        raise ValueError("the spectrum is not positive in the fitted band")
    # relative least squares, so that both ends of the band weigh alike
    rows = np.column_stack([1 / psd[band], 1 / (freq[band] * psd[band])])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones(np.count_nonzero(band)), rcond=None)
    if white <= 0:
        raise ValueError(f"the fitted white noise is not positive: {white:g}")
    return float(white), float(max(flicker, 0.0))


def noise_bandwidth(freq, gain_squared):
    """Equivalent noise bandwidth of a low-pass from its squared gain on a rising frequency grid."""
    freq = np.asarray(freq, dtype=float)
    gain_squared = np.asarray(gain_squared, dtype=float)
    if freq.shape != gain_squared.shape or freq.size < 4 or np.any(np.diff(freq) <= 0):
        raise ValueError("the gain needs a rising frequency grid of at least 4 points")
    if not np.all(np.isfinite(gain_squared)) or gain_squared[0] <= 0:
        raise ValueError("the gain is not positive and finite")
    if gain_squared[-1] > 0.01 * gain_squared[0]:
        raise ValueError("the gain has not rolled off by the top of the grid")
    return float(np.trapezoid(gain_squared, freq) / gain_squared[0])


# ---- parameter file

OSCILLATOR_KEYS = [field.name for field in fields(Oscillator)]
NOISE_KEYS = [field.name for field in fields(Noise)]
MODEL_KEYS = ["cref", "cpad", "lead1", "lead2", "opening_lead"]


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
    return {name: _finite(f"{where}: {key}.{name}", block.get(name)) for name in names}


def write_parameters(path, model, noise1, noise2, extra=None):
    data = {name: getattr(model, name) for name in MODEL_KEYS}
    for index, (osc, noise) in enumerate(((model.osc1, noise1), (model.osc2, noise2)), 1):
        data[f"osc{index}"] = {name: getattr(osc, name) for name in OSCILLATOR_KEYS}
        data[f"noise{index}"] = {name: getattr(noise, name) for name in NOISE_KEYS}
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
    for index, osc in enumerate(oscillators, 1):
        if osc.current <= 0 or osc.trip <= 0 or osc.delay < 0 or osc.pulse <= 0:
            raise ValueError(f"{path}: osc{index} needs a positive current, trip level and pulse")
    model = Model(*oscillators, **top)
    return model, noises[0], noises[1]
