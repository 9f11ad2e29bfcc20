"""Trim procedure on one mismatch sample: periods with Cref at mid-scale, pick the codes, then try the neighbour."""

import sys

from grucap_measure import TRIM_STEP, mismatch_pct, trim_closest, trim_neighbour, trim_pick, trim_step
from simulate import deck, run

# TEST_EN runs both oscillators to the test pins; TEST_SWAP rises at 95 us.
# Direct state: OSC2 carries Cref. Swapped state: OSC1 carries Cref.
BODY = """
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
ven en_s 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_s en 1k
vrst rst_s 0 pwl(0 0 5u 0 5.01u {vdd})
rrst rst_s rst_n 1k
vtest test_s 0 pwl(0 0 20u 0 20.01u {vdd})
rtest test_s test_en 1k
vswap swap_s 0 pwl(0 0 95u 0 95.01u {vdd})
rswap swap_s test_swap 1k
rstart start 0 10k
rmode mode 0 10k

* trim codes
CODES

xip vdda vddd 0 cx en rst_n start mode test_en test_swap
+ trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0
+ n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 m6 m5 m4 m3 m2 m1 m0 swapped done err tp1 tp2 grucap_ip
xsensor cx vdda 0 sensor cx=4.7p
ctp1 tp1 0 5p
ctp2 tp2 0 5p

.meas tran t2_first when v(tp2)='vdd/2' rise=1
.meas tran t2_last when v(tp2)='vdd/2' rise=5
.meas tran t1_first when v(tp1)='vdd/2' rise=2 td=95u
.meas tran t1_last when v(tp1)='vdd/2' rise=6 td=95u

.control
set num_threads=1
save v(tp1) v(tp2)
tran 20n 185u 0 200n uic
.endc
"""


def code_lines(code1, code2):
    lines = []
    for osc, code in ((1, code1), (2, code2)):
        for bit in range(4):
            level = "vdda" if code >> bit & 1 else "0"
            lines.append(f"rt{osc}{bit} trim{osc}_{bit} {level} 10k")
    return "\n".join(lines)


def periods(name, code1, code2):
    """Both Cref-loaded periods at the given codes, over four cycles each."""
    text = deck("grucap trim: Cref-loaded periods through TEST_EN and TEST_SWAP", BODY.replace("CODES", code_lines(code1, code2)), {})
    values = run(name, text, ["t1_first", "t1_last", "t2_first", "t2_last"])
    return (values["t1_last"] - values["t1_first"]) / 4, (values["t2_last"] - values["t2_first"]) / 4


def main():
    t1, t2 = periods("mid", 8, 8)
    untrimmed = mismatch_pct(t1, t2)
    print(f"t1_mid_us = {t1 * 1e6:.6g}")
    print(f"t2_mid_us = {t2 * 1e6:.6g}")
    print(f"mismatch_untrimmed_pct = {untrimmed:.6g}")

    # The first pick assumes the nominal step. The real step differs from part to part, so
    # the codes one LSB further towards the residual are tried as well and the closer pair is kept.
    code1, code2 = trim_pick(t1, t2, TRIM_STEP)
    t1, t2 = periods("picked", code1, code2)
    trials = [(code1, code2, t1, t2)]
    near1, near2 = trim_neighbour(t1, t2, code1, code2)
    if (near1, near2) != (code1, code2):
        trials.append((near1, near2, *periods("neighbour", near1, near2)))

    total = (trials[-1][0] - 8) - (trials[-1][1] - 8)
    if total:
        step = trim_step(untrimmed, 0, mismatch_pct(*trials[-1][2:]), total)
        print(f"trim_step_pct = {step * 100:.6g}")

    code1, code2, trimmed = trim_closest(trials)
    print(f"trim1_code = {code1}")
    print(f"trim2_code = {code2}")
    print(f"mismatch_trimmed_pct = {abs(trimmed):.6g}")


if __name__ == "__main__":
    sys.exit(main())
