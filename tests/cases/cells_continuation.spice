* ==============================================================================
* cells_continuation.spice  ports and nets over continuation lines
* ==============================================================================

.SUBCKT case_split IN
+ OUT   ; output
+ VDD VSS
* the pull-up is written over three lines, with a comment between them
XP  OUT
* gate
+ IN VDD VDD sg13_lv_pmos
+ w = 1u l = 0.13u
XN  OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; pull-down
M1  OUT IN VSS VSS sg13_lv_nmos w=1u l=1u
R1  IN  VSS 1meg
.ENDS
