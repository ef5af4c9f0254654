* ==============================================================================
* habit_sense_front.spice  Clamp, bias sink, load and park of one bitline
* ==============================================================================

* ------------------------------------------------------------------------------
* Column front end
* ------------------------------------------------------------------------------
* Clamp, bias sink, load and idle park of one bitline. The reference node SR
* carries eight of these, so every element of SD has an exact copy on SR.
*
* Every element takes m by hand. A netlist of both habit_sense_bias and
* habit_sense_column holds this subcircuit twice, and ngspice then fails to
* rewrite it for an instance's m by itself.

.subckt habit_sense_front RBL SD RPHD RPHDB VL VCLAMP VRD VSS m=1
* clamp: weak inversion at I_b, so a one moves RBL as little as it can
XCL  SD   VCLAMP RBL  VSS sg13_lv_nmos w=12u l=0.5u as=3.2p ad=3.2p ps=13u pd=13u m={m}
* I_b sink: 24 kohm at VRD gives about 25 uA; no bias line to kick
XBS  RBL  RPHD   BS   VSS sg13_lv_nmos w=2u  l=0.13u m={m}
XRS  BS   VSS    VSS  rppd w=0.5u l=4.3u b=9 m={m}
* 26 kohm load from the VDD18 rail: the weakest one among ones stays 0.1 V above
* its bitline at ss, and a zero stays under 1.25 V at ff
XRL  VL   SD     VSS  rppd w=0.5u l=4.4u b=9 m={m}
* idle park at VRD, where the clamp carries no current
XPK  SD   RPHDB  VRD  VSS sg13_lv_nmos w=0.5u l=0.13u m={m}
* sense node wire
XCW  SD   VSS    cparasitic c=2f m={m}
.ends habit_sense_front
