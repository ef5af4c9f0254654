* ==============================================================================
* habit_vpp_stage.spice  VPP pass device, divider and trim taps
* ==============================================================================

* ------------------------------------------------------------------------------
* Tap switch with its code decode
* ------------------------------------------------------------------------------
* A, B and C are the three trim bits or their complements; the tap closes when all
* three are high. Tap voltages stay below 0.75 V, inside the lv ratings.

.subckt habit_vpp_tap A B C TAP FB VDD VSS
* minimum logic, static trim
XPA  SELB A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPB  SELB B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPC  SELB C VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNA  SELB A NAB VSS sg13_lv_nmos w=0.3u l=0.13u
XNB  NAB  B NBC VSS sg13_lv_nmos w=0.3u l=0.13u
XNC  NBC  C VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPI  SEL SELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNI  SEL SELB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* transmission gate
* 0.2 um long: seven off switches leak 12 nA at ff_hot, under 1 mV at FB
XNS  TAP SEL  FB VSS sg13_lv_nmos w=0.5u l=0.2u
* 0.2 um long: matched to XNS
XPS  TAP SELB FB VDD sg13_lv_pmos w=0.5u l=0.2u
.ends habit_vpp_tap

* ------------------------------------------------------------------------------
* Regulator output stage
* ------------------------------------------------------------------------------

.subckt habit_vpp_stage IN BIASP FB TRIM0 TRIM1 TRIM2 VPP VDD18 VDD VSS

* follower current source
* ten units of the OTA bias diode: 8 uA, follower pole near 90 MHz
XPF  GATE BIASP VDD18 VDD18 sg13_hv_pmos w=1u l=2u m=10

* source follower, well on its source against body effect
* 40 um: weak inversion at 8 uA, so that IN stays 0.24 V above ground at ss_cold, code 7
XPS  VSS  IN   GATE  GATE  sg13_hv_pmos w=40u l=0.45u ng=4
+ as=10.6p ad=7.6p ps=62.1u pd=41.5u

* pass device
* 160 um: 0.35 mA of reach with 0.23 V across it at ss_cold, code 7, ten times the load
XPP  VPP  GATE VDD18 VDD18 sg13_hv_pmos w=160u l=0.45u ng=16
+ as=33.4p ad=30.4p ps=186.7u pd=166.1u

* gate wire
* 20 fF: gate strap along 16 fingers and the follower well
XCG  GATE VSS  cparasitic c=20f

* hold capacitor
* 4 x 41 um square, 10 pF: dominant pole, 10 mV droop per 0.1 pC write
XCH  VPP  VSS  cap_cmim w=41u l=41u m=4

* divider, 80 kohm
* lengths give 0.6 V at tap k for VPP = 1.20 V + 40 mV x k, contacts included
XRD8 VPP  TAP0 VSS rppd w=0.5u l=78.50u
XRD7 TAP0 TAP1 VSS rppd w=0.5u l=2.27u
XRD6 TAP1 TAP2 VSS rppd w=0.5u l=2.11u
XRD5 TAP2 TAP3 VSS rppd w=0.5u l=1.96u
XRD4 TAP3 TAP4 VSS rppd w=0.5u l=1.83u
XRD3 TAP4 TAP5 VSS rppd w=0.5u l=1.71u
XRD2 TAP5 TAP6 VSS rppd w=0.5u l=1.60u
XRD1 TAP6 TAP7 VSS rppd w=0.5u l=1.50u
XRD0 TAP7 VSS  VSS rppd w=0.5u l=63.59u

* trim inputs
* minimum inverters, static pins
XPI0 T0B TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNI0 T0B TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPB0 T0  T0B   VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNB0 T0  T0B   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPI1 T1B TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNI1 T1B TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPB1 T1  T1B   VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNB1 T1  T1B   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPI2 T2B TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNI2 T2B TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPB2 T2  T2B   VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNB2 T2  T2B   VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* tap selection
* 10 fF: tap bus from eight switches to the OTA input
XCF  FB   VSS  cparasitic c=10f
XT0  T0B T1B T2B TAP0 FB VDD VSS habit_vpp_tap
XT1  T0  T1B T2B TAP1 FB VDD VSS habit_vpp_tap
XT2  T0B T1  T2B TAP2 FB VDD VSS habit_vpp_tap
XT3  T0  T1  T2B TAP3 FB VDD VSS habit_vpp_tap
XT4  T0B T1B T2  TAP4 FB VDD VSS habit_vpp_tap
XT5  T0  T1B T2  TAP5 FB VDD VSS habit_vpp_tap
XT6  T0B T1  T2  TAP6 FB VDD VSS habit_vpp_tap
XT7  T0  T1  T2  TAP7 FB VDD VSS habit_vpp_tap

.ends habit_vpp_stage
