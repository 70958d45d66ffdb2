#!/usr/bin/env bash
# MAARC logic through the stock flow
set -euo pipefail

if [ $# -lt 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER [TARGET...]" >&2
    exit 2
fi
flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
work=$(realpath -m "$1")
shift
targets=("$@")
[ ${#targets[@]} -gt 0 ] || targets=(finish)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
flow_home=$(realpath -m "$FLOW_HOME")

# Keep the flow's output out of the sources
case "$work/" in
    "$flow_home"/*) echo "flow/run.sh: $work lies inside FLOW_HOME" >&2; exit 2 ;;
    "$root"/build/*) ;;
    "$root"/*) echo "flow/run.sh: $work lies inside the repository but outside build/" >&2; exit 2 ;;
esac
mkdir -p "$work"
cd "$work"

# Run the stock flow on two threads, with abc's scratch files on /tmp
export TMPDIR=/tmp
echo "flow/run.sh: ${targets[*]} in $work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "${targets[@]}"
