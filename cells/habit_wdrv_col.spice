* ==============================================================================
* habit_wdrv_col.spice  Tri-state write driver and park switch of one bitline
* ==============================================================================

* ------------------------------------------------------------------------------
* One column
* ------------------------------------------------------------------------------

.subckt habit_wdrv_col D DENI DENB WBL VRD VDD VSS

* pull-up gate, low for a one while enabled
* 1.5 um: two in series, turn the output PMOS on within 0.1 ns at ss_cold
XUN1 pg   D    um   VSS  sg13_lv_nmos w=1.5u l=0.13u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
* 1.5 um: lower half of the same stack
XUN2 um   DENI VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
* 1 um: parallel pull-ups, only release the output PMOS
XUP1 pg   D    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* 1 um: as XUP1
XUP2 pg   DENI VDD  VDD  sg13_lv_pmos w=1u   l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* pull-down gate, high for a zero while enabled
* 0.5 um: parallel pull-downs, only release the output NMOS
XDN1 ng   D    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* 0.5 um: as XDN1
XDN2 ng   DENB VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* 2 um: two in series, turn the output NMOS on within 0.1 ns at ss_cold
XDP1 dm   D    VDD  VDD  sg13_lv_pmos w=2u   l=0.13u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* 2 um: lower half of the same stack
XDP2 ng   DENB dm   VDD  sg13_lv_pmos w=2u   l=0.13u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* output
* 2 um: WBL within 10 % of VDD 0.45 ns after DEN at ss_cold
XOP  WBL  pg   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* 1 um: WBL within 10 % of ground 0.3 ns after DEN at ss_cold
XON  WBL  ng   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* park switch
* Both devices are near threshold once WBL is close to VRD, so the last tens of
* millivolts settle slowly. The PMOS also carries most of that tail for a
* released zero.
* 1.2 um: with XPP, a released WBL within 20 mV of VRD 3 ns after DEN, ss_cold
XPN  WBL  DENB VRD  VSS  sg13_lv_nmos w=1.2u l=0.13u  as=0.408p ad=0.408p ps=3.08u  pd=3.08u
* 1.2 um: as XPN
XPP  WBL  DENI VRD  VDD  sg13_lv_pmos w=1.2u l=0.13u  as=0.408p ad=0.408p ps=3.08u  pd=3.08u

.ends habit_wdrv_col
