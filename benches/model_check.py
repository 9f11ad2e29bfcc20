"""The model against the transistors: convert's four fast conversions and the model fitted to its own block runs.

The conversions are convert's without the aborted one that comes first there, which the model
has no part in, so each ends some 26 us of simulated time sooner.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

import model_blocks as blocks
from convert import SENSORS, convert
from grucap_measure import reading
from grucap_model import FAST_M

# the four conversions and the five block runs at once, so that the longest conversion, which
# sets the bench's time, starts at once and the block runs fill the cores beside it
LANES = 9


def main():
    vdd, cref = blocks.corner_vdd(), blocks.cref()

    # The period runs wait for the leaf run, which is short.
    with ThreadPoolExecutor(LANES) as pool:
        leaf = pool.submit(blocks.leaf_run, "leaf", vdd)
        conversions = {index: pool.submit(convert, index, abort=False) for index in (3, 0, 2, 1)}

        def period(task):
            offsets = (leaf.result()["offset"],) * 2
            return blocks.period_tasks(vdd, offsets)[task]()

        runs = {task: pool.submit(period, task) for task in (3, 1, 2, 0)}
        results = [conversions[index].result() for index in range(len(SENSORS))]
        records = [runs[task].result() for task in range(4)]

    model = blocks.model_from(records[0:2], records[2:4], cref)
    blocks.print_oscillators(model)

    worst = 0.0
    for number, (cx, values) in enumerate(zip(SENSORS, results), 1):
        if values["err"] > 0.5:
            raise SystemExit(f"the conversion at {cx * 1e12:g} pF ended with ERR")
        transistor = reading(values["n"], values["m"], values["swapped"], cref)
        predicted = model.convert(cx, FAST_M)
        print(f"tr_n_{number} = {transistor.n}")
        print(f"tr_swapped_{number} = {int(transistor.swapped)}")
        print(f"tr_code_{number} = {transistor.code:.6g}")
        print(f"model_n_{number} = {predicted.n}")
        print(f"model_swapped_{number} = {int(predicted.swapped)}")
        print(f"model_code_{number} = {predicted.code:.6g}")
        print(f"model_exact_code_{number} = {model.exact_code(cx, FAST_M):.6g}")
        worst = max(worst, abs(predicted.code - transistor.code))
    print(f"code_diff_lsb = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
