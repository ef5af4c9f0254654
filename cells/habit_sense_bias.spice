* ==============================================================================
* habit_sense_bias.spice  Shared part of the current sense amplifier
* ==============================================================================

* ------------------------------------------------------------------------------
* Shared part
* ------------------------------------------------------------------------------
* Clamp and tail bias, reference column, load rail and read timing, which every
* data column shares.

.subckt habit_sense_bias RPH RBLR SR RPHD RPHDB VL CEN VCLAMP VBN SAE VRD VDD VDD18 VSS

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

.ends habit_sense_bias
