* ==============================================================================
* cells_garbled.spice  file cut off inside a subcircuit
* ==============================================================================

.subckt case_cut A Y VDD VSS
XP  Y  A  VDD VDD sg13_lv_pmos w=1u l=0.13u
XN  Y  A  VSS VSS sg13_lv_n
