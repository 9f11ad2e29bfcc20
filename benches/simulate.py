"""Decks that a command bench builds around the cells under sign-off, and their ngspice runs."""

import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from grucap_measure import check_trips, parse_values, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
COSIM = "$ROOT/build/rtl/grucap_ctrl_cosim.vvp"
# Each bench runs two ngspice at a time, so that signoff's job count sets the machine's load.
LANES = 2
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR)\b|[Tt]imestep too small|simulation\(s\) aborted|"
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


def in_lanes(task, items):
    """task(item) for every item, LANES at a time, the last item (the longest run) first; results in item order."""
    order = list(reversed(range(len(items))))
    with ThreadPoolExecutor(LANES) as pool:
        done = dict(zip(order, pool.map(lambda index: task(items[index]), order)))
    return [done[index] for index in range(len(items))]


def run(name, text, names, released=None):
    """Run one deck in SIGNOFF_DIR and return the wanted figures; any ngspice error is fatal.

    A deck that counts oscillator edges writes T1, OSC1, T2 and OSC2 with `wrdata {trips}`, and
    every edge after the oscillators are released must come at the trip level.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = text.replace("{trips}", f"{name}.trips")
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text()
    if done.returncode or ERRORS.search(output):
        raise RuntimeError(f"ngspice failed on {folder / name}.sp; see {log}")
    values = parse_values(output, names)

    if released is not None:
        time, (t1, osc1, t2, osc2) = read_wrdata(folder / f"{name}.trips", 4)
        level = float(os.environ["SIGNOFF_VDD"]) / 2
        for label, node, output_node in (("osc1", t1, osc1), ("osc2", t2, osc2)):
            trips = check_trips(time, node, output_node, level, released, f"{name} {label}")
            for key, value in trips.items():
                print(f"{name}_{label}_trip_{key} = {value:.6g}")
    return values
