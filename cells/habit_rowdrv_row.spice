* ==============================================================================
* habit_rowdrv_row.spice  Read and write word-line drivers of one row
* ==============================================================================

* ------------------------------------------------------------------------------
* One row
* ------------------------------------------------------------------------------

.subckt habit_rowdrv_row RSEL WSEL RWL WWL VPP VBB VRD VDD VSS

* read buffer
* 1 um: about 5 fF of load on the decoder output
XR1N RSB   RSEL  VSS   VSS  sg13_lv_nmos w=1u    l=0.13u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* 2 um: twice the NMOS for equal edges
XR1P RSB   RSEL  VDD   VDD  sg13_lv_pmos w=2u    l=0.13u       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* 3 um: releases the pull-down at the end of the read phase
XR2N RDRV  RSB   VSS   VSS  sg13_lv_nmos w=3u    l=0.13u ng=2  as=1.02p  ad=0.57p  ps=7.36u  pd=3.76u
* 6 um: fanout of 7 into the 40 um output gates
XR2P RDRV  RSB   VDD   VDD  sg13_lv_pmos w=6u    l=0.13u ng=2  as=2.04p  ad=1.14p  ps=13.36u pd=6.76u

* read word-line output
* The pull-up has only 0.6 V of gate drive. Its n-well sits at VRD to remove the
* body effect, and its width is set by the sneak current of a deselected row.
* 36 um: holds a deselected RWL within 10 mV of VRD while fifteen columns read
* ones at ss_cold (24 um gave 13.6 mV)
XRP  RWL   RDRV  VRD   VRD  sg13_lv_pmos w=36u   l=0.13u ng=18 as=7.74p  ad=6.84p  ps=49.7u  pd=42.8u
* 16 um: about 60 ohm at ss_hot, 30 mV at 0.5 mA of read current
XRN  RWL   RDRV  VSS   VSS  sg13_lv_nmos w=16u   l=0.13u ng=8  as=3.64p  ad=3.04p  ps=23.64u pd=19.04u

* write select inverter
* 0.5 um: one hv gate of load
XW1N WSB   WSEL  VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* 1 um: twice the NMOS for equal edges
XW1P WSB   WSEL  VDD   VDD  sg13_lv_pmos w=1u    l=0.13u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* level shifter
* The NMOS bulks are tied to VBB, so each row's hv NMOS devices must be drawn as
* isolated NMOS in an nBuLay p-well. In the substrate their sources would sit
* 0.3 V forward.
* 2 um: flips the latch at ss_hot against XLP1 at VPP = 1.48 V
XLN1 LSX   WSEL  VBB   VBB  sg13_hv_nmos w=2u    l=0.45u       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* 2 um: same duty as XLN1 on the other side
XLN2 LSY   WSB   VBB   VBB  sg13_hv_nmos w=2u    l=0.45u       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* 0.6 um: a third of XLN1, and WWL still returns within 1.4 ns at ss_hot
XLP1 LSX   LSY   VPP   VPP  sg13_hv_pmos w=0.6u  l=0.4u        as=0.204p ad=0.204p ps=1.88u  pd=1.88u
* 0.6 um: same duty as XLP1 on the other side
XLP2 LSY   LSX   VPP   VPP  sg13_hv_pmos w=0.6u  l=0.4u        as=0.204p ad=0.204p ps=1.88u  pd=1.88u

* write word-line buffer
* WWL follows LSX through two inverters because LSX falls fast when WSEL rises,
* which starts the write pulse early and stretches it.
* 1.2 um: charges the output gates in about 0.3 ns at ss_hot, VPP = 1.20 V
XBP  LSB   LSX   VPP   VPP  sg13_hv_pmos w=1.2u  l=0.4u        as=0.408p ad=0.408p ps=3.08u  pd=3.08u
* 1 um: discharges the output gates at the end of the write
XBN  LSB   LSX   VBB   VBB  sg13_hv_nmos w=1u    l=0.45u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* write word-line output
* 3 um: restores the 30 fF word line to VPP before the bitlines are released
XOP  WWL   LSB   VPP   VPP  sg13_hv_pmos w=3u    l=0.4u        as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
* 1.8 um: pulls the word line to VBB within 1 ns of WSEL at ss_hot
XON  WWL   LSB   VBB   VBB  sg13_hv_nmos w=1.8u  l=0.45u       as=0.612p ad=0.612p ps=4.28u  pd=4.28u

.ends habit_rowdrv_row
