* ==============================================================================
* habit_rowdrv.spice  Read and write word-line drivers, 16 rows
* ==============================================================================

* ------------------------------------------------------------------------------
* Sixteen rows
* ------------------------------------------------------------------------------

.subckt habit_rowdrv
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VPP VBB VRD VDD VSS
X0   RSEL0  WSEL0  RWL0  WWL0  VPP VBB VRD VDD VSS habit_rowdrv_row
X1   RSEL1  WSEL1  RWL1  WWL1  VPP VBB VRD VDD VSS habit_rowdrv_row
X2   RSEL2  WSEL2  RWL2  WWL2  VPP VBB VRD VDD VSS habit_rowdrv_row
X3   RSEL3  WSEL3  RWL3  WWL3  VPP VBB VRD VDD VSS habit_rowdrv_row
X4   RSEL4  WSEL4  RWL4  WWL4  VPP VBB VRD VDD VSS habit_rowdrv_row
X5   RSEL5  WSEL5  RWL5  WWL5  VPP VBB VRD VDD VSS habit_rowdrv_row
X6   RSEL6  WSEL6  RWL6  WWL6  VPP VBB VRD VDD VSS habit_rowdrv_row
X7   RSEL7  WSEL7  RWL7  WWL7  VPP VBB VRD VDD VSS habit_rowdrv_row
X8   RSEL8  WSEL8  RWL8  WWL8  VPP VBB VRD VDD VSS habit_rowdrv_row
X9   RSEL9  WSEL9  RWL9  WWL9  VPP VBB VRD VDD VSS habit_rowdrv_row
X10  RSEL10 WSEL10 RWL10 WWL10 VPP VBB VRD VDD VSS habit_rowdrv_row
X11  RSEL11 WSEL11 RWL11 WWL11 VPP VBB VRD VDD VSS habit_rowdrv_row
X12  RSEL12 WSEL12 RWL12 WWL12 VPP VBB VRD VDD VSS habit_rowdrv_row
X13  RSEL13 WSEL13 RWL13 WWL13 VPP VBB VRD VDD VSS habit_rowdrv_row
X14  RSEL14 WSEL14 RWL14 WWL14 VPP VBB VRD VDD VSS habit_rowdrv_row
X15  RSEL15 WSEL15 RWL15 WWL15 VPP VBB VRD VDD VSS habit_rowdrv_row
.ends habit_rowdrv
