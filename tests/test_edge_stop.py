"""The edge counters that end a bench run, and the check of an oscillator that must stay idle, in ngspice."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from simulate import edge_stop, run  # noqa: E402

# Two outputs inside a subcircuit, as a bench probes xip.osc1: A rises at 0.5 us and every
# 1 us, B at 0.3 us and every 0.25 us. The counters are armed at 2 us.
SOURCES = """
.param vdd=1.2
.subckt pair
va a 0 pulse(0 1.2 0.5u 10n 10n 0.5u 1u)
vb b 0 pulse(0 1.2 0.3u 10n 10n 0.1u 0.25u)
ra a a_out 1k
rb b b_out 1k
.ends
xp pair
"""


def stop_time(tmp_path, counts, tstop="50u"):
    deck = (f"edge stop test\n{SOURCES}{edge_stop(counts, 2e-6)}.control\nstop when v(edges_done) > 0.5\n"
            f"tran 1n {tstop}\nlet tend = time[length(time)-1]\nprint tend\n.endc\n.end\n")
    (tmp_path / "stop.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "stop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    for line in done.stdout.splitlines():
        if line.startswith("tend"):
            return float(line.split("=")[1])
    raise AssertionError("no end time in the log:\n" + done.stdout)


def test_stops_at_the_counted_edge_after_arming(tmp_path):
    # A's sixth rise after 2 us is at 7.5 us; the 1.5 us edge before arming is not counted
    assert 7.5e-6 < stop_time(tmp_path, {"xp.a": 6}) < 7.6e-6


def test_waits_for_the_slower_node_in_either_order(tmp_path):
    # B reaches 13 rises at 5.05 us and wraps past 15 before A's sixth at 7.5 us, so its arrival must be held
    assert 7.5e-6 < stop_time(tmp_path, {"xp.a": 6, "xp.b": 13}) < 7.6e-6
    assert 7.5e-6 < stop_time(tmp_path, {"xp.b": 13, "xp.a": 6}) < 7.6e-6
    # with A's count at 1, B's 13th rise after arming, at 5.05 us, ends the run
    assert 5.05e-6 < stop_time(tmp_path, {"xp.b": 13, "xp.a": 1}) < 5.1e-6


def test_a_count_not_reached_runs_to_the_end(tmp_path):
    assert stop_time(tmp_path, {"xp.a": 15}, tstop="10u") == pytest.approx(10e-6)


@pytest.mark.parametrize("counts", [{}, {"xp.a": 0}, {"xp.a": 16}, {"xp.a": 2.5}])
def test_counts_out_of_range_fail(counts):
    with pytest.raises(ValueError):
        edge_stop(counts, 2e-6)


TRIPS = """
.param vdd=1.2
* T1 ramps and resets every 1 us with OSC1 rising at each reset; T2 stays at 0 V with OSC2
* rising every 1 us as well, which an oscillator held idle must not do
vt1 t1 0 pulse(0 0.6 0 0.99u 10n 0 1u)
vo1 osc1 0 pulse(0 1.2 0.99u 1n 1n 0.1u 1u)
vt2 t2 0 0
vo2 osc2 0 OSC2
.control
tran 2n 6u
wrdata {trips} v(t1) v(osc1) v(t2) v(osc2)
.endc
.end
"""


@pytest.mark.parametrize("osc2, fails", [("0", False), ("pulse(0 1.2 0.99u 1n 1n 0.1u 1u)", True)])
def test_idle_oscillator_must_give_no_edge(tmp_path, monkeypatch, osc2, fails):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    text = "idle test\n" + TRIPS.replace("OSC2", osc2)
    if fails:
        with pytest.raises(RuntimeError, match="osc2"):
            run("idle", text, [], released=0.5e-6, idle=("osc2",))
    else:
        run("idle", text, [], released=0.5e-6, idle=("osc2",))
