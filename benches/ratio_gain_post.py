"""Ratio gain from the periods that ratio_gain.sp printed."""

import os
import sys
from pathlib import Path

from grucap_measure import cref_corner, gain_slope, parse_values, CAP_AREA_FACTOR

SENSORS = {"a": 2.2e-12, "b": 4.7e-12, "c": 6.8e-12}


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    names = [f"t{kind}_{key}_{edge}" for key in SENSORS for kind in "xr" for edge in ("first", "last")]
    values = parse_values(log.read_text(), names)
    cref = cref_corner(area_factor=CAP_AREA_FACTOR[os.environ.get("SIGNOFF_CAP", "typ")])

    ratios, periods = [], []
    for key, cx in SENSORS.items():
        tx = (values[f"tx_{key}_last"] - values[f"tx_{key}_first"]) / 4
        tr = (values[f"tr_{key}_last"] - values[f"tr_{key}_first"]) / 4
        ratios.append(cx / cref)
        periods.append(tx / tr)
        print(f"period_ratio_{key} = {tx / tr:.6g}")

    print(f"cref_pf = {cref * 1e12:.6g}")
    print(f"gain = {gain_slope(ratios, periods):.6g}")


if __name__ == "__main__":
    sys.exit(main())
