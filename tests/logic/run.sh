#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------
# run.sh: the logic bench around the real-number model, in Icarus
# ---------------------------------------------------------------------------------------------
# bash tests/logic/run.sh [RUN_FOLDER]      (default $SIGNOFF_DIR)
# Prints the bench's checks and failures; exits non-zero, with no failures figure, if the bench
# could not be built or did not finish.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
dir=${1:-${SIGNOFF_DIR:-}}
if [ -z "$dir" ]; then
  echo "run.sh: give a run folder as \$1 or \$SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$dir" && cd "$dir" || exit 2
rm -f tb_logic.vvp sim.log

if ! iverilog -g2012 -o tb_logic.vvp "$root/tests/logic/tb_logic.sv" "$root/model/sar_core_model.sv" \
     "$root/rtl/sar_logic.sv" > build.log 2>&1; then
  cat build.log >&2
  echo "run.sh: iverilog failed" >&2
  exit 1
fi

vvp -n tb_logic.vvp "+params=$root/tests/logic/ideal_params.txt" > sim.log 2>&1
rc=$?
last=$(tail -n 1 sim.log)
if [ $rc -ne 0 ] || grep -q "FATAL" sim.log || ! [[ "$last" =~ ^failures\ =\ [0-9]+$ ]]; then
  tail -n 20 sim.log >&2
  echo "run.sh: the bench did not finish (vvp exit $rc)" >&2
  exit 1
fi
grep -E '^FAIL' sim.log | head -n 20
grep -E '^checks = ' sim.log
echo "$last"
