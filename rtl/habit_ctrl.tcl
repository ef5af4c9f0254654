# ==============================================================================
# habit_ctrl.tcl  Yosys mapping of habit_ctrl to sg13g2 cells
# ==============================================================================

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys scratchpad -set proc.latches info
yosys read_verilog -sv rtl/habit_ctrl.sv
yosys hierarchy -check -top habit_ctrl

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------

yosys synth -top habit_ctrl -flatten

# latches and flip-flops
yosys dfflibmap -liberty $liberty

# gates and constants
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

yosys check -assert
yosys select -assert-none {t:$*}

yosys tee -o build/habit_ctrl.stat stat -liberty $liberty
yosys write_json build/habit_ctrl.json
yosys write_verilog -noattr build/habit_ctrl.v
