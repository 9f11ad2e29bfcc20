"""Coupling bench: how far each OSC1 reset moves the Cref-loaded period of OSC2 on the extracted core."""

import os
import sys
from pathlib import Path

from core import RELEASE, deck
from grucap_measure import coupling_shift, period, read_wrdata, rising_edges
from simulate import run

# At 5.4 pF the Cx-loaded period is 2.4 to 2.9 times the Cref-loaded one over the corners, far
# enough from a whole or half multiple that successive OSC1 resets land across the whole OSC2
# period (no gap over a fifth of it, even with the ratio 0.03 off).
CX = 5.4e-12

# The run stops at the 14th OSC1 edge after the release, which leaves 13 resets inside whole
# OSC2 periods and 17 to 25 OSC2 periods without one. The counter holds at most 15, so OSC1,
# the slower oscillator, is the one counted. The limit allows 40 us a period.
EDGES = 14
STOP = RELEASE + (EDGES + 1) * 40e-6


def main():
    name = f"cx{CX * 1e12:.1f}".replace(".", "p")
    text = deck(f"grucap_core coupling bench at {CX * 1e12:g} pF", {"cx": CX, "swapped": 0}, {"osc1": EDGES}, STOP)
    run(name, text, [], released=RELEASE)

    time, (_, osc1, _, osc2) = read_wrdata(Path(os.environ["SIGNOFF_DIR"], f"{name}.trips"), 4)
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    resets, edges = (edge[edge > RELEASE] for edge in (rising_edges(time, osc1, level), rising_edges(time, osc2, level)))

    # OSC2's first period after the release runs long while it settles, so it is left out
    victim = edges[1:]
    result = coupling_shift(victim, resets)
    print(f"tx_us = {period(resets[1:]) * 1e6:.6g}")
    print(f"tref_us = {period(victim) * 1e6:.6g}")
    print(f"shift_pct = {result.shift_pct:.4g}")
    print(f"shift_low_pct = {result.low_pct:.4g}")
    print(f"shift_high_pct = {result.high_pct:.4g}")
    print(f"shift_mean_pct = {result.mean_pct:.4g}")
    print(f"scatter_pct = {result.scatter_pct:.4g}")
    print(f"phase_gap = {result.phase_gap:.4g}")
    print(f"periods_held = {result.held}")
    print(f"periods_clean = {result.clean}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
