* ==============================================================================
* cells_unported_vrd.spice  park device on a supply that is not a port
* ==============================================================================

.subckt case_park SD RPHB VDD VSS
XLD SD RPHB VDD VDD sg13_lv_pmos w=2u l=0.6u
XPK SD RPHB vrd VSS sg13_lv_nmos w=0.3u l=0.13u
.ends case_park
