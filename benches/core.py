"""Core bench: the extracted core on its bias and the sensor model, one ngspice run a load."""

import os
import sys
from pathlib import Path

from grucap_measure import endpoint_inl, period, read_wrdata, rising_edges
from simulate import ROOT, edge_stop, in_lanes, run

M = 16
RELEASE = 20e-6
# edges 1 to 5 after the release give four periods
EDGES = 6
# three direct loads and one swapped, where OSC2 carries Cx
LOADS = [(1.0e-12, 1), (2.2e-12, 0), (4.7e-12, 0), (6.8e-12, 0)]
# seven periods at the 70 us budget of the 6.8 pF period, in case the edges do not come
STOP = 520e-6


def deck(title, params, counts, stop):
    """The core_load deck on the extracted core, ending at the counted edges after the release or at stop."""
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    body = (ROOT / "benches/core_load.sp").read_text()
    body = body.replace("{edge_stop}", edge_stop(counts, RELEASE)).replace("{tstop}", f"{stop * 1e6:.0f}u")
    lines = [title, f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{stdcells}"', f'.include "{ROOT}/build/netlist/grucap_bias.spice"',
             f'.include "{ROOT}/benches/sensor.spice"', *(f".param {name}={value}" for name, value in params.items()),
             body, ".end"]
    return "\n".join(lines) + "\n"


def code(load):
    cx, swapped = load
    name = f"cx{cx * 1e12:.1f}".replace(".", "p")
    text = deck(f"grucap_core bench at {cx * 1e12:g} pF", {"cx": cx, "swapped": swapped}, {"osc1": EDGES, "osc2": EDGES}, STOP)
    run(name, text, [], released=RELEASE)

    # periods over four cycles after the first
    time, (_, osc1, _, osc2) = read_wrdata(Path(os.environ["SIGNOFF_DIR"], f"{name}.trips"), 4)
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    periods = []
    for output in (osc1, osc2):
        edges = rising_edges(time, output, level)
        periods.append(period(edges[edges > RELEASE][1:EDGES]))
    tx, tref = reversed(periods) if swapped else periods
    return M * tx / tref


def main():
    codes = in_lanes(code, LOADS)
    caps = [cx for cx, _ in LOADS]
    for cx, value in zip(caps, codes):
        label = f"{cx * 1e12:.1f}".replace(".", "p")
        print(f"code_{label} = {value:.6g}")
    print(f"inl_lsb = {endpoint_inl(caps, codes):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
