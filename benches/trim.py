"""Trim procedure on one mismatch sample: periods with Cref at mid-scale, pick the codes, simulate again."""

import os
import re
import subprocess
import sys
from pathlib import Path

from grucap_measure import TRIM_STEP, mismatch_pct, parse_values, trim_pick

ROOT = Path(__file__).resolve().parent.parent

DECK = """grucap trim: Cref-loaded periods through TEST_EN and TEST_SWAP
.include "{header}"
.include "{netlist}"
.include "{stdcells}"
.include "{root}/spice/grucap.spice"
.include "{ip}"
.include "{root}/benches/sensor.spice"

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
ven en_s 0 pwl(0 0 1u 0 1.01u {{vdd}})
ren en_s en 1k
vrst rst_s 0 pwl(0 0 5u 0 5.01u {{vdd}})
rrst rst_s rst_n 1k
vtest test_s 0 pwl(0 0 20u 0 20.01u {{vdd}})
rtest test_s test_en 1k
vswap swap_s 0 pwl(0 0 130u 0 130.01u {{vdd}})
rswap swap_s test_swap 1k
rstart start 0 10k
rmode mode 0 10k

* trim codes
{codes}

xip vdda vddd 0 cx en rst_n start mode test_en test_swap
+ trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0
+ n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 m6 m5 m4 m3 m2 m1 m0 swapped done err tp1 tp2 grucap_ip
xsensor cx vdda 0 sensor cx=4.7p
ctp1 tp1 0 5p
ctp2 tp2 0 5p

* direct state: OSC2 carries Cref; swapped state: OSC1 carries Cref
.meas tran t2_first when v(tp2)='vdd/2' rise=2
.meas tran t2_last when v(tp2)='vdd/2' rise=6
.meas tran t1_first when v(tp1)='vdd/2' rise=3 td=130u
.meas tran t1_last when v(tp1)='vdd/2' rise=7 td=130u

.control
set num_threads=1
save v(tp1) v(tp2)
tran 20n 260u 0 200n uic
.endc
.end
"""


def code_lines(code1, code2):
    lines = []
    for osc, code in ((1, code1), (2, code2)):
        for bit in range(4):
            level = "vdda" if code >> bit & 1 else "0"
            lines.append(f"rt{osc}{bit} trim{osc}_{bit} {level} 10k")
    return "\n".join(lines)


def simulate(folder, name, code1, code2):
    """Both Cref-loaded periods at the given codes."""
    ip = folder / "grucap_ip.spice"
    vvp = ROOT / "build/rtl/grucap_ctrl_cosim.vvp"
    link = folder / "ctrl.vvp"
    if not link.exists():
        link.symlink_to(vvp)
    ip.write_text((ROOT / "benches/grucap_ip.spice").read_text().replace("$ROOT/build/rtl/grucap_ctrl_cosim.vvp", "./ctrl.vvp"))
    deck = folder / f"{name}.sp"
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], stdcells=stdcells,
                                root=ROOT, ip=ip, codes=code_lines(code1, code2)))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|[Tt]imestep too small|simulation\(s\) aborted", text):
        raise SystemExit(f"ngspice failed on {deck}; see {log}")
    values = parse_values(text, ["t1_first", "t1_last", "t2_first", "t2_last"])
    return (values["t1_last"] - values["t1_first"]) / 4, (values["t2_last"] - values["t2_first"]) / 4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    t1, t2 = simulate(folder, "mid", 8, 8)
    print(f"t1_mid_us = {t1 * 1e6:.6g}")
    print(f"t2_mid_us = {t2 * 1e6:.6g}")
    print(f"mismatch_untrimmed_pct = {mismatch_pct(t1, t2):.6g}")

    code1, code2 = trim_pick(t1, t2, TRIM_STEP)
    t1, t2 = simulate(folder, "trimmed", code1, code2)
    print(f"trim1_code = {code1}")
    print(f"trim2_code = {code2}")
    print(f"mismatch_trimmed_pct = {abs(mismatch_pct(t1, t2)):.6g}")


if __name__ == "__main__":
    sys.exit(main())
