* ==============================================================================
* habit_sense.spice  Clamped current sense amplifiers and reference column
* ==============================================================================

* ------------------------------------------------------------------------------
* Preamplifier, StrongARM latch and output SR latch
* ------------------------------------------------------------------------------
* INP is the data sense node and INN the reference sense node, shared by sixteen
* columns. The static preamplifier keeps the StrongARM kickback off INN. A one
* pulls INP below INN, AP rises, OUTP falls first and Q is set.

.subckt habit_sense_latch INP INN SAE CEN VBN Q VDD VSS
* preamplifier tail, about 10 uA while CEN is high
XAS  PS   CEN  PT   VSS sg13_lv_nmos w=1u    l=0.13u
XAT  PT   VBN  VSS  VSS sg13_lv_nmos w=1.6u  l=2u
* pair: 0.6 um2 each, about 7 mV of offset against 100 mV or more at the inputs
XAP  AP   INP  PS   VSS sg13_lv_nmos w=1.2u  l=0.5u
XAN  AN   INN  PS   VSS sg13_lv_nmos w=1.2u  l=0.5u
* 50 kohm loads: gain of about 3, 0.25 V of drop keeps the latch pair on
XRAP VDD  AP   VSS  rppd w=0.5u l=8.8u b=9
XRAN VDD  AN   VSS  rppd w=0.5u l=8.8u b=9
* 5 fF on each latch input against the StrongARM's own kickback
XCB1 VSS  AP   VSS  VSS sg13_lv_nmos w=1u    l=0.5u
XCB2 VSS  AN   VSS  VSS sg13_lv_nmos w=1u    l=0.5u

* tail
XT   TAIL SAE  VSS  VSS sg13_lv_nmos w=2u    l=0.13u
* input pair
XIP  XP   AN   TAIL VSS sg13_lv_nmos w=1u    l=0.3u
XIN  XN   AP   TAIL VSS sg13_lv_nmos w=1u    l=0.3u
* regeneration
XNP  OUTN OUTP XP   VSS sg13_lv_nmos w=1u    l=0.13u
XNN  OUTP OUTN XN   VSS sg13_lv_nmos w=1u    l=0.13u
XPP  OUTN OUTP VDD  VDD sg13_lv_pmos w=1u    l=0.13u
XPN  OUTP OUTN VDD  VDD sg13_lv_pmos w=1u    l=0.13u
* precharge
XRA  OUTP SAE  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
XRB  OUTN SAE  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
XRC  XP   SAE  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
XRD  XN   SAE  VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u

* NAND SR latch, set by OUTP and reset by OUTN
XS1  QI   OUTP VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
XS2  QI   QB   VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
XS3  QI   OUTP S1   VSS sg13_lv_nmos w=0.5u  l=0.13u
XS4  S1   QB   VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u
XS5  QB   OUTN VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
XS6  QB   QI   VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u
XS7  QB   OUTN S2   VSS sg13_lv_nmos w=0.5u  l=0.13u
XS8  S2   QI   VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u

* output buffer
XB5  QX   QI   VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u
XB6  QX   QI   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u
XB3  Q    QX   VDD  VDD sg13_lv_pmos w=2u    l=0.13u
XB4  Q    QX   VSS  VSS sg13_lv_nmos w=1u    l=0.13u
.ends habit_sense_latch

* ------------------------------------------------------------------------------
* Column front end
* ------------------------------------------------------------------------------
* Clamp, bias sink, load and idle park of one bitline. The reference node SR
* carries eight of these, so every element of SD has an exact copy on SR.

