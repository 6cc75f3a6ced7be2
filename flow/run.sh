#!/usr/bin/env bash
# Stock OpenROAD flow on restria_search, then its timing at the slow and fast corners
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"
# Two threads, so that the flow shares the cores with the ngspice runs beside it.
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" RESTRIA_ROOT="$root" WORK_HOME="$work" NUM_CORES=2)

"${flow[@]}" finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; exit 1; }

# One corner a session, so that no latency mixes the two.
for corner in slow fast; do
    library="$("${flow[@]}" --no-print-directory "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")"
    [ -f "$library" ] || { echo "run.sh: no Liberty for the $corner corner" >&2; exit 1; }
    LIBERTY="$library" RESULTS="$work/results/sky130hd/restria_search/base" \
        openroad -exit -no_init "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || { tail -n 30 "$work/timing_$corner.log" >&2; exit 1; }
done
