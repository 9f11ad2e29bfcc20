"""Measurements on grucap conversions and oscillator runs."""

import math
import re
from typing import NamedTuple

import numpy as np

MIM_AREA_F_PER_M2 = 1.5e-3
MIM_PERIMETER_F_PER_M = 40e-12
TRIM_MAX = 15

# cap corner to MIM area factor, keyed as SIGNOFF_CAP names them
CAP_AREA_FACTOR = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

# sensor pad at CX = 0.4 V, typical (cparasitic 200 fF plus both ESD diodes)
CPAD_NOMINAL = 252.1e-15

# trim step per LSB as a share of the charge current, from the oscillator block bench at typical
# (osc_block, schematic); it is 0.420 to 0.439 % over the corners
TRIM_STEP = 0.00437

_VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)")


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    return value


def _finite_array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds something that is not a number") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def code_lsb(n, m, swapped):
    """Conversion result in LSB of Cref/m: n direct, m*m/n swapped."""
    n = _finite("n", n)
    m = _finite("m", m)
    if m <= 0:
        raise ValueError(f"m must be positive, got {m}")
    if n < 0:
        raise ValueError(f"n must not be negative, got {n}")
    if not swapped:
        return n
    if n <= 0:
        raise ValueError("a swapped conversion needs n > 0")
    return m * m / n


class Reading(NamedTuple):
    n: int
    m: int
    swapped: bool
    code: float
    ratio: float
    cx_pad: float


def _whole(name, value):
    value = _finite(name, value)
    if abs(value - round(value)) > 0.1:
        raise ValueError(f"{name} is not a whole count: {value}")
    return round(value)


def reading(n, m, swapped, cref):
    """The result pins as a code in LSB, the ratio N/M (M/N swapped) and Cref times that ratio.

    The code is M (Cx + Cpad + C0) / (Cref + C0), so Cref times the ratio still carries the
    gain and offset error of the oscillators' offset C0.
    """
    n = _whole("n", n)
    m = _whole("m", m)
    level = _finite("swapped", swapped)
    if min(abs(level), abs(level - 1)) > 0.1:
        raise ValueError(f"swapped is neither low nor high: {level}")
    cref = _finite("cref", cref)
    if cref <= 0:
        raise ValueError(f"cref must be positive, got {cref}")

    code = code_lsb(n, m, level > 0.5)
    ratio = code / m
    return Reading(n, m, level > 0.5, code, ratio, cref * ratio)


def endpoint_inl(caps, codes):
    """Largest |code - line| over the interior points, for the line through the end points."""
    caps = _finite_array("caps", caps)
    codes = _finite_array("codes", codes)
    if caps.size != codes.size:
        raise ValueError(f"{caps.size} caps against {codes.size} codes")
    if caps.size < 3:
        raise ValueError("the endpoint fit needs at least 3 points")
    if np.any(np.diff(caps) <= 0):
        raise ValueError("caps must be strictly ascending")

    slope = (codes[-1] - codes[0]) / (caps[-1] - caps[0])
    line = codes[0] + slope * (caps - caps[0])
    return float(np.max(np.abs(codes[1:-1] - line[1:-1])))


def err_lsb(code, m, cx, cpad, cref):
    """Code error |code - m (cx + cpad) / cref| in LSB."""
    code = _finite("code", code)
    m = _finite("m", m)
    cx = _finite("cx", cx)
    cpad = _finite("cpad", cpad)
    cref = _finite("cref", cref)
    if cref <= 0 or m <= 0:
        raise ValueError("cref and m must be positive")
    return abs(code - m * (cx + cpad) / cref)


def cref_corner(units=16, w=9.1e-6, l=9.1e-6, area_factor=1.0):
    """Reference capacitance of the cap_cmim array at a cap corner's area factor."""
    for name, value in (("w", w), ("l", l), ("area_factor", area_factor)):
        if _finite(name, value) <= 0:
            raise ValueError(f"{name} must be positive, got {value}")
    if int(units) != units or units < 1:
        raise ValueError(f"units must be a positive whole number, got {units}")
    unit = w * l * MIM_AREA_F_PER_M2 * area_factor + 2 * (w + l) * MIM_PERIMETER_F_PER_M
    return units * unit


