#!/usr/bin/env bash
# ==============================================================================
# logic.sh  Icarus runs of the logic testbench and reset test
# ==============================================================================
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
library=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
cd "$work"

# ------------------------------------------------------------------------------
# Kit models of the hand-placed cells
# ------------------------------------------------------------------------------
# Only the cells that the RTL places are copied. Icarus rejects the conditional
# timing paths of the kit's flip-flop models under -gspecify.

cells=$(grep -o 'sg13g2_[a-z0-9_]*' "$root/rtl/habit_ctrl.sv" | sort -u)
{
  echo '`timescale 1ns/10ps'
  for cell in $cells; do
    awk -v name="$cell" '$1 == "module" && $2 == name { copy = 1 }
                         copy { print }
                         copy && $1 == "endmodule" { copy = 0 }' "$library"
  done
} > kit_cells.v
for cell in $cells; do
  grep -q "^module $cell " kit_cells.v || { echo "logic: no kit model of $cell" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

sources=("$root/verif/habit_macro_model.sv" "$root/rtl/habit_ctrl.sv" kit_cells.v)

iverilog -g2012 -gspecify -s habit_tb -o habit_tb.vvp "$root/verif/habit_tb.sv" "${sources[@]}"
vvp -n habit_tb.vvp +sdf="$root/verif/habit_ctrl_hold.sdf" | tee habit_tb.log
grep -q '^failures = ' habit_tb.log || { echo "logic: the testbench printed no result" >&2; exit 1; }

iverilog -g2012 -gspecify -s habit_reset_tb -o habit_reset_tb.vvp "$root/verif/habit_reset_tb.sv" "${sources[@]}"
vvp -n habit_reset_tb.vvp | tee habit_reset_tb.log
grep -q '^unknown_after_reset = ' habit_reset_tb.log || { echo "logic: the reset test printed no result" >&2; exit 1; }
