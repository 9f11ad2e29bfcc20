"""One conversion at the sensor value and mode that SIGNOFF_CX and SIGNOFF_MODE give."""

import os
import sys

from grucap_measure import CAP_AREA_FACTOR, code_lsb, cref_corner
from simulate import ROOT, deck, run


def main():
    cx, mode = os.environ.get("SIGNOFF_CX", "4.7p"), os.environ.get("SIGNOFF_MODE", "0")
    params = {"cx": cx, "mode": mode, "tstart": "20u", "tabort": "45u"}
    names = ["n", "m", "swapped", "err", "tconv_us"]
    values = run("one", deck(f"grucap one conversion at {cx}", (ROOT / "benches/conversion.sp").read_text(), params), names)

    n, m, swapped = round(values["n"]), round(values["m"]), values["swapped"] > 0.5
    cref = cref_corner(area_factor=CAP_AREA_FACTOR[os.environ.get("SIGNOFF_CAP", "typ")])
    code = code_lsb(n, m, swapped)
    print(f"N = {n}")
    print(f"M = {m}")
    print(f"SWAPPED = {int(swapped)}")
    print(f"DONE = 1")
    print(f"ERR = {int(values['err'] > 0.5)}")
    print(f"tconv_us = {values['tconv_us']:.6g}")
    print(f"code_lsb = {code:.6g}")
    print(f"cx_pad_pf = {code * cref / m * 1e12:.6g}")


if __name__ == "__main__":
    sys.exit(main())
