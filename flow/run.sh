#!/usr/bin/env bash
# Segment decoder through the kit's stock flow, from the project's root: flow/run.sh [WORK]
set -euo pipefail

if [ -z "${FLOW_HOME:-}" ]; then
  echo "run.sh: FLOW_HOME is not set" >&2
  exit 1
fi
if [ -z "${PDK_ROOT:-}" ]; then
  echo "run.sh: PDK_ROOT is not set" >&2
  exit 1
fi
if [ ! -f flow/config.mk ]; then
  echo "run.sh: start from the project's root" >&2
  exit 1
fi

work=${1:-build/flow}

# Yosys's abc hangs unless TMPDIR is /tmp.
export TMPDIR=/tmp

# a fresh run every time, so that a changed config.mk is never half applied
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

/usr/bin/time -v -o "$work/time.log" \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work"
