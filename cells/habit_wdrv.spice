* ==============================================================================
* habit_wdrv.spice  Tri-state write drivers with bitline park switches
* ==============================================================================

* ------------------------------------------------------------------------------
* Sixteen data columns and the reference column
* ------------------------------------------------------------------------------

.subckt habit_wdrv D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DEN
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ VRD VDD VSS

XEN   DEN   deni denb VDD VSS habit_wdrv_enable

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
