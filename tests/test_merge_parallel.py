import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_parallel  # noqa: E402

CASE = (ROOT / "tests/cases/merge_units.spice").read_text()


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def params(line):
    return dict(item.split("=") for item in line.split()[6:])


def test_parallel_units_become_one_instance():
    text, before, after = merge_parallel.merge(CASE)
    assert (before, after) == (5, 3)
    lines = devices(text)
    assert set(lines) == {"X0", "X1", "X4", "X5"}
    merged = params(lines["X0"])
    # X0 and X3 (m=2) and X2 seen from its other end: four units
    assert merged["m"] == "4"
    # the drain and source junctions keep their totals over the four: X2's source is CM
    assert 4 * float(merged["ad"]) == pytest.approx(0.34e-12 + 0.52e-12 + 2 * 0.34e-12, rel=1e-8)
    assert 4 * float(merged["as"]) == pytest.approx(0.19e-12 + 0.19e-12 + 2 * 0.34e-12, rel=1e-8)
    assert 4 * float(merged["pd"]) == pytest.approx(2.68e-6 + 3.98e-6 + 2 * 2.68e-6, rel=1e-8)
    assert 4 * float(merged["ps"]) == pytest.approx(1.38e-6 + 1.38e-6 + 2 * 2.68e-6, rel=1e-8)


def test_other_sizes_nets_and_lines_stay():
    text, _, _ = merge_parallel.merge(CASE)
    lines = devices(text)
    assert params(lines["X4"])["l"] == "4u"
    assert lines["X1"].split()[1:5] == ["T", "T", "VSS", "VSS"]
    assert "X5 T VSS cap_cmim l=9.1u w=9.1u" in text
    assert "C0 T VSS 1.5f" in text
    # the merged instance sits where the first unit was
    order = [line.split()[0] for line in text.splitlines() if line[:1] in "XC"]
    assert order == ["X0", "X1", "X4", "X5", "C0"]


def test_continuation_lines_are_joined():
    text, before, after = merge_parallel.merge(CASE.replace(" w=1u l=10u\nX1", "\n+ w=1u l=10u\nX1"))
    assert (before, after) == (5, 3)


@pytest.mark.parametrize("broken", [
    CASE.replace("w=1u l=10u\nX1", "w=1u\nX1"),
    CASE.replace("ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=10u\nX1", "ad=0.34p pd=2.68u as=x ps=1.38u w=1u l=10u\nX1"),
    CASE.replace("X4 CM PB VDDA VDDA sg13_lv_pmos", "X4 CM PB VDDA sg13_lv_pmos"),
    CASE.replace(".ends core", ""),
    CASE.replace(".subckt core VDDA VSS PB CM T", ""),
])
def test_garbled_netlists_fail(broken):
    with pytest.raises(ValueError):
        merge_parallel.merge(broken)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge_parallel.main(["merge_parallel.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
