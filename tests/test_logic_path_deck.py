"""Side inputs that the transistor-level path deck ties so that each cell passes the path's edge."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pytest  # noqa: E402

from logic_path_deck import domain_section, evaluate, side_inputs  # noqa: E402

XNOR = {"A": {"function": None}, "B": {"function": None}, "Y": {"function": "!(A^B)"}}
MUX = {"A0": {"function": None}, "A1": {"function": None}, "S": {"function": None},
       "X": {"function": "(!S*A0)+(S*A1)"}}
NAND3B = {"A_N": {"function": None}, "B": {"function": None}, "C": {"function": None},
          "Y": {"function": "!(!A_N*B*C)"}}


def test_liberty_functions():
    assert evaluate("!(A^B)", {"A": True, "B": True}) is True
    assert evaluate("(!S*A0)+(S*A1)", {"S": True, "A0": True, "A1": False}) is False


def test_xnor_follows_or_inverts_with_b():
    assert side_inputs(XNOR, "A", "Y", "^", "^") == {"B": True}
    assert side_inputs(XNOR, "A", "Y", "^", "v") == {"B": False}


def test_mux_selects_the_path_input():
    assert side_inputs(MUX, "A0", "X", "v", "v")["S"] is False
    assert side_inputs(MUX, "A1", "X", "^", "^")["S"] is True


def test_nand_with_inverted_input():
    assert side_inputs(NAND3B, "B", "Y", "^", "v") == {"A_N": False, "C": True}


def test_an_edge_that_no_level_passes_fails():
    with pytest.raises(ValueError):
        side_inputs(NAND3B, "B", "Y", "^", "^")


def test_report_without_domain_paths_fails():
    with pytest.raises(ValueError):
        domain_section("== worst slack\nworst slack max 1.0\n== design area\n")


def test_domain_section_ends_at_the_area():
    report = "== worst slack\n== domain paths\nStartpoint: a\n== design area\nDesign area 1 um^2\n"
    assert domain_section(report) == "== domain paths\nStartpoint: a\n"
