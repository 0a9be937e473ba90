#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  Both sequencer blocks through the stock ORFS flow
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
platform=ihp-sg13g2
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# Grid for one supply
# The platform's grid is for VDD; the switched block gets a run-time copy on VDDL.
grid() {
    local supply=$1
    sed "s/{VDD}/{$supply}/g" "$FLOW_HOME/platforms/$platform/pdn.tcl" > "$work/pdn_$supply.tcl"
}

# One block
run_block() {
    local block=$1 supply=$2
    for folder in logs reports results objects; do
        rm -rf "$work/$folder/$platform/$block"
    done
    grid "$supply"
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
            BLOCK="$block" SUPPLY="$supply" PDN_TCL="$work/pdn_$supply.tcl" \
            finish > "$work/$block.log" 2>&1; then
        tail -20 "$work/$block.log" >&2
        echo "flow failed for $block, see $work/$block.log" >&2
        return 1
    fi
    block_drc "$block"
}

# DRC of the block
# The kit's deck is run with its global density rules off, because they are
# met by the chip's own fill and a lone block of this size cannot meet them.
block_drc() {
    local block=$1
    local results=$work/results/$platform/$block/base
    local reports=$work/reports/$platform/$block/base
    if ! klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc_block.lyrdb" \
            -rd densityRules=false -r "$FLOW_HOME/platforms/$platform/drc/sg13g2_minimal.lydrc" \
            > "$work/${block}_drc.log" 2>&1; then
        tail -20 "$work/${block}_drc.log" >&2
        echo "DRC failed for $block, see $work/${block}_drc.log" >&2
        return 1
    fi
}

# Blocks and supplies
# The switched block sits on VDDL behind the header, which stays outside the flow.
declare -A supplies=([seq_switched]=VDDL [seq_always_on]=VDD)
mkdir -p "$work"
for block in ${*:-seq_switched seq_always_on}; do
    [[ -n ${supplies[$block]:-} ]] || { echo "unknown block: $block" >&2; exit 1; }
    run_block "$block" "${supplies[$block]}"
done
