* ==============================================================================
* habit_wdrv_enable.spice  Enable buffers of the write drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Enable buffers
* ------------------------------------------------------------------------------

.subckt habit_wdrv_enable DEN DENI DENB VDD VSS

* 3 um: fanout of 6 into seventeen NOR and park gates and the second inverter
XEN1 DENB DEN  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=2  as=1.02p  ad=0.57p  ps=7.36u  pd=3.76u
* 6 um: twice the NMOS for equal edges
XEP1 DENB DEN  VDD  VDD  sg13_lv_pmos w=6u   l=0.13u ng=2  as=2.04p  ad=1.14p  ps=13.36u pd=6.76u
* 4 um: fanout of 6 into seventeen NAND and park gates
XEN2 DENI DENB VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
* 8 um: twice the NMOS for equal edges
XEP2 DENI DENB VDD  VDD  sg13_lv_pmos w=8u   l=0.13u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u

* enable wires, 17 columns of 2 um
XCWB DENB VSS cparasitic c=7f
XCWI DENI VSS cparasitic c=7f

.ends habit_wdrv_enable
