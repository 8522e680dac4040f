#!/usr/bin/env bash
# Shifter gate-level simulation
set -euo pipefail

# inputs and outputs
folder=$(dirname "$0")
netlist=${BLOCK_NETLIST:-build/block/6_final.v}
rtl=${BLOCK_RTL:-$folder/rtl/shifter.sv}
models=${BLOCK_MODELS:-$(ls build/verilog/*.v 2>/dev/null || true)}
work=${BLOCK_WORK:-$(dirname "$netlist")}
if [[ -z "${models// /}" ]]; then
    echo "simulation: no cell models; set BLOCK_MODELS" >&2
    exit 1
fi
for path in "$netlist" "$rtl" $models; do
    if [[ ! -f "$path" ]]; then
        echo "simulation: $path is missing" >&2
        exit 1
    fi
done
mkdir -p "$work"
echo "simulation: $netlist against $rtl with $(wc -w <<< "$models") cell models"

# RTL as Verilog
TMPDIR=${TMPDIR:-/tmp} yosys -q -p "read_slang $rtl; proc; rename shifter shifter_rtl; write_verilog -noattr $work/shifter_rtl.v"

# compile
iverilog -g2012 -s shifter_tb -o "$work/shifter_tb.vvp" \
    "$folder/shifter_tb.v" "$work/shifter_rtl.v" "$netlist" $models

# run and judge
status=0
vvp -n "$work/shifter_tb.vvp" > "$work/vvp.log" 2>&1 || status=$?
cat "$work/vvp.log"
if [[ $status -ne 0 ]]; then
    echo "simulation: vvp exited with $status" >&2
    exit 1
fi
if ! grep -qx "simulation: 8192 vectors, 0 mismatches" "$work/vvp.log" \
    || ! grep -qx "simulation: passed" "$work/vvp.log"; then
    echo "simulation: no passing count of 8192 vectors" >&2
    exit 1
fi
