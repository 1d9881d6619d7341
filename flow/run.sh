#!/bin/sh
# runs the stock flow on the logic; the folder under build/ is the first
# argument, and any further ones are the flow's make targets
set -e
cd "$(dirname "$0")/.."
work=${1:-build/flow/run}
[ $# -gt 0 ] && shift
case $work in
  /*) ;;
  *) work=$PWD/$work ;;
esac
mkdir -p "$work"

# yosys's abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

exec make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=${KALVEX_FLOW_CORES:-4} "$@"
