#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# synth.sh: sar_logic synthesised to kit cells, then checked
# ----------------------------------------------------------------------------------------------
# bash flow/synth.sh [RUN_FOLDER]      (default $SIGNOFF_DIR, else build/synth)
# The product's netlist is the routed one (flow/flow.sh); this one stays in the run folder.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${1:-${SIGNOFF_DIR:-$root/build/synth}}
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd
mkdir -p "$dir"
cd "$dir"

# ---- synthesis -------------------------------------------------------------------------------
rm -f sar_logic_gl.v sar_logic_gl.json sar_logic_cells.spice stat.txt
ln -sf "$root/rtl/sar_logic.sv" sar_logic.sv
ln -sf "$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" tt.lib
# Yosys's abc hangs with another TMPDIR on this machine.
TMPDIR=/tmp yosys -q -l yosys.log -s "$root/flow/synth.ys" > /dev/null
python3 "$root/flow/cells2spice.py" sar_logic_gl.json "$kit/spice/sky130_fd_sc_hd.spice" sar_logic_cells.spice
grep -E 'sky130_fd_sc_hd__|cells' stat.txt | sed 's/^ */# /'

# ---- gate-level bench ------------------------------------------------------------------------
# The RTL bench on the netlist with the kit's functional models: cell delays of 0.1 ns each,
# outputs allowed to move up to 5 ns after a falling edge.
iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#0.1 -DTQ=5.0 -s tb_sar_logic -o gl.vvp \
  "$root/tests/rtl/tb_sar_logic.sv" sar_logic_gl.v "$kit/verilog/primitives.v" "$kit/verilog/sky130_fd_sc_hd.v" \
  > gl_build.log 2>&1 || { tail gl_build.log >&2; exit 1; }
vvp -n gl.vvp > gl_sim.log 2>&1 || { tail gl_sim.log >&2; exit 1; }
last=$(tail -n 1 gl_sim.log)
[[ "$last" =~ ^failures\ =\ [0-9]+$ ]] || { tail gl_sim.log >&2; exit 1; }
echo "gl_${last}"

# ---- timing ----------------------------------------------------------------------------------
# The kit's nearest Liberty corners: ss_100C_1v60 to ss_hot (1.62 V, 105 C), ff_n40C_1v95 to
# ff_cold, the hold corner.
violations=0
for pair in tt:tt_025C_1v80 ss_hot:ss_100C_1v60 ff_cold:ff_n40C_1v95; do
  tag=${pair%%:*}
  LIB="$kit/lib/sky130_fd_sc_hd__${pair#*:}.lib" NETLIST=sar_logic_gl.v TAG=$tag \
    sta -no_init -exit "$root/flow/sta.tcl" > "sta_$tag.log" 2>&1 || { tail "sta_$tag.log" >&2; exit 1; }
  figs=$(grep -E '^(setup_slack|hold_slack|clk_to_out)_\S+ = ' "sta_$tag.log")
  [ "$(echo "$figs" | wc -l)" -eq 4 ] || { tail "sta_$tag.log" >&2; exit 1; }
  echo "$figs"
  violations=$((violations + $(echo "$figs" | awk '/slack/ && $3 < 0' | wc -l)))
done
echo "violations = $violations"
