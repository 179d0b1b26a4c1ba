#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh  Control logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
#
# flow.sh OUTPUT_FOLDER [TARGET...] makes the flow's targets in that folder,
# by default finish, which runs synthesis to the final database. LLACLK_TOP
# names the top module, LLACLK_RTL the source folder and LLACLK_JOBS the cores.

set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(dirname "$here")"

if [ $# -lt 1 ]; then
    echo "usage: flow.sh OUTPUT_FOLDER [TARGET...]" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

output="$(mkdir -p "$1" && cd "$1" && pwd)"
shift
targets=("${@:-finish}")
top="${LLACLK_TOP:-llaclk_logic}"
rtl="$(cd "${LLACLK_RTL:-$root/rtl}" && pwd)"
jobs="${LLACLK_JOBS:-2}"

if [ ! -f "$rtl/$top.sv" ]; then
    echo "flow.sh: no $rtl/$top.sv" >&2
    exit 1
fi

# yosys-abc hangs when TERM is unset or dumb, or when TMPDIR is long
export TERM=xterm TMPDIR=/tmp
export LLACLK_TOP="$top" LLACLK_RTL="$rtl" NUM_CORES="$jobs"

make --no-print-directory -C "$output" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$here/config.mk" WORK_HOME="$output" "${targets[@]}"
