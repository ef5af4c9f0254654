* ==============================================================================
* habit_vpp_ota.spice  VPP regulator error amplifier
* ==============================================================================

* ------------------------------------------------------------------------------
* Five-transistor OTA with resistor-referenced bias
* ------------------------------------------------------------------------------
* FB drives the diode side, so a high VPP raises OUT and closes the pass device.
* BIASP also feeds the follower current source in habit_vpp_stage.

.subckt habit_vpp_ota VREF FB OUT BIASP VDD18 VSS

* bias reference
* 200 kohm: about 4 uA from VDD18 less one source-gate voltage
XRB  BIASP VSS   VSS   rppd w=0.5u l=393.6u
* five 1 um units, 2 um long for mirror accuracy
XPB  BIASP BIASP VDD18 VDD18 sg13_hv_pmos w=1u l=2u m=5

* tail
* three units of the bias diode: 2.5 uA
XPT  TAIL  BIASP VDD18 VDD18 sg13_hv_pmos w=1u l=2u m=3

* input pair, well on the tail node against body effect
* 20 um: weak inversion at 1.2 uA, 28 uS each
XP1  DIODE FB    TAIL  TAIL  sg13_hv_pmos w=20u l=1u
* matched to XP1
XP2  OUT   VREF  TAIL  TAIL  sg13_hv_pmos w=20u l=1u

* mirror load
* 8/2 um: weak inversion, balance point near 0.55 V in the middle of the output range
XN3  DIODE DIODE VSS   VSS   sg13_hv_nmos w=8u l=2u
* matched to XN3
XN4  OUT   DIODE VSS   VSS   sg13_hv_nmos w=8u l=2u

* lag network
* The RC cuts the OTA gain from over 100 to about 2 above 1 MHz, so that the loop
* crosses over at 2 to 6 MHz on the hold capacitor while the full DC gain keeps
* every code within 10 mV at every corner.
* 90 kohm: mid-band gain of 2 with the input pair, output pole near 30 MHz
XRZ  OUT   LAG   VSS   rppd w=0.5u l=177.0u
* 1.8 pF: lag zero near 1 MHz, below the lowest crossover
* Returned to VDD18 rather than ground, which the loop cannot tell apart. In a
* fast rail ramp OUT then rises with VDD18 and the pass gate follows, so the
* pass device stays off until the OTA pulls it on. To ground, the OTA had to
* slew OUT at the ramp rate and VPP followed the rail.
XCZ  LAG   VDD18 cap_cmim w=34.6u l=34.6u

* output wire
* 10 fF: about 50 um to the follower gate
XCW  OUT   VSS   cparasitic c=10f

* ------------------------------------------------------------------------------
* Soft start
* ------------------------------------------------------------------------------
* XP2B is a third input beside XP2. While XSN conducts, the OTA regulates FB to
* the lower of VREF and SDIV. Below VDD18 = 1.62 V, SDIV is 0.37 VDD18, so VPP
* follows about 0.9 VDD18 at code 7 and the loop never runs into dropout.
* Without it a slow ramp left VPP at the rail with OUT pulled to ground, and VPP
* overshot its target while the OTA recovered. Above 1.62 V the comparator opens
* XSN and XP2B carries no current.

* rail divider, about 1 Mohm
* 0.37 of VDD18: equal to VREF at 1.62 V, 90 mV below the lowest rail
XRS1 VDD18 SDIV  VSS   rppd w=0.5u l=1177.7u
XRS2 SDIV  VSS   VSS   rppd w=0.5u l=692.8u

* comparator, SCMP high while SDIV is below VREF
* one unit of the bias diode: 0.8 uA
XQT  STAIL BIASP VDD18 VDD18 sg13_hv_pmos w=1u l=2u
* 4/4 um: low offset, although it only moves the handover
XQA  SMIR  VREF  STAIL STAIL sg13_hv_pmos w=4u l=4u
XQB  SCMP  SDIV  STAIL STAIL sg13_hv_pmos w=4u l=4u
XQM  SMIR  SMIR  VSS   VSS   sg13_hv_nmos w=2u l=4u
XQN  SCMP  SMIR  VSS   VSS   sg13_hv_nmos w=2u l=4u

* handover capacitor
* 0.5 pF to VDD18: SCMP rises with the rail, so the soft start holds from the
* first millivolt, before the comparator has any bias. The comparator then
* discharges it in 1 to 5 us, and XP2B lets go of the loop gradually.
XCS  SCMP  VDD18 cap_cmim w=18u l=18u

* soft-start input, well on the tail node like the pair
* 10 um, half of XP2: VPP tracks about 60 mV higher than with a matched device
XP2B SSD   SDIV  TAIL  TAIL  sg13_hv_pmos w=10u l=1u
* The switch sits in the drain rather than at the gate, so no hv NMOS sees
* VDD18 from drain to bulk.
* 2 um: small drain load on OUT. With XP2B it costs 0.4 degrees of phase
* margin at ss_cold
XSN  OUT   SCMP  SSD   VSS   sg13_hv_nmos w=2u l=0.45u

.ends habit_vpp_ota
