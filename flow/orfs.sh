#!/usr/bin/env bash
# Run achrun_ctrl through the stock ORFS flow: flow/orfs.sh OUTDIR [TARGET...]
set -euo pipefail

if [[ $# -lt 1 ]]; then
  echo "usage: $0 OUTDIR [TARGET...]" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must be set}"

here=$(cd "$(dirname "$0")" && pwd)
out=$(mkdir -p "$1" && cd "$1" && pwd)
shift
targets=("$@")
[[ ${#targets[@]} -gt 0 ]] || targets=(finish)

# make runs from the output folder, not with -C, because some steps write into their
# working folder. The GUI's image export wants a runtime folder, which stays in the output too.
# abc hangs with a long TMPDIR, so it gets /tmp.
cd "$out"
mkdir -p -m 700 "$out/runtime"
export XDG_RUNTIME_DIR="$out/runtime"
TMPDIR=/tmp exec make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$out" \
  NUM_CORES="${NUM_CORES:-2}" \
  "${targets[@]}"
