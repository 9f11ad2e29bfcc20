"""Trim procedure on one mismatch sample: periods with Cref at mid-scale, pick the codes, then try the neighbour.

Each state's period is its own ngspice run, and the two run side by side."""

import sys

from grucap_measure import (TRIM_STEP, mismatch_pct, trim_closest, trim_neighbour, trim_pick, trim_step,
                            trim_within_half_step)
from simulate import deck, edge_stop, in_lanes, run

# TEST_EN runs both oscillators to the test pins from 20 us, with TEST_SWAP held in one state
# for the whole run. Direct state: OSC2 carries Cref. Swapped state: OSC1 carries Cref. CX is
# held at VSS, so the oscillator on CX stays reset and only the Cref-loaded one runs: on the
# extracted core a reset of one oscillator stretches the other's period by a few tenths of a
# percent, which is a coupling of the conversion, not a mismatch that trim can take out.
RELEASE = 20e-6
BODY = """
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
ven en_s 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_s en 1k
vrst rst_s 0 pwl(0 0 5u 0 5.01u {vdd})
rrst rst_s rst_n 1k
vtest test_s 0 pwl(0 0 20u 0 20.01u {vdd})
rtest test_s test_en 1k
vswap swap_s 0 pwl(0 0 1u SWAPPED)
rswap swap_s test_swap 1k
rstart start 0 10k
rmode mode 0 10k

* trim codes
CODES

xip vdda vddd 0 cx en rst_n start mode test_en test_swap
+ trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0
+ n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 m6 m5 m4 m3 m2 m1 m0 swapped done err tp1 tp2 grucap_ip
rcx cx 0 100
ctp1 tp1 0 5p
ctp2 tp2 0 5p

EDGE_STOP
.meas tran t_first when v(PIN)='vdd/2' rise=2 td=RELEASE
.meas tran t_last when v(PIN)='vdd/2' rise=EDGES td=RELEASE

* the run ends at the last edge that the period needs, or at the time that as many periods at
* the 70 us budget of the 6.8 pF period take
.control
set num_threads=1
save v(tp1) v(tp2) v(xip.xmacro.xcore.t1) v(xip.xmacro.xcore.t2) v(xip.osc1) v(xip.osc2) v(edges_done)
stop when v(edges_done) > 0.5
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


# The other oscillator is held, so four cycles are enough. They start at the second edge after
# the release, past the oscillator's start. Each state runs from power-up, and the codes are
# picked and checked with this one reading, since on the extracted core what OSC1 reads after
# an enable depends on TRIM1 and on how long TEST_EN was low (datasheet, Trim).
CYCLES = 4
BUDGET = 70e-6


def state_period(name, code1, code2, swapped):
    """The Cref-loaded period in one state at the given codes, over CYCLES cycles at its test pin."""
    pin, held = ("tp1", "osc2") if swapped else ("tp2", "osc1")
    body = (BODY.replace("CODES", code_lines(code1, code2)).replace("SWAPPED", "{vdd}" if swapped else "0")
            .replace("EDGE_STOP", edge_stop({pin: CYCLES + 2}, RELEASE)).replace("PIN", pin)
            .replace("RELEASE", f"{RELEASE:.6g}").replace("EDGES", str(CYCLES + 2))
            .replace("TSTOP", f"{RELEASE + (CYCLES + 3) * BUDGET:.6g}"))
    state = "swapped" if swapped else "direct"
    text = deck(f"grucap trim: Cref-loaded period in the {state} state through TEST_EN", body, {})
    values = run(f"{name}_{state}", text, ["t_first", "t_last"], released=RELEASE, idle=(held,))
    return (values["t_last"] - values["t_first"]) / CYCLES


def periods(name, code1, code2):
    """Both Cref-loaded periods at the given codes: T1 in the swapped state, T2 in the direct one."""
    return tuple(in_lanes(lambda swapped: state_period(name, code1, code2, swapped), [True, False]))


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
    runs = 1
    if (code1, code2) != (8, 8):
        t1, t2 = periods("picked", code1, code2)
        runs += 1
    trials = [(code1, code2, t1, t2)]
    total = (code1 - 8) - (code2 - 8)
    step = trim_step(untrimmed, 0, mismatch_pct(t1, t2), total) if total else None
    near1, near2 = trim_neighbour(t1, t2, code1, code2)
    if (near1, near2) != (code1, code2) and not (step and trim_within_half_step(mismatch_pct(t1, t2), step)):
        trials.append((near1, near2, *periods("neighbour", near1, near2)))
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
