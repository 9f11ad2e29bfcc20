"""Figures read from the OpenROAD, OpenSTA and Icarus reports of the grucap_ctrl flow."""

import math
import re
from typing import NamedTuple

_SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
_VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
_POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+\S+%\s*$")
_AREA_LINE = re.compile(r"^Design area (\S+) um\^2 \S+% utilization\.\s*$")
_COUNT_LINE = re.compile(r"^(failures|unknown_outputs) = (\S+)\s*$")


def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {text!r}")
    return value


def _single(name, matches):
    if not matches:
        raise ValueError(f"no {name} in the report")
    if len(matches) > 1:
        raise ValueError(f"{len(matches)} lines of {name} in the report")
    return matches[0]


def worst_slack(text):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {"max": [], "min": []}
    for line in text.splitlines():
        match = _SLACK_LINE.match(line.strip())
        if match:
            found[match.group(1)].append(match.group(2))
    setup = _number("setup slack", _single("worst slack max", found["max"]))
    hold = _number("hold slack", _single("worst slack min", found["min"]))
    return setup, hold


def worst_over_corners(slacks):
    """Least setup and least hold slack over a {corner: (setup, hold)} map."""
    if not slacks:
        raise ValueError("no corner to take the worst of")
    setup = min(pair[0] for pair in slacks.values())
    hold = min(pair[1] for pair in slacks.values())
    return setup, hold


def route_violations(log_text):
    """Violations left by the last iteration of the detailed router."""
    counts = []
    for line in log_text.splitlines():
        match = _VIOLATIONS_LINE.search(line)
        if match:
            counts.append(match.group(1))
    if not counts:
        raise ValueError("the detailed routing log has no violation count")
    value = _number("route violations", counts[-1])
    if value < 0 or value != int(value):
        raise ValueError(f"route violations is not a count: {counts[-1]!r}")
    return int(value)


def total_power_uw(text):
    """Total of report_power, which OpenSTA prints in watts, in uW."""
    totals = []
    for line in text.splitlines():
        match = _POWER_TOTAL.match(line.strip())
        if match:
            totals.append(match.group(1).split())
    columns = _single("power total", totals)
    internal, switching, leakage, total = (_number("power", value) for value in columns)
    if min(internal, switching, leakage, total) < 0:
        raise ValueError("a power column is negative")
    if abs(internal + switching + leakage - total) > 0.01 * total + 1e-15:
        raise ValueError("the power columns do not add up to the total")
    return total * 1e6


def design_area_um2(text):
    """Cell area from report_design_area."""
    areas = [match.group(1) for match in map(_AREA_LINE.match, (line.strip() for line in text.splitlines())) if match]
    area = _number("design area", _single("design area", areas))
    if area <= 0:
        raise ValueError(f"design area is not positive: {area}")
    return area


class BenchCounts(NamedTuple):
    failures: int
    unknown_outputs: int


def bench_counts(text):
    """failures and unknown_outputs of the logic testbench summary, each exactly once."""
    found = {"failures": [], "unknown_outputs": []}
    for line in text.splitlines():
        match = _COUNT_LINE.match(line.strip())
        if match:
            found[match.group(1)].append(match.group(2))
    counts = {}
    for name, values in found.items():
        value = _number(name, _single(name, values))
        if value < 0 or value != int(value):
            raise ValueError(f"{name} is not a count: {value}")
        counts[name] = int(value)
    return BenchCounts(**counts)


class PathPin(NamedTuple):
    pin: str
    cell: str
    edge: str
    cap_pf: float | None
    delay_ns: float


class TimingPath(NamedTuple):
    startpoint: str
    endpoint: str
    launch_clock: str
    capture_clock: str
    budget_ns: float
    slack_ns: float
    pins: list


_PIN_LINE = re.compile(r"^((?:\s*-?\d+\.\d+){3,4})\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
_CLOCK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+clock (\S+) \((rise|fall) edge\)\s*$")
_SLACK_END = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")


def _one_path(block):
    lines = block.splitlines()
    start = re.match(r"Startpoint: (\S+)", lines[0])
    ends = [re.match(r"\s*Endpoint: (\S+)", line) for line in lines]
    ends = [match for match in ends if match]
    if not start or len(ends) != 1:
        raise ValueError("a path without one startpoint and one endpoint")

    clocks, pins, slacks = [], [], []
    arrived = False
    for line in lines:
        if "data arrival time" in line:
            arrived = True
        clock = _CLOCK_LINE.match(line)
        if clock:
            clocks.append((float(clock.group(2)), clock.group(3)))
            continue
        slack = _SLACK_END.match(line)
        if slack:
            slacks.append(float(slack.group(1)))
            continue
        pin = _PIN_LINE.match(line)
        if pin and not arrived:
            numbers = [float(value) for value in pin.group(1).split()]
            cap = numbers[0] if len(numbers) == 4 else None
            pins.append(PathPin(pin.group(3), pin.group(4), pin.group(2), cap, numbers[-2]))

    if len(clocks) != 2:
        raise ValueError(f"a path with {len(clocks)} clock edges, not a launch and a capture")
    if len(slacks) != 1:
        raise ValueError("a path without its slack")
    if len(pins) < 3:
        raise ValueError("a path with fewer than three pins")
    (launch_time, launch), (capture_time, capture) = clocks
    return TimingPath(start.group(1), ends[0].group(1), launch, capture, capture_time - launch_time,
                      slacks[0], pins)


def timing_paths(text):
    """Paths of an OpenSTA report_checks run with -fields {cap slew input_pins}."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    paths = [_one_path(block) for block in blocks if block.startswith("Startpoint: ")]
    if not paths:
        raise ValueError("no timing path in the report")
    return paths


def worst_domain_path(text):
    """The path of least slack that starts and ends in the same clock domain, on either edge."""
    inside = [path for path in timing_paths(text)
              if path.launch_clock.rstrip("'") == path.capture_clock.rstrip("'")]
    if not inside:
        raise ValueError("no path inside one clock domain")
    return min(inside, key=lambda path: path.slack_ns)


_INSTANCE_LINE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(", flags=re.M)


def instance_count(netlist_text):
    """Kit cells in a Verilog netlist, the module header excluded."""
    if not re.search(r"^\s*module\s+\w+", netlist_text, flags=re.M):
        raise ValueError("no module in the netlist")
    if not re.search(r"^\s*endmodule\b", netlist_text, flags=re.M):
        raise ValueError("the netlist ends before endmodule")
    count = len(_INSTANCE_LINE.findall(netlist_text))
    if count == 0:
        raise ValueError("no kit cell in the netlist")
    return count


_ANNOTATION_LINE = re.compile(r"^(vcd|unannotated)\s+(\d+)\s*$")


def vcd_annotation(text):
    """Pins that the VCD annotated, after checking that none was left unannotated."""
    found = {"vcd": [], "unannotated": []}
    for line in text.splitlines():
        match = _ANNOTATION_LINE.match(line.strip())
        if match:
            found[match.group(1)].append(int(match.group(2)))
    annotated = _single("vcd annotation count", found["vcd"])
    left = _single("unannotated count", found["unannotated"])
    if left:
        raise ValueError(f"{left} pins have no activity from the VCD")
    if annotated == 0:
        raise ValueError("the VCD annotated no pin")
    return annotated
