from pathlib import Path

import pytest

from grucap_measure.flow_reports import (
    bench_counts,
    design_area_um2,
    instance_count,
    route_violations,
    timing_paths,
    total_power_uw,
    vcd_annotation,
    worst_domain_path,
    worst_over_corners,
    worst_slack,
)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def without(text, fragment):
    lines = [line for line in text.splitlines() if fragment not in line]
    return "\n".join(lines) + "\n"


# worst_slack

def test_slack_known_answer():
    assert worst_slack(case("flow_sta_slow.rpt")) == (97.7745, 0.4313)


def test_negative_slack_stays_negative():
    assert worst_slack(case("flow_sta_negative.rpt")) == (-0.1234, -0.05)


@pytest.mark.parametrize("line", ["worst slack max", "worst slack min"])
def test_missing_slack_fails(line):
    with pytest.raises(ValueError):
        worst_slack(without(case("flow_sta_slow.rpt"), line))


def test_repeated_slack_fails():
    text = case("flow_sta_slow.rpt") + "worst slack max 12.0\n"
    with pytest.raises(ValueError):
        worst_slack(text)


def test_infinite_slack_fails():
    text = case("flow_sta_negative.rpt").replace("-0.1234", "INF")
    with pytest.raises(ValueError):
        worst_slack(text)


# worst_over_corners

def test_worst_takes_each_check_from_its_own_corner():
    slow, fast = (97.77, 0.43), (99.07, 0.18)
    assert worst_over_corners({"slow": slow, "fast": fast}) == (97.77, 0.18)
    assert worst_over_corners({"fast": fast, "slow": slow}) == (97.77, 0.18)


def test_worst_in_both_orders_of_the_values():
    assert worst_over_corners({"slow": (1.0, -0.2), "fast": (-3.0, 0.5)}) == (-3.0, -0.2)
    assert worst_over_corners({"slow": (-3.0, 0.5), "fast": (1.0, -0.2)}) == (-3.0, -0.2)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst_over_corners({})


# route_violations

def test_violations_of_the_last_iteration():
    assert route_violations(case("flow_route.log")) == 3


def test_violations_missing_fails():
    with pytest.raises(ValueError):
        route_violations(without(case("flow_route.log"), "DRT-0199"))


def test_violations_garbled_fails():
    with pytest.raises(ValueError):
        route_violations(case("flow_route.log").replace("= 3.", "= three."))


# total_power_uw

def test_power_known_answer():
    assert total_power_uw(case("flow_power.rpt")) == pytest.approx(0.3218059, rel=1e-6)


def test_power_missing_total_fails():
    with pytest.raises(ValueError):
        total_power_uw(without(case("flow_power.rpt"), "Total"))


def test_power_columns_that_do_not_add_up_fail():
    text = case("flow_power.rpt").replace("3.218059e-07", "6.436118e-07")
    with pytest.raises(ValueError):
        total_power_uw(text)


# vcd_annotation

def test_every_pin_annotated():
    assert vcd_annotation(case("flow_power.rpt")) == 1160


def test_unannotated_pins_fail():
    with pytest.raises(ValueError):
        vcd_annotation(case("flow_power.rpt").replace("unannotated     0", "unannotated    12"))


def test_missing_annotation_fails():
    with pytest.raises(ValueError):
        vcd_annotation(without(case("flow_power.rpt"), "vcd "))


# design_area_um2

def test_area_known_answer():
    assert design_area_um2(case("flow_sta_slow.rpt")) == 5186
    assert design_area_um2(case("flow_sta_negative.rpt")) == 812


def test_area_missing_fails():
    with pytest.raises(ValueError):
        design_area_um2(without(case("flow_sta_slow.rpt"), "Design area"))


# bench_counts

def test_gate_bench_counts():
    assert bench_counts(case("flow_gate.log")) == (1, 2)


@pytest.mark.parametrize("line", ["failures =", "unknown_outputs ="])
def test_gate_bench_summary_missing_fails(line):
    with pytest.raises(ValueError):
        bench_counts(without(case("flow_gate.log"), line))


# timing paths

def test_paths_of_the_domain_report():
    paths = timing_paths(case("flow_sta_slow.rpt"))
    assert [path.endpoint for path in paths] == ["armed$_DFF_PN0_", "opened$_DFFE_NP0N_", "hold2$_DFFE_NP0N_"]
    assert [path.budget_ns for path in paths] == [1000.0, 100.0, 100.0]


def test_worst_domain_path_is_the_recovery_on_the_osc1_pulse():
    path = worst_domain_path(case("flow_sta_slow.rpt"))
    assert (path.startpoint, path.endpoint) == ("fin1$_DFFE_PN0P_", "opened$_DFFE_NP0N_")
    assert (path.launch_clock, path.capture_clock) == ("OSC1", "OSC1'")
    assert path.slack_ns == 97.9253
    assert [pin.pin for pin in path.pins][-1] == "opened$_DFFE_NP0N_/RESET_B"
    assert path.pins[1].cap_pf == 0.0251 and path.pins[1].delay_ns == 0.3961
    assert path.pins[2].cap_pf is None


def test_crossing_path_is_not_a_domain_path():
    text = case("flow_sta_slow.rpt")
    crossing = text[text.index("Startpoint: state[4]"):text.index("== design area")]
    crossing = crossing.replace("clock OSC1' (rise edge)", "clock OSC2 (rise edge)").replace("99.1245", "1.0000")
    path = worst_domain_path(text.replace("== design area", crossing + "== design area"))
    assert path.slack_ns == 97.9253


def test_path_without_slack_fails():
    with pytest.raises(ValueError):
        timing_paths(without(case("flow_sta_slow.rpt"), "slack (MET)"))


# instance_count

def test_instances_of_a_netlist():
    netlist = ("module top (a, y);\n input a;\n output y;\n wire n1;\n"
               " sg13g2_inv_1 _1_ (.A(a),\n    .Y(n1));\n"
               " sg13g2_buf_1 \\out$x  (.A(n1),\n    .X(y));\nendmodule\n")
    assert instance_count(netlist) == 2


def test_cut_netlist_fails():
    with pytest.raises(ValueError):
        instance_count("module top (a);\n sg13g2_inv_1 _1_ (.A(a));\n")
