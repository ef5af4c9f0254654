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
XCZ  LAG   VSS   cap_cmim w=34.6u l=34.6u

* output wire
* 10 fF: about 50 um to the follower gate
XCW  OUT   VSS   cparasitic c=10f

.ends habit_vpp_ota
