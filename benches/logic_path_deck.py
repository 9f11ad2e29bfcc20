"""Writes benches/logic_path.sp, the worst path inside one domain of the routed grucap_ctrl on kit cells.

usage: python3 benches/logic_path_deck.py STA_REPORT [DECK]

STA_REPORT is the slow-corner report that benches/flow.py leaves in its work folder.
"""

import itertools
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from grucap_measure.flow_reports import worst_domain_path  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell")
LIBERTY = KIT / "lib/sg13g2_stdcell_slow_1p08V_125C.lib"
SPICE = KIT / "spice/sg13g2_stdcell.spice"
FLOP = "sg13g2_dfrbpq_1"


def liberty_cell(text, name):
    """Input capacitance and output function of each pin of one Liberty cell."""
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text, flags=re.M)
    if not start:
        raise ValueError(f"{name} is not in {LIBERTY.name}")
    depth, index = 1, start.end()
    while depth:
        brace = re.compile(r"[{}]").search(text, index)
        if not brace:
            raise ValueError(f"{name}: unbalanced braces")
        depth += 1 if brace.group() == "{" else -1
        index = brace.end()
    body = text[start.end():index]

    pins = {}
    for match in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
        chunk = body[match.end():match.end() + 600]
        cap = re.search(r"^\s*capacitance\s*:\s*([0-9.eE+-]+)", chunk, flags=re.M)
        function = re.search(r"^\s*function\s*:\s*\"([^\"]+)\"", chunk, flags=re.M)
        pins[match.group(1)] = {"cap": float(cap.group(1)) if cap else None,
                                "function": function.group(1) if function else None}
    return pins


def evaluate(function, values):
    expression = function.replace("!", " not ").replace("*", " and ").replace("+", " or ")
    expression = re.sub(r"\^", " != ", expression)
    return bool(eval(expression, {}, dict(values)))


def side_inputs(pins, in_pin, out_pin, in_edge, out_edge):
    """Levels of the other inputs that pass the edge from in_pin to out_pin in its direction."""
    function = pins[out_pin]["function"]
    others = sorted(pin for pin, data in pins.items() if data["function"] is None and pin != in_pin)
    before = in_edge == "v"
    for levels in itertools.product([False, True], repeat=len(others)):
        values = dict(zip(others, levels))
        low = evaluate(function, {**values, in_pin: before})
        high = evaluate(function, {**values, in_pin: not before})
        if low != high and high == (out_edge == "^"):
            return values
    raise ValueError(f"no side inputs pass {in_pin} {in_edge} to {out_pin} {out_edge}")


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.+)$", text, flags=re.M | re.I)
    if not match:
        raise ValueError(f"{cell} is not in {SPICE.name}")
    return match.group(1).split()


def instance(name, cell, nets, spice):
    ports = subckt_ports(spice, cell)
    return f"x{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def deck(report_text):
    path = worst_domain_path(report_text)
    liberty = LIBERTY.read_text()
    spice = SPICE.read_text()

    first, q = path.pins[0], path.pins[1]
    if first.cell != FLOP or not first.pin.endswith("/CLK"):
        raise ValueError(f"the path starts at {first.pin} ({first.cell}), not at a {FLOP} clock")
    stages = list(zip(path.pins[2:-1:2], path.pins[3::2]))
    endpoint = path.pins[-1]
    end_cell = liberty_cell(liberty, endpoint.cell)
    end_pin = endpoint.pin.rsplit("/", 1)[1]

    lines = [
        f"grucap_ctrl path {path.startpoint} to {endpoint.pin} on transistors, written by benches/logic_path_deck.py",
        f"* {path.launch_clock} to {path.capture_clock}: {path.budget_ns:g} ns between launch and capture, "
        f"slack {path.slack_ns:g} ns at slow_1p08V_125C",
        "",
        ".param vdd=1.2",
        ".csparam vdd={vdd}",
        f".csparam budget_ns={path.budget_ns:g}",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* clock through a kit buffer, rising at 10 ns and 110 ns",
        "vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 50n 100n)",
        instance("clk", "sg13g2_buf_4", {"X": "clk", "A": "clk_s", "VDD": "vdd", "VSS": "0"}, spice),
        "",
        "* launching flop: reset, then D high for the first edge and low for the second",
        "vrst rst 0 pwl(0 0 2n 0 2.1n {vdd})",
        "vd d 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)",
        instance("launch", FLOP, {"Q": "n0", "CLK": "clk", "D": "d", "RESET_B": "rst", "VDD": "vdd", "VSS": "0"}, spice),
    ]

    loads = [(q, None)]
    net = "n0"
    for index, (pin_in, pin_out) in enumerate(stages, start=1):
        name_in, name_out = pin_in.pin.rsplit("/", 1), pin_out.pin.rsplit("/", 1)
        if name_in[0] != name_out[0]:
            raise ValueError(f"{pin_in.pin} and {pin_out.pin} are not one cell")
        pins = liberty_cell(liberty, pin_in.cell)
        levels = side_inputs(pins, name_in[1], name_out[1], pin_in.edge, pin_out.edge)
        nets = {pin: ("vdd" if level else "0") for pin, level in levels.items()}
        nets.update({name_in[1]: net, name_out[1]: f"n{index}", "VDD": "vdd", "VSS": "0"})
        lines += ["", f"* {name_in[0]} ({pin_in.cell}), {name_in[1]} {pin_in.edge} to {name_out[1]} {pin_out.edge}",
                  instance(f"s{index}", pin_in.cell, nets, spice)]
        loads.append((pin_out, pins[name_in[1]]["cap"]))
        net = f"n{index}"

    # each net carries the next cell's pin and the rest of its routed load as a capacitor
    next_caps = [cap for _, cap in loads[1:]] + [end_cell[end_pin]["cap"]]
    lines += ["", "* the rest of each net's load from the routed design"]
    for index, ((pin, _), next_cap) in enumerate(zip(loads, next_caps)):
        rest = max(pin.cap_pf - next_cap, 0.0)
        lines.append(f"cl{index} n{index} 0 {rest * 1e3:.2f}f")

    end_nets = {"Q": "qe", "CLK": "0", "D": "0", "RESET_B": "0", "VDD": "vdd", "VSS": "0"}
    end_nets[end_pin] = net
    lines += ["", f"* capturing cell {endpoint.pin.rsplit('/', 1)[0]} as the last load",
              instance("capture", endpoint.cell, end_nets, spice)]

    edge = 1 if q.edge == "^" else 2
    direction = "rise" if endpoint.edge == "^" else "fall"
    lines += [
        "",
        ".tran 5p 200n",
        "",
        ".control",
        "set num_threads=1",
        "let half = vdd / 2",
        "set half = $&half",
        "run",
        f"meas tran t_clock when v(clk)=$half rise={edge}",
        f"meas tran t_end when v({net})=$half {direction}=1 td={10 + 100 * (edge - 1)}n",
        "let delay_ns = (t_end - t_clock) * 1e9",
        "let margin_ns = budget_ns - delay_ns",
        'echo "delay_ns = $&delay_ns"',
        'echo "margin_ns = $&margin_ns"',
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def domain_section(report):
    """The domain paths of a report that flow/sta.tcl wrote."""
    start, end = report.find("== domain paths"), report.find("== design area")
    if start < 0 or end < start:
        raise ValueError("the report has no domain paths")
    return report[start:end]


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    text = domain_section(Path(argv[1]).read_text())
    target = Path(argv[2]) if len(argv) == 3 else ROOT / "benches/logic_path.sp"
    target.write_text(deck(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
