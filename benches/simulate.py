"""Decks that a command bench builds around the cells under sign-off, and their ngspice runs."""

import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from grucap_measure import check_trips, parse_values, read_wrdata, rising_edges

ROOT = Path(__file__).resolve().parent.parent
COSIM = "$ROOT/build/rtl/grucap_ctrl_cosim.vvp"
# A bench runs two ngspice at a time unless it asks for more, so that signoff's job count sets the machine's load.
LANES = 2
STALL = re.compile(r"[Tt]imestep too small")
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR)\b|" + STALL.pattern + r"|simulation\(s\) aborted|"
                    r"mismatched XSPICE|Unable to open|failed!\s*$")


def deck(title, body, params):
    """The deck text: the sign-off header and cells, the kit's standard cells, the SPICE levels and the IP wrapper."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    link = folder / "ctrl.vvp"
    try:
        link.symlink_to(ROOT / "build/rtl/grucap_ctrl_cosim.vvp")
    except FileExistsError:
        pass
    # Parallel runs share the wrapper, so it is replaced in one step while another run may read it.
    wrapper = folder / "grucap_ip.spice"
    draft = folder / f"grucap_ip.{threading.get_ident()}.tmp"
    draft.write_text((ROOT / "benches/grucap_ip.spice").read_text().replace(COSIM, "./ctrl.vvp"))
    os.replace(draft, wrapper)
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lines = [title, f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{stdcells}"', f'.include "{ROOT}/spice/grucap.spice"', f'.include "{wrapper}"',
             f'.include "{ROOT}/benches/sensor.spice"', *(f".param {name}={value}" for name, value in params.items()), body, ".end"]
    return "\n".join(lines) + "\n"


def in_lanes(task, items, lanes=LANES):
    """task(item) for every item, lanes at a time, the last item first; results in item order."""
    order = list(reversed(range(len(items))))
    with ThreadPoolExecutor(lanes) as pool:
        done = dict(zip(order, pool.map(lambda index: task(items[index]), order)))
    return [done[index] for index in range(len(items))]


def edge_stop(counts, release):
    """Deck lines that raise v(edges_done) once every node of counts has risen its count of times after release.

    A deck stops on it with `stop when v(edges_done) > 0.5`, so that a run ends at the edges that
    its figures need rather than at a time fixed for the slowest corner. Each node drives a
    four-bit ripple counter held at zero until release, and a latch keeps the count's arrival.
    A count is first reached at the value whose one-bits are all set, so one AND decodes it.
    """
    if not counts:
        raise ValueError("no node to count")
    lines = ["* edge counters that stop the run",
             f"vstoparm stoparm 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 1e-9:.6g} 0)",
             "astoparm [stoparm] [d_stoparm] stop_adc", "astopone d_one stop_one"]
    hits = []
    for index, (node, count) in enumerate(counts.items(), 1):
        if not 1 <= int(count) <= 15 or int(count) != count:
            raise ValueError(f"{node}: a count of {count} edges, where 1 to 15 can be counted")
        tag = f"d_s{index}"
        lines.append(f"astopin{index} [{node}] [{tag}_in] stop_adc")
        clock = f"{tag}_in"
        for bit in range(4):
            lines.append(f"astop{index}b{bit} {tag}_q{bit}b {clock} null d_stoparm {tag}_q{bit} {tag}_q{bit}b stop_ff")
            clock = f"{tag}_q{bit}b"
        bits = [f"{tag}_q{bit}" for bit in range(4) if int(count) >> bit & 1]
        if len(bits) == 1:
            reached = bits[0]
        else:
            reached = f"{tag}_n"
            lines.append(f"astop{index}n [{' '.join(bits)}] {reached} stop_and")
        lines.append(f"astop{index}hit d_one {reached} null d_stoparm {tag}_hit {tag}_hitb stop_ff")
        hits.append(f"{tag}_hit")
    if len(hits) == 1:
        lines.append(f"astopout [{hits[0]}] [edges_done] stop_dac")
    else:
        lines += [f"astopall [{' '.join(hits)}] d_all stop_and", "astopout [d_all] [edges_done] stop_dac"]
    lines += [".model stop_adc adc_bridge in_low={vdd/2} in_high={vdd/2}",
              ".model stop_dac dac_bridge out_low=0 out_high=1", ".model stop_ff d_dff",
              ".model stop_and d_and", ".model stop_one d_pullup"]
    return "\n".join(lines) + "\n"


def with_gear(text):
    """The deck with gear integration and a charge tolerance of 1e-16 in place of the header's,
    set just before its .end."""
    body = text.rstrip()
    if not body.endswith("\n.end"):
        raise ValueError("the deck does not end with .end")
    return body[:-len(".end")] + ".option method=gear chgtol=1e-16\n.end\n"


def ngspice(folder, name, text):
    """Write and run one deck; returns its exit code and log."""
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    return done.returncode, log.read_text()


def run(name, text, names, released=None, idle=()):
    """Run one deck in SIGNOFF_DIR and return the wanted figures; any ngspice error is fatal.

    A deck that counts oscillator edges writes T1, OSC1, T2 and OSC2 with `wrdata {trips}`, and
    every edge after the oscillators are released must come at the trip level. An oscillator
    named in idle ("osc1", "osc2") has its timing node held, and must give no edge at all.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = text.replace("{trips}", f"{name}.trips")
    code, output = ngspice(folder, name, text)
    # The trapezoidal rule can stall where a detector trips, on the femtosecond node of the pad
    # diode's series resistance. The deck then runs once more with gear and the tighter charge
    # tolerance, and says so; its first log is kept beside it.
    if STALL.search(output):
        (folder / f"{name}.trap.log").write_text(output)
        print(f"{name}_gear_rerun = 1")
        code, output = ngspice(folder, name, with_gear(text))
    log = folder / f"{name}.log"
    if code or ERRORS.search(output):
        raise RuntimeError(f"ngspice failed on {folder / name}.sp; see {log}")
    values = parse_values(output, names)

    if released is not None:
        time, (t1, osc1, t2, osc2) = read_wrdata(folder / f"{name}.trips", 4)
        level = float(os.environ["SIGNOFF_VDD"]) / 2
        for label, node, output_node in (("osc1", t1, osc1), ("osc2", t2, osc2)):
            if label in idle:
                edges = rising_edges(time, output_node, level)
                if np.any(edges > released):
                    raise RuntimeError(f"{name} {label}: {np.sum(edges > released)} edges with its timing node held")
                print(f"{name}_{label}_idle_edges = 0")
                continue
            trips = check_trips(time, node, output_node, level, released, f"{name} {label}")
            for key, value in trips.items():
                print(f"{name}_{label}_trip_{key} = {value:.6g}")
    return values
