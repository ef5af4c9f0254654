* ==============================================================================
* habit_decoder.spice  Row decoder with read and write phase gating
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt habit_decoder_inv A Y VDD VSS
* 0.5 um: drives two NAND inputs or four row NAND inputs
XN  Y  A  VSS VSS sg13_lv_nmos w=0.5u l=0.13u       as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* 1 um: twice the NMOS for equal edges
XP  Y  A  VDD VDD sg13_lv_pmos w=1u   l=0.13u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
.ends habit_decoder_inv

.subckt habit_decoder_phase A Y VDD VSS
* 2 um: fanout of 8 into the sixteen NOR phase inputs
XN  Y  A  VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=2  as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u
* 4 um: twice the NMOS for equal edges
XP  Y  A  VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
.ends habit_decoder_phase

.subckt habit_decoder_nand2 A B Y VDD VSS
* 1 um: two in series, drives the predecode inverter or two NOR inputs
XN1 Y  A  M   VSS sg13_lv_nmos w=1u   l=0.13u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* 1 um: lower half of the same stack
XN2 M  B  VSS VSS sg13_lv_nmos w=1u   l=0.13u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* 1 um: parallel pull-ups match the series pull-down
XP1 Y  A  VDD VDD sg13_lv_pmos w=1u   l=0.13u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* 1 um: as XP1
XP2 Y  B  VDD VDD sg13_lv_pmos w=1u   l=0.13u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
.ends habit_decoder_nand2

* The phase input B arrives last, so its PMOS sits next to the output and the
* inner node is already at VDD when the phase opens.
.subckt habit_decoder_nor2 A B Y VDD VSS
* 0.5 um: parallel pull-downs, one row-driver input of load
XN1 Y  A  VSS VSS sg13_lv_nmos w=0.5u l=0.13u       as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* 0.5 um: as XN1
XN2 Y  B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u       as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* 2 um: two in series, select 0.2 ns after the phase edge at ss_hot
XP1 M  A  VDD VDD sg13_lv_pmos w=2u   l=0.13u       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* 2 um: output half of the same stack
XP2 Y  B  M   VDD sg13_lv_pmos w=2u   l=0.13u       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
.ends habit_decoder_nor2

* ------------------------------------------------------------------------------
* One row
* ------------------------------------------------------------------------------

.subckt habit_decoder_row PL PH RPHB WPHB RSEL WSEL VDD VSS
XSEL  PL   PH   ROWB VDD VSS habit_decoder_nand2
XRD   ROWB RPHB RSEL VDD VSS habit_decoder_nor2
XWR   ROWB WPHB WSEL VDD VSS habit_decoder_nor2
.ends habit_decoder_row

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------

.subckt habit_decoder A0 A1 A2 A3 RPH WPH
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15
+ VDD VSS

* address complements
XA0   A0   a0b  VDD VSS habit_decoder_inv
XA1   A1   a1b  VDD VSS habit_decoder_inv
XA2   A2   a2b  VDD VSS habit_decoder_inv
XA3   A3   a3b  VDD VSS habit_decoder_inv

* predecode of A1 A0
XPL0  a1b  a0b  pl0b VDD VSS habit_decoder_nand2
XPL1  a1b  A0   pl1b VDD VSS habit_decoder_nand2
XPL2  A1   a0b  pl2b VDD VSS habit_decoder_nand2
XPL3  A1   A0   pl3b VDD VSS habit_decoder_nand2
XIL0  pl0b pl0  VDD VSS habit_decoder_inv
XIL1  pl1b pl1  VDD VSS habit_decoder_inv
XIL2  pl2b pl2  VDD VSS habit_decoder_inv
XIL3  pl3b pl3  VDD VSS habit_decoder_inv

* predecode of A3 A2
XPH0  a3b  a2b  ph0b VDD VSS habit_decoder_nand2
XPH1  a3b  A2   ph1b VDD VSS habit_decoder_nand2
XPH2  A3   a2b  ph2b VDD VSS habit_decoder_nand2
XPH3  A3   A2   ph3b VDD VSS habit_decoder_nand2
XIH0  ph0b ph0  VDD VSS habit_decoder_inv
XIH1  ph1b ph1  VDD VSS habit_decoder_inv
XIH2  ph2b ph2  VDD VSS habit_decoder_inv
XIH3  ph3b ph3  VDD VSS habit_decoder_inv

* phase drivers
XRPH  RPH  rphb VDD VSS habit_decoder_phase
XWPH  WPH  wphb VDD VSS habit_decoder_phase

* predecode and phase wires, 16 rows of 1.5 um
XCL0  pl0  VSS cparasitic c=5f
XCL1  pl1  VSS cparasitic c=5f
XCL2  pl2  VSS cparasitic c=5f
XCL3  pl3  VSS cparasitic c=5f
XCH0  ph0  VSS cparasitic c=5f
XCH1  ph1  VSS cparasitic c=5f
XCH2  ph2  VSS cparasitic c=5f
XCH3  ph3  VSS cparasitic c=5f
XCR   rphb VSS cparasitic c=5f
XCW   wphb VSS cparasitic c=5f

* rows
XROW0  pl0 ph0 rphb wphb RSEL0  WSEL0  VDD VSS habit_decoder_row
XROW1  pl1 ph0 rphb wphb RSEL1  WSEL1  VDD VSS habit_decoder_row
XROW2  pl2 ph0 rphb wphb RSEL2  WSEL2  VDD VSS habit_decoder_row
XROW3  pl3 ph0 rphb wphb RSEL3  WSEL3  VDD VSS habit_decoder_row
XROW4  pl0 ph1 rphb wphb RSEL4  WSEL4  VDD VSS habit_decoder_row
XROW5  pl1 ph1 rphb wphb RSEL5  WSEL5  VDD VSS habit_decoder_row
XROW6  pl2 ph1 rphb wphb RSEL6  WSEL6  VDD VSS habit_decoder_row
XROW7  pl3 ph1 rphb wphb RSEL7  WSEL7  VDD VSS habit_decoder_row
XROW8  pl0 ph2 rphb wphb RSEL8  WSEL8  VDD VSS habit_decoder_row
XROW9  pl1 ph2 rphb wphb RSEL9  WSEL9  VDD VSS habit_decoder_row
XROW10 pl2 ph2 rphb wphb RSEL10 WSEL10 VDD VSS habit_decoder_row
XROW11 pl3 ph2 rphb wphb RSEL11 WSEL11 VDD VSS habit_decoder_row
XROW12 pl0 ph3 rphb wphb RSEL12 WSEL12 VDD VSS habit_decoder_row
XROW13 pl1 ph3 rphb wphb RSEL13 WSEL13 VDD VSS habit_decoder_row
XROW14 pl2 ph3 rphb wphb RSEL14 WSEL14 VDD VSS habit_decoder_row
XROW15 pl3 ph3 rphb wphb RSEL15 WSEL15 VDD VSS habit_decoder_row
.ends habit_decoder
