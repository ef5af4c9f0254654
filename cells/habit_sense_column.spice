* ==============================================================================
* habit_sense_column.spice  Data column of the current sense amplifier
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
* Data column
* ------------------------------------------------------------------------------
* The slice benches give their loading columns one instance with m=N. ngspice
* passes an instance's m down only into subcircuits that some instance line
* calls with m, and otherwise stops with a parameter mismatch, so the latch is
* called with m=1.

.subckt habit_sense_column RBL SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD Q VDD VSS
XFE  RBL  SD  RPHD RPHDB VL VCLAMP VRD VSS habit_sense_front
XLA  SD   SR  SAE CEN VBN Q VDD VSS habit_sense_latch m=1
.ends habit_sense_column
