* ==============================================================================
* netlist_cells.spice  cell pin lists wrapped over several lines
* ==============================================================================

.subckt case_mux Z S
+ I0 I1
+ VDD VSS
.ends case_mux

.SUBCKT case_tie HI VDD VSS w=1u
.ENDS case_tie
