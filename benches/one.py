"""One conversion at the sensor value and mode that SIGNOFF_CX and SIGNOFF_MODE give."""

import os
import sys

from grucap_measure import CAP_AREA_FACTOR, cref_corner, reading
from simulate import ROOT, deck, run


def main():
    cx, mode = os.environ.get("SIGNOFF_CX", "4.7p"), os.environ.get("SIGNOFF_MODE", "0")
    params = {"cx": cx, "mode": mode, "tstart": "20u", "tabort": "45u", "starts": 2}
    names = ["n", "m", "swapped", "err", "tconv_us"]
    values = run("one", deck(f"grucap one conversion at {cx}", (ROOT / "benches/conversion.sp").read_text(), params), names)

    cap = os.environ.get("SIGNOFF_CAP", "typ")
    cref = cref_corner(area_factor=CAP_AREA_FACTOR[cap])
    result = reading(values["n"], values["m"], values["swapped"], cref)
    print(f"N = {result.n}")
    print(f"M = {result.m}")
    print(f"SWAPPED = {int(result.swapped)}")
    print("DONE = 1")
    print(f"ERR = {int(values['err'] > 0.5)}")
    print(f"tconv_us = {values['tconv_us']:.6g}")
    print(f"code_lsb = {result.code:.6g}")
    print(f"ratio = {result.ratio:.6g}")
    print(f"cref_pf = {cref * 1e12:.6g}")
    print(f"cx_pad_uncal_pf = {result.cx_pad * 1e12:.6g}")

    kind = "M/N, swapped" if result.swapped else "N/M, direct"
    print(f"The code is M (Cx + Cpad + C0) / (Cref + C0) in LSB of Cref/M, so ratio is {kind}.")
    print(f"cx_pad_uncal_pf is Cref ({cap} cap corner) times the ratio, an estimate of Cx + Cpad "
          "that still carries the gain and offset error of the oscillators' offset C0.")


if __name__ == "__main__":
    sys.exit(main())
