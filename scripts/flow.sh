#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
config=$root/flow/trim_engine/config.mk
results=$work/results/ihp-sg13g2/trim_engine/base
threads=3

# TOOLS AND KIT
: "${FLOW_HOME:?FLOW_HOME must point at the flow (the folder that holds its Makefile)}"
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds ihp-sg13g2}"
for tool in openroad sta yosys klayout make; do
  command -v "$tool" > /dev/null || { echo "flow.sh: $tool is not on the PATH" >&2; exit 1; }
done
[[ -f $FLOW_HOME/Makefile ]] || { echo "flow.sh: no Makefile in $FLOW_HOME" >&2; exit 1; }
[[ -d $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib ]] \
  || { echo "flow.sh: no sg13g2_stdcell Liberty under $PDK_ROOT" >&2; exit 1; }

# CLEAN START
# Every run starts from the RTL, because the flow's own dependencies miss changes to the SDC and
# to this configuration.
for folder in logs objects reports results; do
  rm -rf "$work/$folder/ihp-sg13g2/trim_engine"
done
mkdir -p "$work"

# FLOW
# The parent's make flags are dropped, so that a caller's -j never reaches the flow's steps.
start=$(date +%s)
status=0
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
  make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$config" \
    WORK_HOME="$work" \
    NUM_CORES=$threads \
    OPENROAD_EXE="$(command -v openroad)" \
    OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" \
    KLAYOUT_CMD="$(command -v klayout)" \
    finish > "$work/flow.log" 2>&1 || status=$?
end=$(date +%s)

if (( status != 0 )); then
  tail -n 40 "$work/flow.log" >&2
  echo "flow.sh: the flow stopped with status $status, see $work/flow.log" >&2
  exit 1
fi

# RESULTS
for file in 6_final.odb 6_final.gds 6_final.spef; do
  [[ -s $results/$file ]] || { echo "flow.sh: the flow wrote no $file" >&2; exit 1; }
done
echo "results in $results"
echo "flow_s = $((end - start))"
