#!/usr/bin/env bash
# ==============================================================================
# run.sh   Run a lock detector testbench in Icarus
# ==============================================================================
# usage: run.sh bench|reset [gate netlist]
# With a gate netlist the design is the kit's cell models in functional
# mode with unit delays, in place of rtl/lockdet.sv.
set -euo pipefail

case "${1:-}" in
    bench) top=benches/lockdet/lockdet_tb.sv; figure=failures ;;
    reset) top=benches/lockdet/reset_tb.sv;   figure=unknown_outputs ;;
    *)     echo "usage: $0 bench|reset [gate netlist]" >&2; exit 2 ;;
esac

out=${SIGNOFF_DIR:-build/lockdet_runs/$1}
mkdir -p "$out"
name=$1
sources=(rtl/lockdet.sv)
defines=()

# Gate netlist
if [ $# -ge 2 ]; then
    cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    for file in "$2" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
        [ -f "$file" ] || { echo "missing: $file" >&2; exit 1; }
    done
    sources=("$2" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
    defines=(-DFUNCTIONAL "-DUNIT_DELAY=#1")
    name=${name}_gates
fi

[ "$1" = bench ] && sources+=(model/lock_indicator.sv)

# Compile and run
rm -f "$out/$name.vvp" "$out/$name.log"
iverilog -g2012 "${defines[@]}" -o "$out/$name.vvp" "$top" "${sources[@]}"
vvp -n "$out/$name.vvp" > "$out/$name.log"
cat "$out/$name.log"

# A run that stopped early has no figure line
grep -Eq "^$figure = [0-9]+$" "$out/$name.log" || { echo "no $figure line" >&2; exit 1; }
