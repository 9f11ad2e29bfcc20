"""Four fast-mode conversions of the whole IP on transistors, each in its own ngspice run."""

import os
import sys

from grucap_measure import CAP_AREA_FACTOR, CPAD_NOMINAL, cref_corner, endpoint_inl, err_lsb, reading
from simulate import ROOT, deck, in_lanes, run

SENSORS = [1.0e-12, 2.2e-12, 4.7e-12, 6.8e-12]
FIGURES = ["tdone", "tbegin", "n", "m", "swapped", "err", "tconv_us", "pa_uw"]


def convert(index, abort=True):
    """One conversion at SENSORS[index]; with abort, a conversion that RST_N ends comes first."""
    # without the abort, RST_N stays high past the run's end
    params = {"cx": SENSORS[index], "mode": 0, "tstart": "20u", "tabort": "45u" if abort else "1", "starts": 2 if abort else 1}
    body = (ROOT / "benches/conversion.sp").read_text()
    return run(f"cx{index + 1}", deck(f"grucap convert at {SENSORS[index] * 1e12:g} pF", body, params), FIGURES,
               released=20e-6)


def main():
    # The 1.0 pF conversion, which swaps, takes about as long as the 6.8 pF one, so the four
    # run side by side and the longest sets the bench's time.
    results = in_lanes(convert, range(len(SENSORS)), lanes=len(SENSORS))
    cref = cref_corner(area_factor=CAP_AREA_FACTOR[os.environ.get("SIGNOFF_CAP", "typ")])

    codes = []
    for number, (cx, values) in enumerate(zip(SENSORS, results), 1):
        for name in ("n", "m", "swapped", "err", "tconv_us", "pa_uw"):
            print(f"{name}_{number} = {values[name]:.6g}")
        if values["err"] > 0.5:
            raise SystemExit(f"the conversion at {cx * 1e12:g} pF ended with ERR")
        codes.append(reading(values["n"], values["m"], values["swapped"], cref).code)
        print(f"code_{number} = {codes[-1]:.6g}")

    print(f"inl_lsb = {endpoint_inl(SENSORS, codes):.6g}")
    print(f"err47_lsb = {err_lsb(codes[2], round(results[2]['m']), SENSORS[2], CPAD_NOMINAL, cref):.6g}")
    print(f"tconv68_us = {results[3]['tconv_us']:.6g}")
    print(f"pa47_uw = {results[2]['pa_uw']:.6g}")


if __name__ == "__main__":
    sys.exit(main())