.subckt habit_sense_front RBL SD RPHD RPHDB VL VCLAMP VRD VSS
* clamp: weak inversion at I_b, so a one moves RBL as little as it can
XCL  SD   VCLAMP RBL  VSS sg13_lv_nmos w=12u l=0.5u as=3.2p ad=3.2p ps=13u pd=13u
* I_b sink: 24 kohm at VRD gives about 25 uA; no bias line to kick
XBS  RBL  RPHD   BS   VSS sg13_lv_nmos w=2u  l=0.13u
XRS  BS   VSS    VSS  rppd w=0.5u l=4.3u b=9
* 26 kohm load from the VDD18 rail: the weakest one among ones stays 0.1 V above
* its bitline at ss, and a zero stays under 1.25 V at ff
XRL  VL   SD     VSS  rppd w=0.5u l=4.4u b=9
* idle park at VRD, where the clamp carries no current
XPK  SD   RPHDB  VRD  VSS sg13_lv_nmos w=0.5u l=0.13u
* sense node wire
XCW  SD   VSS    cparasitic c=2f
.ends habit_sense_front

* ------------------------------------------------------------------------------
* Data column
* ------------------------------------------------------------------------------

.subckt habit_sense_column RBL SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q VDD VSS
XFE  RBL  SD  RPHD RPHDB VL VCLAMP VRD VSS habit_sense_front
XLA  SD   SR  SAE CEN VBN Q VDD VSS habit_sense_latch
.ends habit_sense_column

* ------------------------------------------------------------------------------
* Sense block
* ------------------------------------------------------------------------------

.subckt habit_sense
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR
+ RPH
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VRD VDD VDD18 VSS

* clamp replica
* The replica runs at about 0.6 of a column's current density, so that a zero
* column sits at VRD at ff_hot, where VDD18 raises the replica current most, and
* up to 15 mV below it at ss. The replica must have the clamp's width: a narrower
* device at the same density needs 33 mV more gate voltage.
XRR  VDD18  VCLAMP VSS  rppd w=0.5u l=10.5u b=9
XRP  VCLAMP VCLAMP VRD  VSS sg13_lv_nmos w=12u l=0.5u
* 12 pF: the clamp gates couple every bitline and sense node edge into VCLAMP
XCC  VSS    VCLAMP VSS  VSS sg13_lv_nmos w=10u l=10u m=12

* preamplifier tail mirror, about 10 uA
XRI  VDD18  VBN    VSS  rppd w=0.5u l=8.4u b=19
XRN  VBN    VBN    VSS  VSS sg13_lv_nmos w=2u l=2u
* 1 pF: sixteen tails switch on together
XRC  VSS    VBN    VSS  VSS sg13_lv_nmos w=10u l=10u

* reference column
* Four front ends on the reference bitline, whose cells are four data cells
* wide, and four on a bitline with no cells. SR is then an eighth-scale copy of
* a data column whose cell draws half a one among ones of the same age.
XFR1 RBLR   SR  RPHD RPHDB VL VCLAMP VRD VSS habit_sense_front
XFR2 RBLR   SR  RPHD RPHDB VL VCLAMP VRD VSS habit_sense_front
XFR3 RBLR   SR  RPHD RPHDB VL VCLAMP VRD VSS habit_sense_front
XFR4 RBLR   SR  RPHD RPHDB VL VCLAMP VRD VSS habit_sense_front
XFX1 RBLX   SR  RPHD RPHDB VL VCLAMP VRD VSS habit_sense_front
XFX2 RBLX   SR  RPHD RPHDB VL VCLAMP VRD VSS habit_sense_front
XFX3 RBLX   SR  RPHD RPHDB VL VCLAMP VRD VSS habit_sense_front
XFX4 RBLX   SR  RPHD RPHDB VL VCLAMP VRD VSS habit_sense_front
* reference node wire along the sixteen preamplifiers
XCWR SR     VSS cparasitic c=8f

