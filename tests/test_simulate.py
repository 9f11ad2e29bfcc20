"""The error screen that the command benches apply to ngspice logs, and the rerun of a stalled deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pytest  # noqa: E402

from simulate import ERRORS, STALL, in_lanes, run, with_gear  # noqa: E402

CLEAN = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tdone               =  5.280733e-04
n                   =  3.700000e+01
Note: Simulation executed from .control section
"""


def test_clean_log_passes():
    assert ERRORS.search(CLEAN) is None


def test_stall_is_caught():
    text = CLEAN + "doAnalyses: TRAN:  Timestep too small; time = 8.18e-05, timestep = 2.5e-19: trouble with node \"pb\"\n"
    assert ERRORS.search(text)


def test_failed_measure_is_caught():
    assert ERRORS.search(CLEAN + " meas tran tdone when v(done)=0.5 rise=1 failed!\n")


def test_dead_logic_is_caught():
    text = CLEAN + "Instance: a.xip.actl   Message: Warning: mismatched XSPICE/co-simulator input counts: 8/0.\n"
    assert ERRORS.search(text)


def test_error_line_is_caught():
    assert ERRORS.search("Error: unknown subckt: xip.xbrst\n" + CLEAN)


def test_lanes_keep_the_order_of_the_items():
    assert in_lanes(lambda item: item * item, [3, 1, 2]) == [9, 1, 4]
    assert in_lanes(lambda item: item, []) == []
    assert in_lanes(lambda item: -item, [3, 1, 2, 5], lanes=4) == [-3, -1, -2, -5]


def test_only_a_stall_asks_for_a_rerun():
    assert STALL.search("doAnalyses: TRAN:  Timestep too small; time = 0.000332116, timestep = 2.5e-19\n")
    assert STALL.search(CLEAN) is None
    assert STALL.search("Error: unknown subckt: xip.xbrst\n") is None


def test_gear_goes_in_before_the_end():
    deck = "title\n.include header.spice\nv1 a 0 1\n.end\n"
    assert with_gear(deck) == "title\n.include header.spice\nv1 a 0 1\n.option method=gear chgtol=1e-16\n.end\n"


def test_a_deck_without_its_end_is_refused():
    with pytest.raises(ValueError):
        with_gear("title\nv1 a 0 1\n")
    with pytest.raises(ValueError):
        with_gear("")


STUB = """#!/bin/sh
# stands in for ngspice: stalls under trap, or under both methods when {always} is set
if [ -n "{always}" ] || ! grep -q "method=gear" "$2"; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 8.18e-05, timestep = 2.5e-19"
    exit 1
fi
echo "period_us = 12.5"
"""


def stub_ngspice(folder, monkeypatch, always=""):
    binary = folder / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    script.write_text(STUB.replace("{always}", always))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))


def test_a_stalled_deck_runs_again_with_gear(tmp_path, monkeypatch, capsys):
    stub_ngspice(tmp_path, monkeypatch)
    assert run("deck", "title\nv1 a 0 1\n.end\n", ["period_us"]) == {"period_us": 12.5}
    assert "deck_gear_rerun = 1" in capsys.readouterr().out
    assert "Timestep too small" in (tmp_path / "deck.trap.log").read_text()
    assert "method=gear" in (tmp_path / "deck.sp").read_text()


def test_a_deck_that_stalls_under_gear_too_fails(tmp_path, monkeypatch):
    stub_ngspice(tmp_path, monkeypatch, always="yes")
    with pytest.raises(RuntimeError):
        run("deck", "title\nv1 a 0 1\n.end\n", ["period_us"])


def test_a_clean_deck_runs_once(tmp_path, monkeypatch, capsys):
    stub_ngspice(tmp_path, monkeypatch)
    assert run("deck", "title\nv1 a 0 1\n.option method=gear\n.end\n", ["period_us"]) == {"period_us": 12.5}
    assert "gear_rerun" not in capsys.readouterr().out
    assert not (tmp_path / "deck.trap.log").exists()
