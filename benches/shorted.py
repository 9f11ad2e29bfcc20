"""One fast-mode conversion on transistors with the sensor shorted to VSS behind its 1 kOhm."""

import os
import sys
import time
from pathlib import Path

from grucap_measure import parse_values
from simulate import ROOT, deck, run

SENSOR = "xsensor cx vdda 0 sensor cx={cx}"

# The run is bounded by OSC2 edges, not by time. N saturates at 1023, so 1152 edges leave
# room for the logic to raise DONE after saturation.
EDGE_LIMIT = 1152
BITS = 11


def counter():
    """An OSC2 edge counter outside the IP: a ripple of toggle flip-flops and the count as a voltage."""
    lines = ["* OSC2 edge counter", "aosc2 [xip.osc2] [osc2_d] edge_in", "aone one high", "azero zero low"]
    clock = "osc2_d"
    for bit in range(BITS):
        lines.append(f"acount{bit} one {clock} zero zero q{bit} qn{bit} toggle")
        clock = f"qn{bit}"
    bits = range(BITS)
    lines.append(f"abits [{' '.join(f'q{bit}' for bit in bits)}] [{' '.join(f'e{bit}' for bit in bits)}] bit_out")
    lines.append("bedges edges 0 v=" + "+".join(f"{2 ** bit}*v(e{bit})" for bit in bits))
    lines += [
        ".model edge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n",
        ".model toggle d_tff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n",
        ".model high d_pullup",
        ".model low d_pulldown",
        ".model bit_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n",
    ]
    return "\n" + "\n".join(lines) + "\n"


CONTROL = f"""
.control
set num_threads=1
save v(done) v(done_late) v(err) v(start) v(edges)
stop when v(done_late) > 0.95
stop when v(edges) > {EDGE_LIMIT - 0.5}
tran 20n 1 0 200n uic

let last = length(time) - 1
let tend_us = time[last] * 1e6
let osc2_edges = v(edges)[last]
echo "tend_us = $&tend_us"
echo "osc2_edges = $&osc2_edges"
let finished = vecmax(v(done)) gt 0.5
echo "done = $&finished"
if finished
  meas tran tbegin when v(start)=0.4 fall=2
  meas tran tdone when v(done)=0.5 rise=1
  meas tran tread when v(done_late)=0.9 rise=1
  meas tran err find v(err) at=$&tread
  let tdone_us = (tdone - tbegin) * 1e6
  echo "tdone_us = $&tdone_us"
end
.endc
"""


def main():
    circuit = (ROOT / "benches/conversion.sp").read_text().split("\n.control")[0]
    if SENSOR not in circuit:
        raise SystemExit(f"the conversion deck no longer holds '{SENSOR}', which this bench replaces")
    circuit = circuit.replace(SENSOR, "xsensor cx vdda 0 sensor_shorted")
    params = {"mode": 0, "tstart": "20u", "tabort": "45u", "starts": 2}

    began = time.monotonic()
    text = deck("grucap fast conversion with the sensor shorted", circuit + counter() + CONTROL, params)
    values = run("shorted", text, ["done", "tend_us", "osc2_edges"])
    print(f"run_s = {time.monotonic() - began:.0f}")
    print(f"tend_us = {values['tend_us']:.6g}")
    print(f"osc2_edges = {values['osc2_edges']:.0f}")
    if values["done"] < 0.5:
        raise SystemExit(f"DONE never came within {EDGE_LIMIT} OSC2 edges")

    # tdone_us and err are printed only once DONE has come
    log = Path(os.environ["SIGNOFF_DIR"], "shorted.log").read_text()
    values |= parse_values(log, ["tdone_us", "err"])
    print(f"tdone_us = {values['tdone_us']:.6g}")
    print(f"ERR = {int(values['err'] > 0.5)}")


if __name__ == "__main__":
    sys.exit(main())
