#!/usr/bin/env bash
# Logic bench: grucap_ctrl (RTL or gates) against its reference model in Icarus, from the project root
set -u

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "logic: $tool not found" >&2
        exit 2
    fi
done

# A gate-level netlist named by LOGIC_NETLIST takes the place of the RTL, on the kit's cell models.
# Icarus leaves their specify blocks out, and their delays are all zero anyway.
if [ -n "${LOGIC_NETLIST:-}" ]; then
    cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    design=("$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" "$LOGIC_NETLIST")
else
    design=(rtl/grucap_ctrl.sv)
fi
sources=("${design[@]}" tb/grucap_ref.sv tb/grucap_osc_model.sv tb/grucap_ctrl_tb.sv)
for source in "${sources[@]}"; do
    if [ ! -f "$source" ]; then
        echo "logic: $source missing" >&2
        exit 2
    fi
done

# compile
if ! iverilog -g2012 -s grucap_ctrl_tb -o "$out/logic_tb.vvp" "${sources[@]}" > "$out/compile.log" 2>&1; then
    cat "$out/compile.log" >&2
    echo "logic: compile failed" >&2
    exit 1
fi

# run
# The bench stops itself after 400 ms of simulated time, so no wall-clock limit is set here.
vvp -n "$out/logic_tb.vvp" > "$out/logic.log" 2>&1
status=$?
cat "$out/logic.log"
if [ $status -ne 0 ]; then
    echo "logic: vvp exited with $status" >&2
    exit 1
fi

# The figures count only when the bench reached its summary, each line exactly once.
for pattern in '^failures = [0-9]+$' '^unknown_outputs = [0-9]+$' '^[0-9]+ passed, [0-9]+ failed$'; do
    if [ "$(grep -Ec "$pattern" "$out/logic.log")" -ne 1 ]; then
        echo "logic: no single line matching '$pattern' in the bench output" >&2
        exit 1
    fi
done
