* ==============================================================================
* habit_array.spice  16 x 16 gain-cell array with reference column
* ==============================================================================

* ------------------------------------------------------------------------------
* Asymmetric 2T cell
* ------------------------------------------------------------------------------
* The storage node SN is the write PMOS drain and the storage NMOS gate. The write
* PMOS n-well sits at VDD, not VPP, so that in a write at VBB the gate-to-well
* voltage is VDD + 0.3 V instead of VPP + 0.3 V. At VDD = 1.32 V that is 1.62 V,
* over the lv card's 1.6 V gate rating, as the specification's VDD and VBB set.

.subckt habit_array_cell WWL RWL WBL RBL VDD VSS
* write device: minimum width, long channel against subthreshold loss of a one
XW  WBL WWL SN  VDD sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
* storage device: 0.3 um2 of gate, narrow and long against sneak current
XS  RBL SN  RWL VSS sg13_lv_nmos w=0.3u  l=1.0u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 6 fF over the cell: without it the RWL edge couples a one down by 0.42 V
XM  SN  VSS cap_cmim w=2u l=2u
.ends habit_array_cell

* ------------------------------------------------------------------------------
* Reference cell
* ------------------------------------------------------------------------------
* Four data cells in one: every device in four fingers of the data cell's width
* and four times the storage capacitor, so it couples and decays like a data
* one and draws four times its current, with half its mismatch.

.subckt habit_array_refcell WWL RWL WBL RBL VDD VSS
XW  WBL WWL SN  VDD sg13_lv_pmos w=0.6u  l=0.5u  ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XS  RBL SN  RWL VSS sg13_lv_nmos w=1.2u  l=1.0u  ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u
XM  SN  VSS cap_cmim w=4u l=4u
.ends habit_array_refcell

* ------------------------------------------------------------------------------
* Edge dummy
* ------------------------------------------------------------------------------
* The drawn array has a data cell at each end of a row, so that every column,
* the reference included, sees the same neighbours. Its SN and both bitlines
* are tied to VSS: a floating dummy node left the extracted macro without an
* operating point. Only the storage device remains, off, as a load on RWL; the
* write device and the capacitor are shorted.

.subckt habit_array_dummy WWL RWL VDD VSS
XW  VSS WWL VSS VDD sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS  VSS VSS RWL VSS sg13_lv_nmos w=0.3u  l=1.0u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM  VSS VSS cap_cmim w=2u l=2u
.ends habit_array_dummy

* ------------------------------------------------------------------------------
* One row: sixteen data cells and the reference cell
* ------------------------------------------------------------------------------

.subckt habit_array_row WWL RWL
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR
+ VDD VSS
XC0  WWL RWL WBL0  RBL0  VDD VSS habit_array_cell
XC1  WWL RWL WBL1  RBL1  VDD VSS habit_array_cell
XC2  WWL RWL WBL2  RBL2  VDD VSS habit_array_cell
XC3  WWL RWL WBL3  RBL3  VDD VSS habit_array_cell
XC4  WWL RWL WBL4  RBL4  VDD VSS habit_array_cell
XC5  WWL RWL WBL5  RBL5  VDD VSS habit_array_cell
XC6  WWL RWL WBL6  RBL6  VDD VSS habit_array_cell
XC7  WWL RWL WBL7  RBL7  VDD VSS habit_array_cell
XC8  WWL RWL WBL8  RBL8  VDD VSS habit_array_cell
XC9  WWL RWL WBL9  RBL9  VDD VSS habit_array_cell
XC10 WWL RWL WBL10 RBL10 VDD VSS habit_array_cell
XC11 WWL RWL WBL11 RBL11 VDD VSS habit_array_cell
XC12 WWL RWL WBL12 RBL12 VDD VSS habit_array_cell
XC13 WWL RWL WBL13 RBL13 VDD VSS habit_array_cell
XC14 WWL RWL WBL14 RBL14 VDD VSS habit_array_cell
XC15 WWL RWL WBL15 RBL15 VDD VSS habit_array_cell
XCR  WWL RWL WBLR  RBLR  VDD VSS habit_array_refcell
* edge dummies of the drawn array
XD0  WWL RWL VDD VSS habit_array_dummy
XD1  WWL RWL VDD VSS habit_array_dummy
.ends habit_array_row

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
* Word-line and bitline wire loads come from the extracted layout
* (layout/habit_array.py), so this schematic carries none.

.subckt habit_array
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR
+ VDD VSS

* rows
XR0  WWL0  RWL0  WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR1  WWL1  RWL1  WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR2  WWL2  RWL2  WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR3  WWL3  RWL3  WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR4  WWL4  RWL4  WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR5  WWL5  RWL5  WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR6  WWL6  RWL6  WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR7  WWL7  RWL7  WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR8  WWL8  RWL8  WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR9  WWL9  RWL9  WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR10 WWL10 RWL10 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR11 WWL11 RWL11 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR12 WWL12 RWL12 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR13 WWL13 RWL13 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR14 WWL14 RWL14 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
XR15 WWL15 RWL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLR
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR VDD VSS habit_array_row
.ends habit_array
