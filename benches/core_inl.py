"""Core bench: fast-mode codes M Tx/Tref from the four runs' periods, and their endpoint INL."""

import os
import re
import sys
from pathlib import Path

from grucap_measure.measure import endpoint_inl

M = 16
CAPS = {4: 1.0e-12, 1: 2.2e-12, 2: 4.7e-12, 3: 6.8e-12}


def main():
    log = Path(os.environ["SIGNOFF_DIR"], "run.log").read_text()
    values = {name: float(value) for name, value in
              re.findall(r"^\s*(t[xr]_(?:first|last)_\d)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}
    caps, codes = [], []
    for index in sorted(CAPS, key=CAPS.get):
        try:
            tx = values[f"tx_last_{index}"] - values[f"tx_first_{index}"]
            tref = values[f"tr_last_{index}"] - values[f"tr_first_{index}"]
        except KeyError as missing:
            print(f"core_inl: no measure {missing} in run.log", file=sys.stderr)
            return 1
        code = M * tx / tref
        label = f"{CAPS[index] * 1e12:.1f}".replace(".", "p")
        print(f"code_{label} = {code:.6g}")
        caps.append(CAPS[index])
        codes.append(code)
    print(f"inl_lsb = {endpoint_inl(caps, codes):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