def period(times, min_cycles=4):
    """Mean period from rising-edge times over at least min_cycles periods."""
    times = _finite_array("times", times)
    if min_cycles < 1:
        raise ValueError("min_cycles must be at least 1")
    if times.size < min_cycles + 1:
        raise ValueError(f"{times.size} edges give fewer than {min_cycles} periods")
    if np.any(np.diff(times) <= 0):
        raise ValueError("edge times must be strictly ascending")
    return float((times[-1] - times[0]) / (times.size - 1))


class Coupling(NamedTuple):
    shift_pct: float
    low_pct: float
    high_pct: float
    mean_pct: float
    scatter_pct: float
    phase_gap: float
    held: int
    clean: int


def coupling_shift(victim, aggressor, least=12):
    """How far the other oscillator's resets move the victim's periods, in percent.

    A victim period holds a reset when an aggressor edge falls strictly between its two edges,
    and is clean otherwise. Each period is compared with a median line through the clean
    periods against their mid-times (Theil-Sen), which is their median when they do not drift.
    The shift is that of the single worst period that holds a reset, as one reset moves one
    period. The scatter is the range of the clean periods about the line, and the phase gap the
    largest gap between the resets' places in their periods, as a share of a period.
    """
    victim = _finite_array("victim", victim)
    aggressor = _finite_array("aggressor", aggressor)
    for name, edges in (("victim", victim), ("aggressor", aggressor)):
        if np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name} edge times must be strictly ascending")
    if victim.size < 2:
        raise ValueError(f"{victim.size} victim edges give no period")

    # periods and the resets inside them
    starts, ends = victim[:-1], victim[1:]
    periods = ends - starts
    middles = (starts + ends) / 2
    first = np.searchsorted(aggressor, starts, side="right")
    last = np.searchsorted(aggressor, ends, side="left")
    held = last > first
    counts = {"holding a reset": int(held.sum()), "clean": int((~held).sum())}
    for name, count in counts.items():
        if count < least:
            raise ValueError(f"{count} victim periods {name}, {least} needed")

    # median line through the clean periods
    times, clean = middles[~held], periods[~held]
    pairs = np.triu_indices(times.size, 1)
    slope = float(np.median((clean[pairs[1]] - clean[pairs[0]]) / (times[pairs[1]] - times[pairs[0]])))
    offset = float(np.median(clean - slope * times))
    if offset + slope * middles.min() <= 0 or offset + slope * middles.max() <= 0:
        raise ValueError("the clean periods do not trend to a positive period")
    ratios = periods / (offset + slope * middles) - 1

    # where the resets fall
    resets = aggressor[(aggressor > victim[0]) & (aggressor < victim[-1])]
    index = np.searchsorted(victim, resets, side="right") - 1
    phases = np.sort((resets - victim[index]) / periods[index])
    phase_gap = float(np.max(np.diff(np.concatenate([phases, [phases[0] + 1]]))))

    shifted, scatter = ratios[held] * 100, ratios[~held] * 100
    return Coupling(float(np.max(np.abs(shifted))), float(shifted.min()), float(shifted.max()),
                    float(shifted.mean()), float(scatter.max() - scatter.min()), phase_gap,
                    counts["holding a reset"], counts["clean"])


def gain_slope(x, y):
    """Least-squares slope of y against x."""
    x = _finite_array("x", x)
    y = _finite_array("y", y)
    if x.size != y.size:
        raise ValueError(f"{x.size} x values against {y.size} y values")
    if np.unique(x).size < 2:
        raise ValueError("the slope needs at least two distinct x values")
    dx = x - x.mean()
    return float(np.sum(dx * (y - y.mean())) / np.sum(dx * dx))


def mismatch_pct(t1, t2):
    """Signed period mismatch 100 (t1 - t2) / mean, in percent."""
    t1 = _finite("t1", t1)
    t2 = _finite("t2", t2)
    if t1 <= 0 or t2 <= 0:
        raise ValueError("periods must be positive")
    return 100.0 * (t1 - t2) / ((t1 + t2) / 2)


