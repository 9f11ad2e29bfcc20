"""Ratio gain: periods in the direct state at Cx = 2.2, 4.7 and 6.8 pF, each in its own ngspice run."""

import os
import sys

from pathlib import Path

from grucap_measure import CAP_AREA_FACTOR, cref_corner, gain_slope, read_wrdata, rising_edges, window_periods
from simulate import ROOT, deck, edge_stop, in_lanes, run

SENSORS = [2.2e-12, 4.7e-12, 6.8e-12]
RELEASE = 20e-6


# The run stops at the seventh OSC1 edge after the release at 20 us. Its time limit is that of
# seven and a half periods at the 70 us budget of the 6.8 pF period, scaled down to each sensor.
EDGES = 7


def stop_time(cx):
    return 20e-6 + 7.5 * 70e-6 * (cx + 0.5e-12) / 7.3e-12


def periods(index):
    """Tx over OSC1's edges 1 to 6 after the release, and Tref over OSC2's edges in that same stretch.

    Five OSC1 periods hold at least four OSC2 periods down to Cx = 2.2 pF. A conversion counts
    both oscillators over one window, so a slow drift that moves both periods alike (the trip
    levels settling after the bias starts) cancels in the ratio here too.
    """
    cx = SENSORS[index]
    name = f"cx{index + 1}"
    body = (ROOT / "benches/ratio_gain.sp").read_text().replace("{tstop}", f"{stop_time(cx) * 1e6:.0f}u")
    body = body.replace("{edge_stop}", edge_stop({"osc1": EDGES}, RELEASE))
    run(name, deck(f"grucap ratio_gain at {cx * 1e12:g} pF", body, {"cx": cx}), [], released=RELEASE)
    time, (_, osc1, _, osc2) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / f"{name}.trips", 4)
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    edges = [edge[edge > RELEASE] for edge in (rising_edges(time, osc1, level), rising_edges(time, osc2, level))]
    return window_periods(*edges, cycles=EDGES - 2, least=4)


def main():
    results = in_lanes(periods, range(len(SENSORS)))
    cref = cref_corner(area_factor=CAP_AREA_FACTOR[os.environ.get("SIGNOFF_CAP", "typ")])

    ratios, period_ratios = [], []
    for number, (cx, (tx, tr)) in enumerate(zip(SENSORS, results), 1):
        print(f"tx_us_{number} = {tx * 1e6:.6g}")
        print(f"tref_us_{number} = {tr * 1e6:.6g}")
        ratios.append(cx / cref)
        period_ratios.append(tx / tr)

    print(f"cref_pf = {cref * 1e12:.6g}")
    print(f"gain = {gain_slope(ratios, period_ratios):.6g}")


if __name__ == "__main__":
    sys.exit(main())
