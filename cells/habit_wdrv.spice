* ==============================================================================
* habit_wdrv.spice  Tri-state write drivers with bitline park switches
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

* ------------------------------------------------------------------------------
* Sixteen data columns and the reference column
* ------------------------------------------------------------------------------

.subckt habit_wdrv D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DEN
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ VRD VDD VSS

* enable buffers
* 3 um: fanout of 6 into seventeen NOR and park gates and the second inverter
XEN1 denb DEN  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=2  as=1.02p  ad=0.57p  ps=7.36u  pd=3.76u
* 6 um: twice the NMOS for equal edges
XEP1 denb DEN  VDD  VDD  sg13_lv_pmos w=6u   l=0.13u ng=2  as=2.04p  ad=1.14p  ps=13.36u pd=6.76u
* 4 um: fanout of 6 into seventeen NAND and park gates
XEN2 deni denb VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
* 8 um: twice the NMOS for equal edges
XEP2 deni denb VDD  VDD  sg13_lv_pmos w=8u   l=0.13u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u

* enable wires, 17 columns of 2 um
XCWB denb VSS cparasitic c=7f
XCWI deni VSS cparasitic c=7f

* data columns
XC0   D0    deni denb WBL0   VRD VDD VSS habit_wdrv_col
XC1   D1    deni denb WBL1   VRD VDD VSS habit_wdrv_col
XC2   D2    deni denb WBL2   VRD VDD VSS habit_wdrv_col
XC3   D3    deni denb WBL3   VRD VDD VSS habit_wdrv_col
XC4   D4    deni denb WBL4   VRD VDD VSS habit_wdrv_col
XC5   D5    deni denb WBL5   VRD VDD VSS habit_wdrv_col
XC6   D6    deni denb WBL6   VRD VDD VSS habit_wdrv_col
XC7   D7    deni denb WBL7   VRD VDD VSS habit_wdrv_col
XC8   D8    deni denb WBL8   VRD VDD VSS habit_wdrv_col
XC9   D9    deni denb WBL9   VRD VDD VSS habit_wdrv_col
XC10  D10   deni denb WBL10  VRD VDD VSS habit_wdrv_col
XC11  D11   deni denb WBL11  VRD VDD VSS habit_wdrv_col
XC12  D12   deni denb WBL12  VRD VDD VSS habit_wdrv_col
XC13  D13   deni denb WBL13  VRD VDD VSS habit_wdrv_col
XC14  D14   deni denb WBL14  VRD VDD VSS habit_wdrv_col
XC15  D15   deni denb WBL15  VRD VDD VSS habit_wdrv_col

* reference column, always a one
XCR   VDD   deni denb WBLR   VRD VDD VSS habit_wdrv_col

.ends habit_wdrv
