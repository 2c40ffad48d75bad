#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [[ -z $work ]]; then
  echo "flow.sh: give a work folder or set SIGNOFF_DIR" >&2
  exit 2
fi
if [[ -z ${FLOW_HOME:-} || ! -f $FLOW_HOME/Makefile ]]; then
  echo "flow.sh: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2
  exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

# FLOW
# make starts in the work folder, so files that the tools drop in their own folder stay out of FLOW_HOME.
rm -rf "$work"/{logs,objects,reports,results}
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/scripts/flow/config.mk" \
    WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow.sh: the flow stopped, see $work/flow.log" >&2
  exit 1
fi

# FIGURES
cd "$root"
python3 -m ovarsmeas.flow "$work"
