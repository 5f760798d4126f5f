#!/usr/bin/env bash
# tick_ctrl's logic benches in Icarus, with the kit's clock gate compiled from $PDK_ROOT:
#   tests/logic/tb_tick_ctrl.sv  tick_ctrl driven by turtle_tick_model, self-checking
#   tests/logic/tb_reset.sv      tick_ctrl alone from power-up, x and z counted after reset
#   tests/logic/tb_powerup.sv    tick_ctrl alone from a power-up with en high, self-checking
# Builds in $SIGNOFF_DIR when set, else build/logic, and prints three lines:
#   failures = N           failed checks of tb_tick_ctrl
#   powerup_failures = N   failed checks of tb_powerup
#   unknown_outputs = N    x or z bits that tb_reset sampled, and unknown outputs of tb_powerup
# The benches' other lines go to stderr. A missing tool or file, a failed compilation or run, or a
# figure line that is missing, repeated or unreadable exits non-zero.
set -euo pipefail
cd "$(dirname "$0")/.."

die() {
  echo "logic.sh: $*" >&2
  exit 1
}

: "${PDK_ROOT:?PDK_ROOT must point at the kit holding sky130A}"
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || die "$tool is not installed"
done

kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
# the kit's functional models without power pins: FUNCTIONAL picks them, and UNIT_DELAY is left
# empty so that the cells switch in zero time, as the RTL does
cells=("$kit/primitives.v" "$kit/sky130_fd_sc_hd.v")
rtl=(rtl/tick_ctrl.sv)
model=(model/turtle_tick_model.sv)
benches=(tests/logic/tb_tick_ctrl.sv tests/logic/tb_reset.sv tests/logic/tb_powerup.sv)
for f in "${cells[@]}" "${rtl[@]}" "${model[@]}" "${benches[@]}"; do
  [ -f "$f" ] || die "$f is missing"
done

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# bench NAME FILES...: compiles and runs one bench; its output is $work/NAME.log
bench() {
  local name=$1
  shift
  if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s "$name" -o "$work/$name.vvp" \
    "${cells[@]}" "$@" >"$work/$name.compile.log" 2>&1; then
    cat "$work/$name.compile.log" >&2
    die "$name did not compile"
  fi
  if ! vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1; then
    cat "$work/$name.log" >&2
    die "$name did not run to its end"
  fi
}

# figure LOG NAME: the value of the one line "NAME = N" in LOG
figure() {
  local lines
  lines=$(grep -E "^$2 = " "$1" || true)
  [ -n "$lines" ] || die "$1 holds no line '$2 = N'"
  [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || die "$1 holds more than one line '$2 = N'"
  [[ $lines =~ ^$2\ =\ ([0-9]+)$ ]] || die "$1: cannot read '$lines'"
  echo "${BASH_REMATCH[1]}"
}

bench tb_tick_ctrl "${rtl[@]}" "${model[@]}" tests/logic/tb_tick_ctrl.sv
bench tb_reset "${rtl[@]}" tests/logic/tb_reset.sv
bench tb_powerup "${rtl[@]}" tests/logic/tb_powerup.sv

failures=$(figure "$work/tb_tick_ctrl.log" failures)
powerup=$(figure "$work/tb_powerup.log" powerup_failures)
unknown=$(( $(figure "$work/tb_reset.log" unknown_outputs) + $(figure "$work/tb_powerup.log" unknown_outputs) ))

grep -Ev '^(failures|powerup_failures|unknown_outputs) = ' "$work/tb_tick_ctrl.log" "$work/tb_reset.log" \
  "$work/tb_powerup.log" >&2 || true
echo "failures = $failures"
echo "powerup_failures = $powerup"
echo "unknown_outputs = $unknown"
