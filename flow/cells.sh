#!/usr/bin/env bash
# Maps rtl/tick_ctrl.sv onto the kit's sky130_fd_sc_hd cells with Yosys (read_slang, the tt
# Liberty, dfflibmap, abc, the kit's tie cell for constants) and types the gate-level netlist out
# as a SPICE subcircuit of kit cell instances with flow/verilog_to_spice.py.
#   bash flow/cells.sh [OUT [WORK]]
# OUT defaults to blocks/tick_ctrl.sp and WORK, which keeps the Yosys log and the gate-level
# Verilog, to build/cells (relative paths from the project's root). The result depends only on
# the sources, the kit and the Yosys build: two runs give the same file
# (tests/test_verilog_to_spice.py makes it twice and compares both with blocks/tick_ctrl.sp).
set -euo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT must point at the kit holding sky130A}"
command -v yosys >/dev/null || { echo "cells.sh: yosys is not installed" >&2; exit 1; }

out=${1:-blocks/tick_ctrl.sp}
work=${2:-build/cells}
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
lib=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
[ -s "$lib" ] || { echo "cells.sh: $lib is missing" >&2; exit 1; }
mkdir -p "$work"

# lpflow cells are for designs with more than one power domain and the probe cells carry metal
# on every layer; the stock flow's sky130hd platform keeps both out, and so does this mapping
dont_use="-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*"

cat >"$work/tick_ctrl.ys" <<EOF
read_liberty -lib $lib
read_slang rtl/tick_ctrl.sv --top tick_ctrl
hierarchy -check -top tick_ctrl
synth -top tick_ctrl -flatten
dfflibmap -liberty $lib $dont_use
abc -liberty $lib $dont_use
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $work/tick_ctrl.v
EOF
if ! yosys -q -l "$work/yosys.log" "$work/tick_ctrl.ys" >/dev/null; then
  tail -n 30 "$work/yosys.log" >&2
  echo "cells.sh: yosys failed ($work/yosys.log)" >&2
  exit 1
fi

python3 flow/verilog_to_spice.py "$work/tick_ctrl.v" --kit "$kit" --source "rtl/tick_ctrl.sv (Yosys, tt Liberty)" \
  --command "bash flow/cells.sh" -o "$out"
