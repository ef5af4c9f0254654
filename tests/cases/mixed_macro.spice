* ==============================================================================
* mixed_macro.spice  a macro whose control logic habit.mixed swaps
* ==============================================================================

.subckt habit_decoder AL0 SEL VDD VSS
.ends habit_decoder

.subckt habit_macro CLK A0 SEL
+ VDD VSS
XCTRL CLK A0
+ AL0 VDD VSS habit_ctrl
XDEC  AL0 SEL VDD VSS habit_decoder
.ends habit_macro
