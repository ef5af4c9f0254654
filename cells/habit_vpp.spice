* ==============================================================================
* habit_vpp.spice  VPP trim regulator
* ==============================================================================

.subckt habit_vpp VREF TRIM0 TRIM1 TRIM2 VPP VDD18 VDD VSS
XOTA   VREF FB DRIVE BIASP VDD18 VSS habit_vpp_ota
XSTAGE DRIVE BIASP FB TRIM0 TRIM1 TRIM2 VPP VDD18 VDD VSS habit_vpp_stage
.ends habit_vpp
