#!/usr/bin/env bash
# ==============================================================================
# lockdet.sh   Lock detector through the sky130hd OpenROAD flow
# ==============================================================================
# usage: flow/lockdet.sh [--write-leakage], from the project's root
set -euo pipefail

root=$(pwd)
[ -f "$root/rtl/lockdet.sv" ] || { echo "run from the project's root" >&2; exit 2; }
write=""
case "${1:-}" in
    "")              ;;
    --write-leakage) write=--write ;;
    *)               echo "usage: $0 [--write-leakage]" >&2; exit 2 ;;
esac
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

work=${SIGNOFF_DIR:-$root/build/lockdet_flow}/flow
cores=${NUM_CORES:-2}
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ==============================================================================
# Flow
# ==============================================================================
rm -rf "$work"
mkdir -p "$work"
cd "$work"
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    LOCKDET_ROOT="$root" NUM_CORES="$cores" finish > flow.log 2>&1 \
    || { tail -40 flow.log >&2; echo "the flow failed, see $work/flow.log" >&2; exit 1; }

results=results/sky130hd/lockdet/base
logs=logs/sky130hd/lockdet/base
for file in "$results/6_final.v" "$results/6_final.sdc" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || { echo "missing: $work/$file" >&2; exit 1; }
done

# ==============================================================================
# One corner at a time
# ==============================================================================
# Setup at both slow files and hold at both fast files, each loaded alone.
# Leakage is read at ff_100C_1v95, the file nearest to ff_hot (1.98 V, 85 C).
export LOCKDET_NETLIST=$results/6_final.v
export LOCKDET_SDC=$results/6_final.sdc
export LOCKDET_SPEF=$results/6_final.spef

corner_report() {
    LOCKDET_LIBERTY=$liberty/sky130_fd_sc_hd__$1.lib LOCKDET_DELAY=$2 \
        sta -no_init -exit "$root/flow/lockdet_sta.tcl" > "sta_$1_$2.rpt" 2>&1 \
        || { tail -20 "sta_$1_$2.rpt" >&2; echo "OpenSTA failed at $1" >&2; exit 1; }
}
corner_report ss_n40C_1v60 max
corner_report ss_100C_1v60 max
corner_report ff_n40C_1v95 min
corner_report ff_100C_1v95 min

# ==============================================================================
# Gate netlist reset
# ==============================================================================
# The routed netlist in Icarus with the kit's functional cell models. An
# unknown output after reset fails the run, because no row holds it.
(cd "$root" && SIGNOFF_DIR="$work/gates" benches/lockdet/run.sh reset "$work/$results/6_final.v") \
    > gates_reset.log 2>&1 || { cat gates_reset.log >&2; exit 1; }
gates=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' gates_reset.log)
[ -n "$gates" ] || { echo "no figure from the gate reset test" >&2; exit 1; }
echo "gate_unknown_outputs = $gates"
[ "$gates" = 0 ] || { echo "the routed netlist has unknown outputs after reset" >&2; exit 1; }

# ==============================================================================
# Figures
# ==============================================================================
python3 "$root/flow/lockdet_figures.py" $write \
    --route "$logs/5_2_route.json" \
    --setup sta_ss_n40C_1v60_max.rpt sta_ss_100C_1v60_max.rpt \
    --hold sta_ff_n40C_1v95_min.rpt sta_ff_100C_1v95_min.rpt \
    --leakage sta_ff_100C_1v95_min.rpt \
    --committed "$root/flow/lockdet_leakage.spice"
