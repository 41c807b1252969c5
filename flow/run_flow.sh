#!/usr/bin/env bash
# usage: flow/run_flow.sh [RUN_FOLDER]   (default build/flow; FLOW_CONFIG for a variant's config.mk)
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${1:-$root/build/flow}")
cores=${FLOW_CORES:-2}
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
results=$run/results/sky130hd/sar_ctrl/base
config=$(realpath "${FLOW_CONFIG:-$root/flow/config.mk}")
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$run" NUM_CORES="$cores")
simulate=(iverilog -g2012 -DFUNCTIONAL "-DUNIT_DELAY=#1" -s sar_ctrl_activity -o sim.vvp
          "$root/flow/activity_tb.sv")
models=(-l "$kit/primitives.v" -l "$kit/sky130_fd_sc_hd.v")

case $run in
    "$root"/build/flow*) ;;
    *) echo "run folder must lie under $root/build/flow*" >&2; exit 2 ;;
esac
rm -rf "$run"
mkdir -p "$run/activity/rtl" "$run/activity/routed" "$run/sta"
: > "$run/steps.txt"
start=$(date +%s)

# each step's exit status goes to steps.txt; signoff's bench time-out bounds the run
step() {
    local name=$1
    shift
    "$@" > "$run/$name.log" 2>&1
    echo "$name $?" >> "$run/steps.txt"
}

step flow "${orfs[@]}" finish
step drc "${orfs[@]}" drc

# activity of the routed netlist, its results checked against the rtl
step activity bash -c "
    cd '$run/activity/rtl' && ${simulate[*]@Q} '$root/rtl/sar_ctrl.sv' ${models[*]@Q} && vvp -n sim.vvp > sim.log &&
    cd '$run/activity/routed' && ${simulate[*]@Q} '$results/6_final.v' ${models[*]@Q} && vvp -n sim.vvp > sim.log &&
    grep '^result' sim.log > results.txt && test -s results.txt &&
    grep '^result' ../rtl/sim.log | diff - results.txt"

step sta env FLOW_RESULTS="$results" FLOW_STA="$run/sta" FLOW_VCD="$run/activity/routed/activity.vcd" \
    openroad -exit -no_init -threads "$cores" "$root/flow/sta.tcl"

echo "flow wall time $(( $(date +%s) - start )) s, $run" >&2
cd "$root" && python3 -m radix_sar.flow_report "$run"