* load rail
* The rail switch is an lv PMOS from VDD18. Its gate LG is coupled down by one
* VDD swing while RPH is high. The restore PMOS, gate at VDD, clamps LG back to
* VDD18 as soon as it rises above it and only trickles into it during a read,
* so LG sits at VDD18 in idle, however long, and no device sees more than
* VDD18 - VDD + 0.6 V.
XBD1 BDA    RPH    VDD   VDD   sg13_lv_pmos w=8u  l=0.13u
XBD2 BDA    RPH    VSS   VSS   sg13_lv_nmos w=4u  l=0.13u
* 0.49 pF against about 40 fF of switch gate: 0.93 of the VDD swing reaches LG
XCB  BDA    LG     cap_cmim w=18u l=18u
* 5 um long: with VDD18 - VDD up to 0.81 V a 0.5 um device let LG rise and
* the rail sag within 50 ns of a read held at ss_cold
XRG  LG     VDD    VDD18 VDD18 sg13_lv_pmos w=0.3u l=5u
* 20 um: about 0.1 V across it at 0.7 mA and ss_cold
XSWL VL     LG     VDD18 VDD18 sg13_lv_pmos w=20u l=0.13u ng=4
XCVL VL     VSS    cparasitic c=20f

* sinks and parks follow RPH two gates later, once the rail is up
XH1  RPHX   RPH    VDD   VDD   sg13_lv_pmos w=0.3u l=0.5u
XH2  RPHX   RPH    VSS   VSS   sg13_lv_nmos w=0.3u l=0.5u
XH3  RPHD   RPHX   VDD   VDD   sg13_lv_pmos w=2u  l=0.13u
XH4  RPHD   RPHX   VSS   VSS   sg13_lv_nmos w=1u  l=0.13u
XH5  RPHDB  RPHD   VDD   VDD   sg13_lv_pmos w=4u  l=0.13u
XH6  RPHDB  RPHD   VSS   VSS   sg13_lv_nmos w=2u  l=0.13u

* read phase complement
XI1  RPHB   RPH    VDD   VDD   sg13_lv_pmos w=1u  l=0.13u
XI2  RPHB   RPH    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u

* sense enable, RPH delayed by long-channel inverters; falls with RPH
XD1  D1     RPH    VDD   VDD   sg13_lv_pmos w=0.3u l=1.1u
XD2  D1     RPH    VSS   VSS   sg13_lv_nmos w=0.3u l=1.1u
XD3  D2     D1     VDD   VDD   sg13_lv_pmos w=0.3u l=1.1u
XD4  D2     D1     VSS   VSS   sg13_lv_nmos w=0.3u l=1.1u
XD5  D3     D2     VDD   VDD   sg13_lv_pmos w=0.3u l=1.1u
XD6  D3     D2     VSS   VSS   sg13_lv_nmos w=0.3u l=1.1u
XD7  D4     D3     VDD   VDD   sg13_lv_pmos w=0.3u l=1.1u
XD8  D4     D3     VSS   VSS   sg13_lv_nmos w=0.3u l=1.1u
XE1  SAEB   RPH    VDD   VDD   sg13_lv_pmos w=1u  l=0.13u
XE2  SAEB   D4     VDD   VDD   sg13_lv_pmos w=1u  l=0.13u
XE3  SAEB   RPH    E1    VSS   sg13_lv_nmos w=1u  l=0.13u
XE4  E1     D4     VSS   VSS   sg13_lv_nmos w=1u  l=0.13u
* 16 latch tails and precharge devices on SAE
XE5  SAE    SAEB   VDD   VDD   sg13_lv_pmos w=8u  l=0.13u
XE6  SAE    SAEB   VSS   VSS   sg13_lv_nmos w=4u  l=0.13u

* preamplifier enable, RPH three gates later
XC1  CE1    RPHB   VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u
XC2  CE1    RPHB   VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u
XC5  CE2    CE1    VDD   VDD   sg13_lv_pmos w=1.5u l=0.13u
XC6  CE2    CE1    VSS   VSS   sg13_lv_nmos w=0.75u l=0.13u
XC3  CEN    CE2    VDD   VDD   sg13_lv_pmos w=4u  l=0.13u
XC4  CEN    CE2    VSS   VSS   sg13_lv_nmos w=2u  l=0.13u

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
