* ==============================================================================
* cells_good.spice  inverter and buffer with every net connected twice or more
* ==============================================================================

.subckt case_inv A Y VDD VSS
XP  Y  A  VDD VDD sg13_lv_pmos w=1u l=0.13u
XN  Y  A  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends case_inv

.subckt case_buffer A Y VRD VDD VSS params: size=1
X1  A  MID VDD VSS case_inv
X2  MID Y  VDD VSS case_inv
* park and bias
XPK Y  VSS VRD VSS sg13_lv_nmos w=0.3u l=0.13u
XR  VDD MID VSS rppd w=0.5u l=3u b=9
C1  MID 0  2f
.ends case_buffer
