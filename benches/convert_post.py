"""Linearity, error, time and power of the four conversions that convert.sp printed."""

import os
import sys
from pathlib import Path

from grucap_measure import CAP_AREA_FACTOR, CPAD_NOMINAL, code_lsb, cref_corner, endpoint_inl, err_lsb, parse_values

SENSORS = [1.0e-12, 2.2e-12, 4.7e-12, 6.8e-12]


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    runs = range(1, len(SENSORS) + 1)
    names = [f"{name}_{run}" for run in runs for name in ("n", "m", "swapped", "err", "tconv_us", "pa_uw")]
    values = parse_values(log.read_text(), names)
    cref = cref_corner(area_factor=CAP_AREA_FACTOR[os.environ.get("SIGNOFF_CAP", "typ")])

    codes = []
    for run, cx in zip(runs, SENSORS):
        n, m = round(values[f"n_{run}"]), round(values[f"m_{run}"])
        swapped = values[f"swapped_{run}"] > 0.5
        if values[f"err_{run}"] > 0.5:
            print(f"conversion at {cx * 1e12:g} pF ended with ERR")
            return 1
        codes.append(code_lsb(n, m, swapped))
        print(f"code_{run} = {codes[-1]:.6g}")

    m47 = round(values["m_3"])
    print(f"inl_lsb = {endpoint_inl(SENSORS, codes):.6g}")
    print(f"err47_lsb = {err_lsb(codes[2], m47, SENSORS[2], CPAD_NOMINAL, cref):.6g}")
    print(f"tconv68_us = {values['tconv_us_4']:.6g}")
    print(f"pa47_uw = {values['pa_uw_3']:.6g}")


if __name__ == "__main__":
    sys.exit(main())
