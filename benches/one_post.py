"""The capacitance that one conversion gives."""

import os
import sys
from pathlib import Path

from grucap_measure import CAP_AREA_FACTOR, code_lsb, cref_corner, parse_values


def main():
    values = parse_values((Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(), ["n", "m", "swapped", "err", "tconv_us"])
    n, m, swapped = round(values["n"]), round(values["m"]), values["swapped"] > 0.5
    cref = cref_corner(area_factor=CAP_AREA_FACTOR[os.environ.get("SIGNOFF_CAP", "typ")])
    code = code_lsb(n, m, swapped)
    print(f"N = {n}")
    print(f"M = {m}")
    print(f"SWAPPED = {int(swapped)}")
    print(f"ERR = {int(values['err'] > 0.5)}")
    print(f"code_lsb = {code:.6g}")
    print(f"cx_pad_pf = {code * cref / m * 1e12:.6g}")


if __name__ == "__main__":
    sys.exit(main())
