"""The shorted-sensor bench's deck text."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import shorted  # noqa: E402


def test_conversion_deck_holds_the_sensor_line():
    assert shorted.SENSOR in (ROOT / "benches/conversion.sp").read_text()


def test_limit_fits_the_counter():
    assert 1023 < shorted.EDGE_LIMIT < 2 ** shorted.BITS


def test_counter_is_a_ripple_of_toggles():
    clocks = dict(re.findall(r"(?m)^acount(\d+) one (\S+) zero zero", shorted.counter()))
    assert clocks == {str(k): "osc2_d" if k == 0 else f"qn{k - 1}" for k in range(shorted.BITS)}


def test_edge_sum_weights_each_bit_by_its_place():
    weights = re.search(r"(?m)^bedges edges 0 v=(.*)$", shorted.counter())[1]
    terms = {int(bit): int(weight) for weight, bit in re.findall(r"(\d+)\*v\(e(\d+)\)", weights)}
    assert terms == {k: 2 ** k for k in range(shorted.BITS)}