def _check_code(name, code):
    if isinstance(code, bool) or int(code) != code or not 0 <= code <= TRIM_MAX:
        raise ValueError(f"{name} must be a code from 0 to {TRIM_MAX}, got {code}")
    return int(code)


def trim_codes(total, code1=8, code2=8):
    """Codes after moving the periods by total LSB from (code1, code2); positive speeds OSC1 up.

    OSC1 takes the odd LSB, and each code is clamped to the range.
    """
    if isinstance(total, bool) or int(total) != total:
        raise ValueError(f"total must be a whole number of LSB, got {total}")
    code1 = _check_code("code1", code1)
    code2 = _check_code("code2", code2)
    total = int(total)
    sign = 1 if total >= 0 else -1
    share1 = (abs(total) + 1) // 2
    share2 = abs(total) // 2
    new1 = min(max(code1 + sign * share1, 0), TRIM_MAX)
    new2 = min(max(code2 - sign * share2, 0), TRIM_MAX)
    return new1, new2


def trim_pick(t1, t2, step, code1=8, code2=8):
    """Trim codes (code1, code2) that equalize the periods of OSC1 and OSC2."""
    step = _finite("step", step)
    if step <= 0:
        raise ValueError(f"step must be positive, got {step}")
    _check_code("code1", code1)
    _check_code("code2", code2)

    # A slow OSC1 (positive mismatch) needs more current in OSC1 and less in OSC2.
    needed = mismatch_pct(t1, t2) / 100.0 / step
    total = int(math.floor(abs(needed) + 0.5))
    return trim_codes(total if needed >= 0 else -total, code1, code2)


def trim_neighbour(t1, t2, code1, code2, start1=8, start2=8):
    """The codes one LSB further in the direction that the measured residual asks for."""
    mismatch = mismatch_pct(t1, t2)
    for name, code in (("code1", code1), ("code2", code2), ("start1", start1), ("start2", start2)):
        _check_code(name, code)
    total = (code1 - start1) - (code2 - start2)
    return trim_codes(total + (1 if mismatch >= 0 else -1), start1, start2)


def trim_closest(trials):
    """The trial (code1, code2, mismatch_pct) with the smallest residual, from (code1, code2, t1, t2) trials."""
    best = None
    for trial in trials:
        if len(trial) != 4:
            raise ValueError(f"a trial is (code1, code2, t1, t2), got {trial!r}")
        code1, code2, t1, t2 = trial
        _check_code("code1", code1)
        _check_code("code2", code2)
        mismatch = mismatch_pct(t1, t2)
        if best is None or abs(mismatch) < abs(best[2]):
            best = (int(code1), int(code2), mismatch)
    if best is None:
        raise ValueError("no trials to choose from")
    return best


def trim_step(mismatch_a, total_a, mismatch_b, total_b):
    """Trim step per LSB as a share of the period, from two runs at different codes."""
    mismatch_a = _finite("mismatch_a", mismatch_a)
    mismatch_b = _finite("mismatch_b", mismatch_b)
    if total_a == total_b:
        raise ValueError("the step needs two runs at different totals")
    return (mismatch_a - mismatch_b) / 100.0 / (total_b - total_a)


def trim_within_half_step(residual_pct, step):
    """True when a residual is at most half of the measured step, so no neighbouring code is closer."""
    residual_pct = _finite("residual_pct", residual_pct)
    step = _finite("step", step)
    if step == 0:
        raise ValueError("the step is zero")
    return abs(residual_pct) / 100.0 <= abs(step) / 2


def parse_values(text, names):
    """Values of the wanted 'name = number' lines of an ngspice log, the last one of each name."""
    found = {}
    for line in text.splitlines():
        match = _VALUE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)

    values = {}
    for name in names:
        key = name.lower()
        if key not in found:
            raise ValueError(f"{name} is missing")
        values[name] = _finite(name, found[key])
    return values
