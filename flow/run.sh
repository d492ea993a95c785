#!/usr/bin/env bash
# ==============================================================================
# run.sh  Counter through the kit's stock OpenROAD flow
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
design=ihp-sg13g2/acacia_counter/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------------------

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point at the stock flow"
for corner in slow_1p08V_125C fast_1p32V_m40C typ_1p20V_25C; do
    library=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$corner.lib
    [[ -f $library ]] || fail "kit Liberty $library missing"
done

# ------------------------------------------------------------------------------
# Clean run
# ------------------------------------------------------------------------------

# KLayout, Yosys and the GUI library write into HOME and the XDG folders, so
# each gets folders inside the run.
rm -rf "$work"
mkdir -p "$work/home" "$work/xdg/runtime"
chmod 700 "$work/xdg/runtime"
export HOME=$work/home
export XDG_CONFIG_HOME=$work/xdg/config
export XDG_CACHE_HOME=$work/xdg/cache
export XDG_DATA_HOME=$work/xdg/data
export XDG_STATE_HOME=$work/xdg/state
export XDG_RUNTIME_DIR=$work/xdg/runtime

cd "$work"
if ! make --file="$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=2 \
        >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "stock flow stopped, log in build/flow/flow.log"
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 "$root/flow/report.py" \
    --figures "$work/reports/$design/6_flow_figures.rpt" \
    --route "$work/logs/$design/5_2_route.json" \
    --sdc "$work/results/$design/6_final.sdc" \
    || fail "figures could not be read"
