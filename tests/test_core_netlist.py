import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import core_netlist  # noqa: E402

CASE = (ROOT / "tests/cases/core_extracted.spice").read_text()
PORTS = ["VDDA", "VSS", "PB", "T", "OUT"]


def test_renamed_merged_and_marked_post_layout():
    text, before, after = core_netlist.convert(CASE, PORTS)
    assert (before, after) == (3, 2)
    lines = text.splitlines()
    assert ".subckt grucap_core VDDA VSS PB T OUT" in lines
    assert ".ends grucap_core" in lines
    assert "." not in " ".join(line.split()[1] for line in lines if line.startswith("C"))
    assert "X3 mc_D VSS cap_cmim l=9.1u w=9.1u" in lines
    assert "C0 T mc_D 1.5f" in lines
    devices = [line for line in lines if "sg13_lv_" in line]
    assert len(devices) == 2
    # without pre_layout=0 the kit's models add their own overlap and fringe estimate
    assert all("pre_layout=0" in line.split() for line in devices)
    assert "m=2" in devices[0].split()


def test_ports_out_of_order_fail():
    with pytest.raises(ValueError, match="differ"):
        core_netlist.convert(CASE, ["VDDA", "VSS", "T", "PB", "OUT"])


def test_names_that_would_clash_fail():
    with pytest.raises(ValueError, match="same name"):
        core_netlist.convert(CASE.replace("C1 OUT VSS 0.7f", "C1 mc_D VSS 0.7f"), PORTS)


@pytest.mark.parametrize("broken", [
    CASE.replace(".ends", ""),
    CASE + ".subckt other A\n.ends\n",
    CASE.replace("X3 mc.D VSS cap_cmim", "X3 cap_cmim"),
    CASE.replace(".subckt grucap_core_flat VDDA VSS PB T", ".param x=1\n.subckt grucap_core_flat VDDA VSS PB T"),
])
def test_garbled_extractions_fail(broken):
    with pytest.raises(ValueError):
        core_netlist.convert(broken, PORTS)


def test_schematic_without_the_core_fails(tmp_path):
    extracted, schematic = tmp_path / "x.spice", tmp_path / "s.spice"
    extracted.write_text(CASE)
    schematic.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(ValueError, match="no .subckt"):
        core_netlist.main(["core_netlist.py", str(extracted), str(schematic), str(tmp_path / "out.spice")])
