#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------
# run.sh: the RTL bench of sar_logic, in Icarus
# ---------------------------------------------------------------------------------------------
# bash tests/rtl/run.sh [RUN_FOLDER]      (default $SIGNOFF_DIR)
# Exits non-zero, with no failures figure, if the bench could not be built or did not finish.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
dir=${1:-${SIGNOFF_DIR:-}}
if [ -z "$dir" ]; then
  echo "run.sh: give a run folder as \$1 or \$SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$dir" || exit 2
cd "$dir" || exit 2
rm -f tb_sar_logic.vvp sim.log
if ! iverilog -g2012 -Wall -Wno-timescale -o tb_sar_logic.vvp "$root/tests/rtl/tb_sar_logic.sv" "$root/rtl/sar_logic.sv" \
     > build.log 2>&1; then
  cat build.log >&2
  echo "run.sh: iverilog failed" >&2
  exit 1
fi
vvp -n tb_sar_logic.vvp > sim.log 2>&1
rc=$?
last=$(tail -n 1 sim.log)
if [ $rc -ne 0 ] || ! [[ "$last" =~ ^failures\ =\ [0-9]+$ ]]; then
  tail -n 20 sim.log >&2
  echo "run.sh: the bench did not finish (vvp exit $rc)" >&2
  exit 1
fi
grep -E '^FAIL' sim.log | head -n 20
grep -E '^checks = ' sim.log
echo "$last"
