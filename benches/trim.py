"""Trim procedure on one mismatch sample: periods with Cref at mid-scale, pick the codes, then try the neighbour."""

import sys

from grucap_measure import (TRIM_STEP, mismatch_pct, trim_closest, trim_neighbour, trim_pick, trim_step,
                            trim_within_half_step)
from simulate import deck, run

# TEST_EN runs both oscillators to the test pins from 20 us, and TEST_SWAP rises at TSWAP.
# Direct state: OSC2 carries Cref. Swapped state: OSC1 carries Cref.
BODY = """
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
ven en_s 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_s en 1k
vrst rst_s 0 pwl(0 0 5u 0 5.01u {vdd})
rrst rst_s rst_n 1k
vtest test_s 0 pwl(0 0 20u 0 20.01u {vdd})
rtest test_s test_en 1k
vswap swap_s 0 pwl(0 0 TSWAP 0 'TSWAP+10n' {vdd})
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
.meas tran t2_last when v(tp2)='vdd/2' rise=CYCLES_1
.meas tran t1_first when v(tp1)='vdd/2' rise=2 td=TSWAP
.meas tran t1_last when v(tp1)='vdd/2' rise=CYCLES_2 td=TSWAP

.control
set num_threads=1
save v(tp1) v(tp2) v(xip.xmacro.xcore.t1) v(xip.xmacro.xcore.t2) v(xip.osc1) v(xip.osc2)
tran 20n TSTOP 0 200n uic
wrdata {trips} v(xip.xmacro.xcore.t1) v(xip.osc1) v(xip.xmacro.xcore.t2) v(xip.osc2)
.endc
"""


def code_lines(code1, code2):
    lines = []
    for osc, code in ((1, code1), (2, code2)):
        for bit in range(4):
            level = "vdda" if code >> bit & 1 else "0"
            lines.append(f"rt{osc}{bit} trim{osc}_{bit} {level} 10k")
    return "\n".join(lines)


# Each oscillator's reset stretches the other's period by a few tenths of a percent on the
# extracted core, so each period is taken over eight cycles, which hold several resets of the
# Cx-loaded oscillator in both states, as a tester counting many cycles would see it.
CYCLES = 8

# Cref-loaded period at mid-scale and typ, with margin, for the first run
FIRST_PERIOD = 11.7e-6


def periods(name, code1, code2, period=None):
    """Both Cref-loaded periods at the given codes, over CYCLES cycles each."""
    period = period or FIRST_PERIOD
    tswap = 20e-6 + (CYCLES + 2.5) * period
    tstop = tswap + (CYCLES + 3.5) * period
    body = (BODY.replace("CODES", code_lines(code1, code2)).replace("TSWAP", f"{tswap:.4g}")
            .replace("TSTOP", f"{tstop:.4g}").replace("CYCLES_1", str(CYCLES + 1)).replace("CYCLES_2", str(CYCLES + 2)))
    text = deck("grucap trim: Cref-loaded periods through TEST_EN and TEST_SWAP", body, {})
    values = run(name, text, ["t1_first", "t1_last", "t2_first", "t2_last"], released=20e-6)
    return (values["t1_last"] - values["t1_first"]) / CYCLES, (values["t2_last"] - values["t2_first"]) / CYCLES


def main():
    t1, t2 = periods("mid", 8, 8)
    untrimmed = mismatch_pct(t1, t2)
    print(f"t1_mid_us = {t1 * 1e6:.6g}")
    print(f"t2_mid_us = {t2 * 1e6:.6g}")
    print(f"mismatch_untrimmed_pct = {untrimmed:.6g}")

    # The first pick assumes the nominal step. The real step differs from part to part, so
    # the codes one LSB further towards the residual are tried as well, unless the step measured
    # on the part shows that the residual is already within half a step.
    code1, code2 = trim_pick(t1, t2, TRIM_STEP)
    period = max(t1, t2) * 1.1
    runs = 1
    if (code1, code2) != (8, 8):
        t1, t2 = periods("picked", code1, code2, period)
        runs += 1
    trials = [(code1, code2, t1, t2)]
    total = (code1 - 8) - (code2 - 8)
    step = trim_step(untrimmed, 0, mismatch_pct(t1, t2), total) if total else None
    near1, near2 = trim_neighbour(t1, t2, code1, code2)
    if (near1, near2) != (code1, code2) and not (step and trim_within_half_step(mismatch_pct(t1, t2), step)):
        trials.append((near1, near2, *periods("neighbour", near1, near2, period)))
        runs += 1
        total = (near1 - 8) - (near2 - 8)
        step = trim_step(untrimmed, 0, mismatch_pct(*trials[-1][2:]), total) if total else step
    if step:
        print(f"trim_step_pct = {step * 100:.6g}")
    print(f"trim_runs = {runs}")

    code1, code2, trimmed = trim_closest(trials)
    print(f"trim1_code = {code1}")
    print(f"trim2_code = {code2}")
    print(f"mismatch_trimmed_pct = {abs(trimmed):.6g}")


if __name__ == "__main__":
    sys.exit(main())
