* ==============================================================================
* habit_sense.spice  Clamped current sense amplifiers and reference column
* ==============================================================================

* ------------------------------------------------------------------------------
* Sense block
* ------------------------------------------------------------------------------

.subckt habit_sense
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR
+ RPH
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VRD VDD VDD18 VSS

XBIAS RPH RBLR SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD VDD VDD18 VSS habit_sense_bias

* data columns
XS0  RBL0  SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q0  VDD VSS habit_sense_column
XS1  RBL1  SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q1  VDD VSS habit_sense_column
XS2  RBL2  SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q2  VDD VSS habit_sense_column
XS3  RBL3  SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q3  VDD VSS habit_sense_column
XS4  RBL4  SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q4  VDD VSS habit_sense_column
XS5  RBL5  SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q5  VDD VSS habit_sense_column
XS6  RBL6  SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q6  VDD VSS habit_sense_column
XS7  RBL7  SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q7  VDD VSS habit_sense_column
XS8  RBL8  SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q8  VDD VSS habit_sense_column
XS9  RBL9  SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q9  VDD VSS habit_sense_column
XS10 RBL10 SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q10 VDD VSS habit_sense_column
XS11 RBL11 SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q11 VDD VSS habit_sense_column
XS12 RBL12 SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q12 VDD VSS habit_sense_column
XS13 RBL13 SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q13 VDD VSS habit_sense_column
XS14 RBL14 SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q14 VDD VSS habit_sense_column
XS15 RBL15 SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q15 VDD VSS habit_sense_column
.ends habit_sense
