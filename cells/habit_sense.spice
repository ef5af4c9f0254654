* ==============================================================================
* habit_sense.spice  Clamped current sense amplifiers and reference column
* ==============================================================================

* ------------------------------------------------------------------------------
* Preamplifiers, StrongARM latch and output SR latch
* ------------------------------------------------------------------------------
* INP is the data sense node and INN the reference sense node, shared by sixteen
* columns. Two static preamplifier stages run from one delay stage after RPH,
* so nothing clocked loads INN and the StrongARM kickback stays two stages away
* from it. A one pulls INP below INN, OUTP falls first and Q is set.

.subckt habit_sense_latch INP INN SAE CEN VBN Q VDD VSS
* first stage tail, I_b
XAS  PS   CEN  PT   VSS sg13_lv_nmos w=1u    l=0.13u
XAT  PT   VBN  VSS  VSS sg13_lv_nmos w=2u    l=2u
* first stage pair: 0.5 um2 each sets the offset of the sense amplifier
XAP  AP   INP  PS   VSS sg13_lv_nmos w=1u    l=0.5u
XAN  AN   INN  PS   VSS sg13_lv_nmos w=1u    l=0.5u
* 21 kohm loads: about 0.27 V of drop leaves the second pair saturated
XRAP VDD  AP   VSS  rppd w=0.5u l=3u b=9
XRAN VDD  AN   VSS  rppd w=0.5u l=3u b=9

* second stage tail, half of I_b
XBS  BS   CEN  BT   VSS sg13_lv_nmos w=1u    l=0.13u
XBT  BT   VBN  VSS  VSS sg13_lv_nmos w=1u    l=2u
* second stage pair; B2 rises for a zero (INP above INN)
XB1  B1   AN   BS   VSS sg13_lv_nmos w=2u    l=0.5u
XB2  B2   AP   BS   VSS sg13_lv_nmos w=2u    l=0.5u
* 30 kohm loads: a gain of about 4 with 0.18 V of drop
XRB1 VDD  B1   VSS  rppd w=0.5u l=4.7u b=9
XRB2 VDD  B2   VSS  rppd w=0.5u l=4.7u b=9
* 10 fF on each latch input: the latch's falling drains couple into its own
* inputs, and on a bare preamplifier output this reversed 90 mV decisions
XCB1 VSS  B1   VSS  VSS sg13_lv_nmos w=1u    l=1u
XCB2 VSS  B2   VSS  VSS sg13_lv_nmos w=1u    l=1u

* tail
XT   TAIL SAE  VSS  VSS sg13_lv_nmos w=2u    l=0.13u
* input pair
XIP  XP   B2   TAIL VSS sg13_lv_nmos w=1u    l=0.3u
XIN  XN   B1   TAIL VSS sg13_lv_nmos w=1u    l=0.3u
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
* Data column
* ------------------------------------------------------------------------------

.subckt habit_sense_column RBL SR RPH RPHB CEN VCLAMP VBN SAE Q VDD VSS
* clamp: weak inversion at I_b, so a one moves RBL as little as it can
XCL  SD   VCLAMP RBL  VSS sg13_lv_nmos w=12u l=0.5u as=3.2p ad=3.2p ps=13u pd=13u
* load: 0.3 V at 50 uA and 1.08 V; gate at ground only while reading
XLD  SD   RPHB   VDD  VDD sg13_lv_pmos w=2u  l=0.6u
* idle park at VRD, where the clamp carries no current; only holds the node
XPK  SD   RPHB   VRD  VSS sg13_lv_nmos w=0.3u l=0.13u
* bias sink I_b, switched on in the read phase
XBS  RBL  RPH    BS   VSS sg13_lv_nmos w=1u  l=0.13u
XBI  BS   VBN    VSS  VSS sg13_lv_nmos w=2u  l=2u
XLA  SD   SR     SAE  CEN  VBN  Q   VDD VSS habit_sense_latch
.ends habit_sense_column

* ------------------------------------------------------------------------------
* Sense block
* ------------------------------------------------------------------------------

.subckt habit_sense
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RBLR
+ RPH
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VRD VDD VDD18 VSS

* clamp replica at 0.85 of the column current density, so a zero column sits a
* few millivolts below VRD and its unselected ones cannot add current
XRR  VDD18  VCLAMP VSS  rppd w=0.5u l=6.5u b=9
XRP  VCLAMP VCLAMP VRD  VSS sg13_lv_nmos w=12u l=0.5u

* I_b mirror reference, about 25 uA, from the same rail as the replica
XRI  VDD18  VBN    VSS  rppd w=0.5u l=8.4u b=9
XRN  VBN    VBN    VSS  VSS sg13_lv_nmos w=2u l=2u
* about 1 pF on VBN: nineteen sink drains jump when the read starts and kicked
* VBN up by 80 mV, and I_b then took tens of nanoseconds to recover
XRC  VSS    VBN    VSS  VSS sg13_lv_nmos w=10u l=10u

