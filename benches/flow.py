"""Flow bench: grucap_ctrl through ORFS, then slack, routing, power, area and the gate-level logic bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from grucap_measure.flow_reports import (  # noqa: E402
    bench_counts,
    design_area_um2,
    instance_count,
    route_violations,
    total_power_uw,
    vcd_annotation,
    worst_over_corners,
    worst_slack,
)
from logic_path_deck import deck, domain_section  # noqa: E402

SDC = ROOT / "flow/grucap_ctrl.sdc"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
THREADS = "2"


class FlowError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                env={**os.environ, **(env or {})}).returncode
    text = Path(log).read_text()
    if status != 0:
        raise FlowError(f"{' '.join(map(str, command))} exited with {status}, see {log}")
    return text


def openroad(script, log, results, liberty, extra=None):
    env = {"FLOW_RESULTS": str(results), "FLOW_LIBERTY": str(liberty), "FLOW_SDC": str(SDC), **(extra or {})}
    text = run(["openroad", "-no_init", "-threads", THREADS, "-exit", str(script)], log, env)
    errors = [line for line in text.splitlines() if re.match(r"\s*(\[ERROR|Error)", line)]
    if errors:
        raise FlowError(f"{script.name}: {errors[0]}")
    return text


def conversion_vcd(netlist, folder):
    """The routed netlist through one fast conversion at 4.7 pF in Icarus, dumped as a VCD."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    folder.mkdir(parents=True, exist_ok=True)
    image, vcd = folder / "power_tb.vvp", folder / "conversion.vcd"
    run(["iverilog", "-g2012", "-s", "grucap_power_tb", "-o", str(image), str(cells / "sg13g2_udp.v"),
         str(cells / "sg13g2_stdcell.v"), str(netlist), "tb/grucap_osc_model.sv", "tb/grucap_power_tb.sv"],
        folder / "compile.log")
    log = run(["vvp", "-n", str(image), f"+dump={vcd}"], folder / "run.log")
    if not re.search(r"^power bench: N \d+ M 16 SWAPPED 0 ERR 0 at", log, flags=re.M):
        raise FlowError(f"the conversion for the power activity did not end cleanly, see {folder / 'run.log'}")
    return vcd


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    libraries = Path(flow_home, "platforms/ihp-sg13g2/lib")

    # stock flow
    run(["bash", "flow/run.sh", str(work)], work / "run.log", {"FLOW_THREADS": THREADS})
    results = work / "results/ihp-sg13g2/grucap_ctrl/base"
    route_log = work / "logs/ihp-sg13g2/grucap_ctrl/base/5_2_route.log"

    # slack, one corner at a time
    slacks = {}
    for corner in ("slow", "fast"):
        report = openroad(ROOT / "flow/sta.tcl", work / f"sta_{corner}.rpt", results, libraries / LIBERTY[corner])
        slacks[corner] = worst_slack(report)
        if corner == "slow":
            area = design_area_um2(report)
    setup, hold = worst_over_corners(slacks)

    # power at typical, at the activity of the routed netlist in one conversion
    vcd = conversion_vcd(results / "6_final.v", work / "power")
    report = openroad(ROOT / "flow/power.tcl", work / "power.rpt", results, libraries / LIBERTY["typ"],
                      {"FLOW_VCD": str(vcd)})
    vcd_annotation(report)
    power = total_power_uw(report)

    # benches/logic_path.sp must still be the worst domain path of this routing
    path_deck = deck(domain_section((work / "sta_slow.rpt").read_text()))
    (work / "logic_path.sp").write_text(path_deck)
    deck_current = int(path_deck == (ROOT / "benches/logic_path.sp").read_text())

    violations = route_violations(route_log.read_text())
    cells = instance_count((results / "6_final.v").read_text())

    # routed netlist in the logic bench
    gate_dir = work / "gate"
    gate = bench_counts(run(["bash", "benches/logic.sh"], work / "gate.log",
                            {"LOGIC_NETLIST": str(results / "6_final.v"), "SIGNOFF_DIR": str(gate_dir)}))

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_uw = {power:.4f}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"cells = {cells}")
    print(f"gate_failures = {gate.failures}")
    print(f"gate_unknown_outputs = {gate.unknown_outputs}")
    print(f"logic_path_current = {deck_current}")
    print("Slack is the worst of slow_1p08V_125C and fast_1p32V_m40C with a 5% derate, each timed alone "
          "on the routed database. Power is from typ_1p20V_25C with the activity of every net in a fast "
          "conversion at 4.7 pF (OSC1 25 us, OSC2 11 us) of the routed netlist in Icarus.")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
