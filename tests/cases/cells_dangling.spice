* ==============================================================================
* cells_dangling.spice  net with one connection and a port used by no device
* ==============================================================================

.subckt case_open A Y SPARE VDD VSS
XP  Y  A  VDD VDD sg13_lv_pmos w=1u l=0.13u
XN  Y  A  TAIL VSS sg13_lv_nmos w=0.5u l=0.13u
.ends case_open