* reference column: twice the load, twice the sink, twice the clamp
XCR1 SR   VCLAMP RBLR  VSS sg13_lv_nmos w=12u l=0.5u as=3.2p ad=3.2p ps=13u pd=13u
XCR2 SR   VCLAMP RBLR  VSS sg13_lv_nmos w=12u l=0.5u as=3.2p ad=3.2p ps=13u pd=13u
XLR1 SR   RPHB   VDD   VDD sg13_lv_pmos w=2u  l=0.6u
XLR2 SR   RPHB   VDD   VDD sg13_lv_pmos w=2u  l=0.6u
XPKR SR   RPHB   VRD   VSS sg13_lv_nmos w=0.3u l=0.13u
XBR1 RBLR RPH    BR1   VSS sg13_lv_nmos w=1u  l=0.13u
XBI1 BR1  VBN    VSS   VSS sg13_lv_nmos w=2u  l=2u
XBR2 RBLR RPH    BR2   VSS sg13_lv_nmos w=1u  l=0.13u
XBI2 BR2  VBN    VSS   VSS sg13_lv_nmos w=2u  l=2u

* read phase and its complement
XI1  RPHB RPH    VDD   VDD sg13_lv_pmos w=4u  l=0.13u
XI2  RPHB RPH    VSS   VSS sg13_lv_nmos w=2u  l=0.13u

* sense enable, RPH delayed by long-channel inverters; falls with RPH
XD1  D1   RPH    VDD   VDD sg13_lv_pmos w=0.3u l=1.1u
XD2  D1   RPH    VSS   VSS sg13_lv_nmos w=0.3u l=1.1u
XD3  D2   D1     VDD   VDD sg13_lv_pmos w=0.3u l=1.1u
XD4  D2   D1     VSS   VSS sg13_lv_nmos w=0.3u l=1.1u
XD5  D3   D2     VDD   VDD sg13_lv_pmos w=0.3u l=1.1u
XD6  D3   D2     VSS   VSS sg13_lv_nmos w=0.3u l=1.1u
XD7  D4   D3     VDD   VDD sg13_lv_pmos w=0.3u l=1.1u
XD8  D4   D3     VSS   VSS sg13_lv_nmos w=0.3u l=1.1u
XE1  SAEB RPH    VDD   VDD sg13_lv_pmos w=1u  l=0.13u
XE2  SAEB D4     VDD   VDD sg13_lv_pmos w=1u  l=0.13u
XE3  SAEB RPH    E1    VSS sg13_lv_nmos w=1u  l=0.13u
XE4  E1   D4     VSS   VSS sg13_lv_nmos w=1u  l=0.13u
* 16 latch tails and precharge devices on SAE
XE5  SAE  SAEB   VDD   VDD sg13_lv_pmos w=8u  l=0.13u
XE6  SAE  SAEB   VSS   VSS sg13_lv_nmos w=4u  l=0.13u

* comparator enable, RPH after one delay stage: the comparators must keep
* their outputs until SAE has closed the output latches; a small first
* inverter keeps the load off the delay chain
XC1  CE1  D1     VDD   VDD sg13_lv_pmos w=0.6u l=0.13u
XC2  CE1  D1     VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XC5  CE2  CE1    VDD   VDD sg13_lv_pmos w=1.5u l=0.13u
XC6  CE2  CE1    VSS   VSS sg13_lv_nmos w=0.75u l=0.13u
XC3  CEN  CE2    VDD   VDD sg13_lv_pmos w=4u  l=0.13u
XC4  CEN  CE2    VSS   VSS sg13_lv_nmos w=2u  l=0.13u

* data columns
XS0  RBL0  SR RPH RPHB CEN VCLAMP VBN SAE Q0  VDD VSS habit_sense_column
XS1  RBL1  SR RPH RPHB CEN VCLAMP VBN SAE Q1  VDD VSS habit_sense_column
XS2  RBL2  SR RPH RPHB CEN VCLAMP VBN SAE Q2  VDD VSS habit_sense_column
XS3  RBL3  SR RPH RPHB CEN VCLAMP VBN SAE Q3  VDD VSS habit_sense_column
XS4  RBL4  SR RPH RPHB CEN VCLAMP VBN SAE Q4  VDD VSS habit_sense_column
XS5  RBL5  SR RPH RPHB CEN VCLAMP VBN SAE Q5  VDD VSS habit_sense_column
XS6  RBL6  SR RPH RPHB CEN VCLAMP VBN SAE Q6  VDD VSS habit_sense_column
XS7  RBL7  SR RPH RPHB CEN VCLAMP VBN SAE Q7  VDD VSS habit_sense_column
XS8  RBL8  SR RPH RPHB CEN VCLAMP VBN SAE Q8  VDD VSS habit_sense_column
XS9  RBL9  SR RPH RPHB CEN VCLAMP VBN SAE Q9  VDD VSS habit_sense_column
XS10 RBL10 SR RPH RPHB CEN VCLAMP VBN SAE Q10 VDD VSS habit_sense_column
XS11 RBL11 SR RPH RPHB CEN VCLAMP VBN SAE Q11 VDD VSS habit_sense_column
XS12 RBL12 SR RPH RPHB CEN VCLAMP VBN SAE Q12 VDD VSS habit_sense_column
XS13 RBL13 SR RPH RPHB CEN VCLAMP VBN SAE Q13 VDD VSS habit_sense_column
XS14 RBL14 SR RPH RPHB CEN VCLAMP VBN SAE Q14 VDD VSS habit_sense_column
XS15 RBL15 SR RPH RPHB CEN VCLAMP VBN SAE Q15 VDD VSS habit_sense_column
.ends habit_sense
