* ==============================================================================
* habit_macro.spice  HABIT 16 x 16 gain-cell eDRAM macro
* ==============================================================================


.subckt habit_macro CLK RST_N CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ TRIM0 TRIM1 TRIM2
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VPP VREF VRD VBB VDD VDD18 VSS

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------

XCTRL CLK RST_N CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AL0 AL1 AL2 AL3 RPH WPH DEN
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ VDD VSS habit_ctrl

* ------------------------------------------------------------------------------
* Rows
* ------------------------------------------------------------------------------

XDEC  AL0 AL1 AL2 AL3 RPH WPH
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15
+ VDD VSS habit_decoder

XROW  RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VPP VBB VRD VDD VSS habit_rowdrv

* ------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------

XWD   DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 DEN
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ VRD VDD VSS habit_wdrv

XARR  WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR
+ VDD VSS habit_array

XSEN  RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR
+ RPH Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VRD VDD VDD18 VSS habit_sense

* ------------------------------------------------------------------------------
* VPP regulator
* ------------------------------------------------------------------------------

XVPP  VREF TRIM0 TRIM1 TRIM2 VPP VDD18 VDD VSS habit_vpp
.ends habit_macro
