* ==============================================================================
* cells_port_count.spice  instance with one net fewer than the ports
* ==============================================================================

.subckt case_leaf A Y VRD VDD VSS
XP  Y  A  VDD VDD sg13_lv_pmos w=1u l=0.13u
XN  Y  A  VRD VSS sg13_lv_nmos w=0.5u l=0.13u
.ends case_leaf

.subckt case_top A Y VRD VDD VSS
X1  A  Y  VDD VSS case_leaf
XK  VRD VSS VSS VSS sg13_lv_nmos w=1u l=1u
.ends case_top
