"""Oscillator edges checked against the level that their timing node reached."""

from pathlib import Path

import numpy as np

# An edge counts as a trip when its ramp peaked within this share of the median peak, and
# the node was reset below RESET_SHARE of that peak before the next edge. A latch that fires
# on its own shows as a ramp cut off short of the trip level, or as a runt edge after which
# the node goes on rising.
TRIP_TOLERANCE = 0.05
RESET_SHARE = 0.1


def read_wrdata(path, count):
    """Time and the count value columns of an ngspice wrdata file, which repeats time before each vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns of at least 2 rows, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: holds a value that is not finite")
    time = table[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(table[:, column], time):
            raise ValueError(f"{path}: the vectors do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not strictly ascending")
    return time, [table[:, column] for column in range(1, 2 * count, 2)]


def read_raw_last(path):
    """Node voltages at the last point of an ngspice ASCII raw file, by node name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    heads = {}
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("No. Variables", "No. Points"):
            try:
                heads[key] = int(value)
            except ValueError:
                raise ValueError(f"{path}: unreadable line {line!r}") from None
        if key in ("Variables", "Values") and not value.strip():
            heads[key] = number
    if len(heads) != 4 or heads["No. Variables"] < 1 or heads["No. Points"] < 1:
        raise ValueError(f"{path}: not an ngspice ASCII raw file")

    count, points, start = heads["No. Variables"], heads["No. Points"], heads["Variables"] + 1
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    tokens = " ".join(lines[heads["Values"] + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values where {points} points of {count} are due")
    try:
        last = [float(token) for token in tokens[-count:]]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if tokens[-count - 1] != str(points - 1) or not np.all(np.isfinite(last)):
        raise ValueError(f"{path}: the last point is garbled")
    voltages = {}
    for name, value in zip(names, last):
        if name.startswith("v(") and name.endswith(")"):
            voltages[name[2:-1]] = value
    return voltages


def rising_edges(time, values, level):
    """Times at which values rise through level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be flat and of one length")
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def ramp_peaks(time, node, edges, start):
    """Highest value of the timing node on the ramp into each edge, from the lowest point since the edge before it (or start).

    Taking the ramp from its floor keeps a second edge just after a reset from borrowing the
    peak of the trip before it.
    """
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    peaks = []
    for edge in edges:
        window = np.nonzero((time > start) & (time <= edge))[0]
        if window.size == 0:
            raise ValueError(f"no sample of the timing node before the edge at {edge:.6g} s")
        ramp = window[int(np.argmin(node[window])):]
        peaks.append(float(node[ramp].max()))
        start = edge
    return np.array(peaks)


def ramp_floors(time, node, edges):
    """Lowest value of the timing node between each edge and the next."""
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    floors = []
    for edge, following in zip(edges[:-1], edges[1:]):
        window = (time > edge) & (time < following)
        if not np.any(window):
            raise ValueError(f"no sample of the timing node between the edges at {edge:.6g} and {following:.6g} s")
        floors.append(float(node[window].min()))
    return np.array(floors)


def check_trips(time, node, output, level, start, name, tolerance=TRIP_TOLERANCE):
    """Edge count and peak range of one oscillator released at start; raises if any ramp peaked away from the median.

    Edges before start are left out, because the output follows the supply as it comes up.
    """
    edges = rising_edges(time, output, level)
    edges = edges[edges > start]
    if edges.size < 2:
        raise ValueError(f"{name}: {edges.size} edges after {start:.6g} s, too few to check")
    peaks = ramp_peaks(time, node, edges, start)
    median = float(np.median(peaks))
    if median <= 0:
        raise ValueError(f"{name}: the timing node never rose")
    worst = int(np.argmax(np.abs(peaks / median - 1)))
    if abs(peaks[worst] / median - 1) > tolerance:
        raise ValueError(f"{name}: the edge at {edges[worst]:.6g} s came with its timing node at "
                         f"{peaks[worst]:.4g} V against a median trip level of {median:.4g} V")
    floors = ramp_floors(time, node, edges)
    if np.any(floors > RESET_SHARE * median):
        worst = int(np.argmax(floors))
        raise ValueError(f"{name}: after the edge at {edges[worst]:.6g} s the timing node stayed at "
                         f"{floors[worst]:.4g} V or more until the next edge, with no reset")
    return {"edges": int(edges.size), "low": float(peaks.min()), "high": float(peaks.max())}


def window_periods(edges_x, edges_ref, first=1, cycles=4, least=None):
    """Mean periods of two oscillators over one stretch of time, as a conversion counts them.

    The stretch runs over `cycles` periods of the first oscillator from its edge `first`
    (counted from 0). The reference period is the mean over its own edges inside that stretch,
    which must span at least `least` periods (`cycles` unless given).
    """
    least = cycles if least is None else least
    edges_x = np.asarray(edges_x, dtype=float)
    edges_ref = np.asarray(edges_ref, dtype=float)
    if edges_x.ndim != 1 or edges_ref.ndim != 1:
        raise ValueError("edges must be flat sequences")
    if edges_x.size < first + cycles + 1:
        raise ValueError(f"{edges_x.size} edges of the first oscillator, {first + cycles + 1} needed")
    start, stop = edges_x[first], edges_x[first + cycles]
    inside = edges_ref[(edges_ref >= start) & (edges_ref <= stop)]
    if inside.size < least + 1:
        raise ValueError(f"{inside.size - 1} reference periods inside the stretch, {least} needed")
    return (stop - start) / cycles, (inside[-1] - inside[0]) / (inside.size - 1)
