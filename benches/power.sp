HABIT average power at 100 MHz with alternating writes and reads
* ==============================================================================
* power.sp  average power, alternating writes and reads at 100 MHz
* ==============================================================================
* Thirty-two cycles alternate a write of a checkerboard row and a read of the
* same row. Power is averaged over those cycles from every supply, every bench
* level and every input source, so the control logic and the input loads are
* included.

.include cells/habit_vpp.spice
.include cells/habit_macro.spice
.include build/stimulus/power.inc

.csparam vsup   = {vdd}
.csparam first  = {first_edge}
.csparam cycle  = {period}

* ------------------------------------------------------------------------------
* Supplies and bench levels
* ------------------------------------------------------------------------------

VDD   vdd   0  {vdd}
VDD18 vdd18 0  {vdd18}
VRDS  vrds  0  {vrd}
RVRD  vrds  vrd  2
VBBS  vbbs  0  {vbb}
RVBB  vbbs  vbb  2
VREFS vrefs 0  {vref}
RVREF vrefs vref 1k

* trim code 4 until the trim procedure picks one
VT0   trim0 0  0
VT1   trim1 0  0
VT2   trim2 0  {vdd}

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

XMAC  clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ trim0 trim1 trim2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vpp vref vrd vbb vdd vdd18 0 habit_macro

* output loads
CQ0   q0 0 10f
CQ1   q1 0 10f
CQ2   q2 0 10f
CQ3   q3 0 10f
CQ4   q4 0 10f
CQ5   q5 0 10f
CQ6   q6 0 10f
CQ7   q7 0 10f
CQ8   q8 0 10f
CQ9   q9 0 10f
CQ10  q10 0 10f
CQ11  q11 0 10f
CQ12  q12 0 10f
CQ13  q13 0 10f
CQ14  q14 0 10f
CQ15  q15 0 10f

.ic v(q0)={vdd} v(q1)=0 v(q2)={vdd} v(q3)=0 v(q4)={vdd} v(q5)=0 v(q6)={vdd} v(q7)=0 v(q8)={vdd} v(q9)=0 v(q10)={vdd} v(q11)=0 v(q12)={vdd} v(q13)=0 v(q14)={vdd} v(q15)=0
.ic v(xmac.xsen.xs0.xla.qi)={vdd} v(xmac.xsen.xs0.xla.qb)=0 v(xmac.xsen.xs1.xla.qi)=0 v(xmac.xsen.xs1.xla.qb)={vdd} v(xmac.xsen.xs2.xla.qi)={vdd} v(xmac.xsen.xs2.xla.qb)=0 v(xmac.xsen.xs3.xla.qi)=0 v(xmac.xsen.xs3.xla.qb)={vdd}
.ic v(xmac.xsen.xs4.xla.qi)={vdd} v(xmac.xsen.xs4.xla.qb)=0 v(xmac.xsen.xs5.xla.qi)=0 v(xmac.xsen.xs5.xla.qb)={vdd} v(xmac.xsen.xs6.xla.qi)={vdd} v(xmac.xsen.xs6.xla.qb)=0 v(xmac.xsen.xs7.xla.qi)=0 v(xmac.xsen.xs7.xla.qb)={vdd}
.ic v(xmac.xsen.xs8.xla.qi)={vdd} v(xmac.xsen.xs8.xla.qb)=0 v(xmac.xsen.xs9.xla.qi)=0 v(xmac.xsen.xs9.xla.qb)={vdd} v(xmac.xsen.xs10.xla.qi)={vdd} v(xmac.xsen.xs10.xla.qb)=0 v(xmac.xsen.xs11.xla.qi)=0 v(xmac.xsen.xs11.xla.qb)={vdd}
.ic v(xmac.xsen.xs12.xla.qi)={vdd} v(xmac.xsen.xs12.xla.qb)=0 v(xmac.xsen.xs13.xla.qi)=0 v(xmac.xsen.xs13.xla.qb)={vdd} v(xmac.xsen.xs14.xla.qi)={vdd} v(xmac.xsen.xs14.xla.qb)=0 v(xmac.xsen.xs15.xla.qi)=0 v(xmac.xsen.xs15.xla.qb)={vdd}

* ------------------------------------------------------------------------------
* Initial array contents
* ------------------------------------------------------------------------------
* Every cell starts opposite to the value written to it.

.ic v(xmac.xarr.xr0.xc0.sn)={vdd} v(xmac.xarr.xr0.xc1.sn)={0.3} v(xmac.xarr.xr0.xc2.sn)={vdd} v(xmac.xarr.xr0.xc3.sn)={0.3} v(xmac.xarr.xr0.xc4.sn)={vdd} v(xmac.xarr.xr0.xc5.sn)={0.3}
.ic v(xmac.xarr.xr0.xc6.sn)={vdd} v(xmac.xarr.xr0.xc7.sn)={0.3} v(xmac.xarr.xr0.xc8.sn)={vdd} v(xmac.xarr.xr0.xc9.sn)={0.3} v(xmac.xarr.xr0.xc10.sn)={vdd} v(xmac.xarr.xr0.xc11.sn)={0.3}
.ic v(xmac.xarr.xr0.xc12.sn)={vdd} v(xmac.xarr.xr0.xc13.sn)={0.3} v(xmac.xarr.xr0.xc14.sn)={vdd} v(xmac.xarr.xr0.xc15.sn)={0.3} v(xmac.xarr.xr0.xcr.sn)=0.3
.ic v(xmac.xarr.xr1.xc0.sn)={0.3} v(xmac.xarr.xr1.xc1.sn)={vdd} v(xmac.xarr.xr1.xc2.sn)={0.3} v(xmac.xarr.xr1.xc3.sn)={vdd} v(xmac.xarr.xr1.xc4.sn)={0.3} v(xmac.xarr.xr1.xc5.sn)={vdd}
.ic v(xmac.xarr.xr1.xc6.sn)={0.3} v(xmac.xarr.xr1.xc7.sn)={vdd} v(xmac.xarr.xr1.xc8.sn)={0.3} v(xmac.xarr.xr1.xc9.sn)={vdd} v(xmac.xarr.xr1.xc10.sn)={0.3} v(xmac.xarr.xr1.xc11.sn)={vdd}
.ic v(xmac.xarr.xr1.xc12.sn)={0.3} v(xmac.xarr.xr1.xc13.sn)={vdd} v(xmac.xarr.xr1.xc14.sn)={0.3} v(xmac.xarr.xr1.xc15.sn)={vdd} v(xmac.xarr.xr1.xcr.sn)=0.3
.ic v(xmac.xarr.xr2.xc0.sn)={vdd} v(xmac.xarr.xr2.xc1.sn)={0.3} v(xmac.xarr.xr2.xc2.sn)={vdd} v(xmac.xarr.xr2.xc3.sn)={0.3} v(xmac.xarr.xr2.xc4.sn)={vdd} v(xmac.xarr.xr2.xc5.sn)={0.3}
.ic v(xmac.xarr.xr2.xc6.sn)={vdd} v(xmac.xarr.xr2.xc7.sn)={0.3} v(xmac.xarr.xr2.xc8.sn)={vdd} v(xmac.xarr.xr2.xc9.sn)={0.3} v(xmac.xarr.xr2.xc10.sn)={vdd} v(xmac.xarr.xr2.xc11.sn)={0.3}
.ic v(xmac.xarr.xr2.xc12.sn)={vdd} v(xmac.xarr.xr2.xc13.sn)={0.3} v(xmac.xarr.xr2.xc14.sn)={vdd} v(xmac.xarr.xr2.xc15.sn)={0.3} v(xmac.xarr.xr2.xcr.sn)=0.3
.ic v(xmac.xarr.xr3.xc0.sn)={0.3} v(xmac.xarr.xr3.xc1.sn)={vdd} v(xmac.xarr.xr3.xc2.sn)={0.3} v(xmac.xarr.xr3.xc3.sn)={vdd} v(xmac.xarr.xr3.xc4.sn)={0.3} v(xmac.xarr.xr3.xc5.sn)={vdd}
.ic v(xmac.xarr.xr3.xc6.sn)={0.3} v(xmac.xarr.xr3.xc7.sn)={vdd} v(xmac.xarr.xr3.xc8.sn)={0.3} v(xmac.xarr.xr3.xc9.sn)={vdd} v(xmac.xarr.xr3.xc10.sn)={0.3} v(xmac.xarr.xr3.xc11.sn)={vdd}
.ic v(xmac.xarr.xr3.xc12.sn)={0.3} v(xmac.xarr.xr3.xc13.sn)={vdd} v(xmac.xarr.xr3.xc14.sn)={0.3} v(xmac.xarr.xr3.xc15.sn)={vdd} v(xmac.xarr.xr3.xcr.sn)=0.3
.ic v(xmac.xarr.xr4.xc0.sn)={vdd} v(xmac.xarr.xr4.xc1.sn)={0.3} v(xmac.xarr.xr4.xc2.sn)={vdd} v(xmac.xarr.xr4.xc3.sn)={0.3} v(xmac.xarr.xr4.xc4.sn)={vdd} v(xmac.xarr.xr4.xc5.sn)={0.3}
.ic v(xmac.xarr.xr4.xc6.sn)={vdd} v(xmac.xarr.xr4.xc7.sn)={0.3} v(xmac.xarr.xr4.xc8.sn)={vdd} v(xmac.xarr.xr4.xc9.sn)={0.3} v(xmac.xarr.xr4.xc10.sn)={vdd} v(xmac.xarr.xr4.xc11.sn)={0.3}
.ic v(xmac.xarr.xr4.xc12.sn)={vdd} v(xmac.xarr.xr4.xc13.sn)={0.3} v(xmac.xarr.xr4.xc14.sn)={vdd} v(xmac.xarr.xr4.xc15.sn)={0.3} v(xmac.xarr.xr4.xcr.sn)=0.3
.ic v(xmac.xarr.xr5.xc0.sn)={0.3} v(xmac.xarr.xr5.xc1.sn)={vdd} v(xmac.xarr.xr5.xc2.sn)={0.3} v(xmac.xarr.xr5.xc3.sn)={vdd} v(xmac.xarr.xr5.xc4.sn)={0.3} v(xmac.xarr.xr5.xc5.sn)={vdd}
.ic v(xmac.xarr.xr5.xc6.sn)={0.3} v(xmac.xarr.xr5.xc7.sn)={vdd} v(xmac.xarr.xr5.xc8.sn)={0.3} v(xmac.xarr.xr5.xc9.sn)={vdd} v(xmac.xarr.xr5.xc10.sn)={0.3} v(xmac.xarr.xr5.xc11.sn)={vdd}
.ic v(xmac.xarr.xr5.xc12.sn)={0.3} v(xmac.xarr.xr5.xc13.sn)={vdd} v(xmac.xarr.xr5.xc14.sn)={0.3} v(xmac.xarr.xr5.xc15.sn)={vdd} v(xmac.xarr.xr5.xcr.sn)=0.3
.ic v(xmac.xarr.xr6.xc0.sn)={vdd} v(xmac.xarr.xr6.xc1.sn)={0.3} v(xmac.xarr.xr6.xc2.sn)={vdd} v(xmac.xarr.xr6.xc3.sn)={0.3} v(xmac.xarr.xr6.xc4.sn)={vdd} v(xmac.xarr.xr6.xc5.sn)={0.3}
.ic v(xmac.xarr.xr6.xc6.sn)={vdd} v(xmac.xarr.xr6.xc7.sn)={0.3} v(xmac.xarr.xr6.xc8.sn)={vdd} v(xmac.xarr.xr6.xc9.sn)={0.3} v(xmac.xarr.xr6.xc10.sn)={vdd} v(xmac.xarr.xr6.xc11.sn)={0.3}
.ic v(xmac.xarr.xr6.xc12.sn)={vdd} v(xmac.xarr.xr6.xc13.sn)={0.3} v(xmac.xarr.xr6.xc14.sn)={vdd} v(xmac.xarr.xr6.xc15.sn)={0.3} v(xmac.xarr.xr6.xcr.sn)=0.3
.ic v(xmac.xarr.xr7.xc0.sn)={0.3} v(xmac.xarr.xr7.xc1.sn)={vdd} v(xmac.xarr.xr7.xc2.sn)={0.3} v(xmac.xarr.xr7.xc3.sn)={vdd} v(xmac.xarr.xr7.xc4.sn)={0.3} v(xmac.xarr.xr7.xc5.sn)={vdd}
.ic v(xmac.xarr.xr7.xc6.sn)={0.3} v(xmac.xarr.xr7.xc7.sn)={vdd} v(xmac.xarr.xr7.xc8.sn)={0.3} v(xmac.xarr.xr7.xc9.sn)={vdd} v(xmac.xarr.xr7.xc10.sn)={0.3} v(xmac.xarr.xr7.xc11.sn)={vdd}
.ic v(xmac.xarr.xr7.xc12.sn)={0.3} v(xmac.xarr.xr7.xc13.sn)={vdd} v(xmac.xarr.xr7.xc14.sn)={0.3} v(xmac.xarr.xr7.xc15.sn)={vdd} v(xmac.xarr.xr7.xcr.sn)=0.3
.ic v(xmac.xarr.xr8.xc0.sn)={vdd} v(xmac.xarr.xr8.xc1.sn)={0.3} v(xmac.xarr.xr8.xc2.sn)={vdd} v(xmac.xarr.xr8.xc3.sn)={0.3} v(xmac.xarr.xr8.xc4.sn)={vdd} v(xmac.xarr.xr8.xc5.sn)={0.3}
.ic v(xmac.xarr.xr8.xc6.sn)={vdd} v(xmac.xarr.xr8.xc7.sn)={0.3} v(xmac.xarr.xr8.xc8.sn)={vdd} v(xmac.xarr.xr8.xc9.sn)={0.3} v(xmac.xarr.xr8.xc10.sn)={vdd} v(xmac.xarr.xr8.xc11.sn)={0.3}
.ic v(xmac.xarr.xr8.xc12.sn)={vdd} v(xmac.xarr.xr8.xc13.sn)={0.3} v(xmac.xarr.xr8.xc14.sn)={vdd} v(xmac.xarr.xr8.xc15.sn)={0.3} v(xmac.xarr.xr8.xcr.sn)=0.3
.ic v(xmac.xarr.xr9.xc0.sn)={0.3} v(xmac.xarr.xr9.xc1.sn)={vdd} v(xmac.xarr.xr9.xc2.sn)={0.3} v(xmac.xarr.xr9.xc3.sn)={vdd} v(xmac.xarr.xr9.xc4.sn)={0.3} v(xmac.xarr.xr9.xc5.sn)={vdd}
.ic v(xmac.xarr.xr9.xc6.sn)={0.3} v(xmac.xarr.xr9.xc7.sn)={vdd} v(xmac.xarr.xr9.xc8.sn)={0.3} v(xmac.xarr.xr9.xc9.sn)={vdd} v(xmac.xarr.xr9.xc10.sn)={0.3} v(xmac.xarr.xr9.xc11.sn)={vdd}
.ic v(xmac.xarr.xr9.xc12.sn)={0.3} v(xmac.xarr.xr9.xc13.sn)={vdd} v(xmac.xarr.xr9.xc14.sn)={0.3} v(xmac.xarr.xr9.xc15.sn)={vdd} v(xmac.xarr.xr9.xcr.sn)=0.3
.ic v(xmac.xarr.xr10.xc0.sn)={vdd} v(xmac.xarr.xr10.xc1.sn)={0.3} v(xmac.xarr.xr10.xc2.sn)={vdd} v(xmac.xarr.xr10.xc3.sn)={0.3} v(xmac.xarr.xr10.xc4.sn)={vdd} v(xmac.xarr.xr10.xc5.sn)={0.3}
.ic v(xmac.xarr.xr10.xc6.sn)={vdd} v(xmac.xarr.xr10.xc7.sn)={0.3} v(xmac.xarr.xr10.xc8.sn)={vdd} v(xmac.xarr.xr10.xc9.sn)={0.3} v(xmac.xarr.xr10.xc10.sn)={vdd} v(xmac.xarr.xr10.xc11.sn)={0.3}
.ic v(xmac.xarr.xr10.xc12.sn)={vdd} v(xmac.xarr.xr10.xc13.sn)={0.3} v(xmac.xarr.xr10.xc14.sn)={vdd} v(xmac.xarr.xr10.xc15.sn)={0.3} v(xmac.xarr.xr10.xcr.sn)=0.3
.ic v(xmac.xarr.xr11.xc0.sn)={0.3} v(xmac.xarr.xr11.xc1.sn)={vdd} v(xmac.xarr.xr11.xc2.sn)={0.3} v(xmac.xarr.xr11.xc3.sn)={vdd} v(xmac.xarr.xr11.xc4.sn)={0.3} v(xmac.xarr.xr11.xc5.sn)={vdd}
.ic v(xmac.xarr.xr11.xc6.sn)={0.3} v(xmac.xarr.xr11.xc7.sn)={vdd} v(xmac.xarr.xr11.xc8.sn)={0.3} v(xmac.xarr.xr11.xc9.sn)={vdd} v(xmac.xarr.xr11.xc10.sn)={0.3} v(xmac.xarr.xr11.xc11.sn)={vdd}
.ic v(xmac.xarr.xr11.xc12.sn)={0.3} v(xmac.xarr.xr11.xc13.sn)={vdd} v(xmac.xarr.xr11.xc14.sn)={0.3} v(xmac.xarr.xr11.xc15.sn)={vdd} v(xmac.xarr.xr11.xcr.sn)=0.3
.ic v(xmac.xarr.xr12.xc0.sn)={vdd} v(xmac.xarr.xr12.xc1.sn)={0.3} v(xmac.xarr.xr12.xc2.sn)={vdd} v(xmac.xarr.xr12.xc3.sn)={0.3} v(xmac.xarr.xr12.xc4.sn)={vdd} v(xmac.xarr.xr12.xc5.sn)={0.3}
.ic v(xmac.xarr.xr12.xc6.sn)={vdd} v(xmac.xarr.xr12.xc7.sn)={0.3} v(xmac.xarr.xr12.xc8.sn)={vdd} v(xmac.xarr.xr12.xc9.sn)={0.3} v(xmac.xarr.xr12.xc10.sn)={vdd} v(xmac.xarr.xr12.xc11.sn)={0.3}
.ic v(xmac.xarr.xr12.xc12.sn)={vdd} v(xmac.xarr.xr12.xc13.sn)={0.3} v(xmac.xarr.xr12.xc14.sn)={vdd} v(xmac.xarr.xr12.xc15.sn)={0.3} v(xmac.xarr.xr12.xcr.sn)=0.3
.ic v(xmac.xarr.xr13.xc0.sn)={0.3} v(xmac.xarr.xr13.xc1.sn)={vdd} v(xmac.xarr.xr13.xc2.sn)={0.3} v(xmac.xarr.xr13.xc3.sn)={vdd} v(xmac.xarr.xr13.xc4.sn)={0.3} v(xmac.xarr.xr13.xc5.sn)={vdd}
.ic v(xmac.xarr.xr13.xc6.sn)={0.3} v(xmac.xarr.xr13.xc7.sn)={vdd} v(xmac.xarr.xr13.xc8.sn)={0.3} v(xmac.xarr.xr13.xc9.sn)={vdd} v(xmac.xarr.xr13.xc10.sn)={0.3} v(xmac.xarr.xr13.xc11.sn)={vdd}
.ic v(xmac.xarr.xr13.xc12.sn)={0.3} v(xmac.xarr.xr13.xc13.sn)={vdd} v(xmac.xarr.xr13.xc14.sn)={0.3} v(xmac.xarr.xr13.xc15.sn)={vdd} v(xmac.xarr.xr13.xcr.sn)=0.3
.ic v(xmac.xarr.xr14.xc0.sn)={vdd} v(xmac.xarr.xr14.xc1.sn)={0.3} v(xmac.xarr.xr14.xc2.sn)={vdd} v(xmac.xarr.xr14.xc3.sn)={0.3} v(xmac.xarr.xr14.xc4.sn)={vdd} v(xmac.xarr.xr14.xc5.sn)={0.3}
.ic v(xmac.xarr.xr14.xc6.sn)={vdd} v(xmac.xarr.xr14.xc7.sn)={0.3} v(xmac.xarr.xr14.xc8.sn)={vdd} v(xmac.xarr.xr14.xc9.sn)={0.3} v(xmac.xarr.xr14.xc10.sn)={vdd} v(xmac.xarr.xr14.xc11.sn)={0.3}
.ic v(xmac.xarr.xr14.xc12.sn)={vdd} v(xmac.xarr.xr14.xc13.sn)={0.3} v(xmac.xarr.xr14.xc14.sn)={vdd} v(xmac.xarr.xr14.xc15.sn)={0.3} v(xmac.xarr.xr14.xcr.sn)=0.3
.ic v(xmac.xarr.xr15.xc0.sn)={0.3} v(xmac.xarr.xr15.xc1.sn)={vdd} v(xmac.xarr.xr15.xc2.sn)={0.3} v(xmac.xarr.xr15.xc3.sn)={vdd} v(xmac.xarr.xr15.xc4.sn)={0.3} v(xmac.xarr.xr15.xc5.sn)={vdd}
.ic v(xmac.xarr.xr15.xc6.sn)={0.3} v(xmac.xarr.xr15.xc7.sn)={vdd} v(xmac.xarr.xr15.xc8.sn)={0.3} v(xmac.xarr.xr15.xc9.sn)={vdd} v(xmac.xarr.xr15.xc10.sn)={0.3} v(xmac.xarr.xr15.xc11.sn)={vdd}
.ic v(xmac.xarr.xr15.xc12.sn)={0.3} v(xmac.xarr.xr15.xc13.sn)={vdd} v(xmac.xarr.xr15.xc14.sn)={0.3} v(xmac.xarr.xr15.xc15.sn)={vdd} v(xmac.xarr.xr15.xcr.sn)=0.3

* ------------------------------------------------------------------------------
* Operating-point hints
* ------------------------------------------------------------------------------
* Idle logic levels of the row drivers and the sense timing chain. Without them
* the operating point needs gmin stepping, which costs more than the transient.

.nodeset v(vpp)=1.36

* sparse LU of the array matrix: KLU factors it in a fraction of the default's time
.options klu

* power is an average over many edges, so the tolerance of the analog benches
* is not needed; the 0.1 ns step limit keeps the sense decisions right
.options reltol=2e-3
.nodeset v(xmac.xrow.x0.lsx)={vbb+1.66} v(xmac.xrow.x0.lsy)={vbb} v(xmac.xrow.x0.lsb)={vbb} v(xmac.xrow.x0.wsb)={vdd} v(xmac.xrow.x0.rsb)={vdd} v(xmac.xrow.x0.rdrv)=0
.nodeset v(xmac.xrow.x1.lsx)={vbb+1.66} v(xmac.xrow.x1.lsy)={vbb} v(xmac.xrow.x1.lsb)={vbb} v(xmac.xrow.x1.wsb)={vdd} v(xmac.xrow.x1.rsb)={vdd} v(xmac.xrow.x1.rdrv)=0
.nodeset v(xmac.xrow.x2.lsx)={vbb+1.66} v(xmac.xrow.x2.lsy)={vbb} v(xmac.xrow.x2.lsb)={vbb} v(xmac.xrow.x2.wsb)={vdd} v(xmac.xrow.x2.rsb)={vdd} v(xmac.xrow.x2.rdrv)=0
.nodeset v(xmac.xrow.x3.lsx)={vbb+1.66} v(xmac.xrow.x3.lsy)={vbb} v(xmac.xrow.x3.lsb)={vbb} v(xmac.xrow.x3.wsb)={vdd} v(xmac.xrow.x3.rsb)={vdd} v(xmac.xrow.x3.rdrv)=0
.nodeset v(xmac.xrow.x4.lsx)={vbb+1.66} v(xmac.xrow.x4.lsy)={vbb} v(xmac.xrow.x4.lsb)={vbb} v(xmac.xrow.x4.wsb)={vdd} v(xmac.xrow.x4.rsb)={vdd} v(xmac.xrow.x4.rdrv)=0
.nodeset v(xmac.xrow.x5.lsx)={vbb+1.66} v(xmac.xrow.x5.lsy)={vbb} v(xmac.xrow.x5.lsb)={vbb} v(xmac.xrow.x5.wsb)={vdd} v(xmac.xrow.x5.rsb)={vdd} v(xmac.xrow.x5.rdrv)=0
.nodeset v(xmac.xrow.x6.lsx)={vbb+1.66} v(xmac.xrow.x6.lsy)={vbb} v(xmac.xrow.x6.lsb)={vbb} v(xmac.xrow.x6.wsb)={vdd} v(xmac.xrow.x6.rsb)={vdd} v(xmac.xrow.x6.rdrv)=0
.nodeset v(xmac.xrow.x7.lsx)={vbb+1.66} v(xmac.xrow.x7.lsy)={vbb} v(xmac.xrow.x7.lsb)={vbb} v(xmac.xrow.x7.wsb)={vdd} v(xmac.xrow.x7.rsb)={vdd} v(xmac.xrow.x7.rdrv)=0
.nodeset v(xmac.xrow.x8.lsx)={vbb+1.66} v(xmac.xrow.x8.lsy)={vbb} v(xmac.xrow.x8.lsb)={vbb} v(xmac.xrow.x8.wsb)={vdd} v(xmac.xrow.x8.rsb)={vdd} v(xmac.xrow.x8.rdrv)=0
.nodeset v(xmac.xrow.x9.lsx)={vbb+1.66} v(xmac.xrow.x9.lsy)={vbb} v(xmac.xrow.x9.lsb)={vbb} v(xmac.xrow.x9.wsb)={vdd} v(xmac.xrow.x9.rsb)={vdd} v(xmac.xrow.x9.rdrv)=0
.nodeset v(xmac.xrow.x10.lsx)={vbb+1.66} v(xmac.xrow.x10.lsy)={vbb} v(xmac.xrow.x10.lsb)={vbb} v(xmac.xrow.x10.wsb)={vdd} v(xmac.xrow.x10.rsb)={vdd} v(xmac.xrow.x10.rdrv)=0
.nodeset v(xmac.xrow.x11.lsx)={vbb+1.66} v(xmac.xrow.x11.lsy)={vbb} v(xmac.xrow.x11.lsb)={vbb} v(xmac.xrow.x11.wsb)={vdd} v(xmac.xrow.x11.rsb)={vdd} v(xmac.xrow.x11.rdrv)=0
.nodeset v(xmac.xrow.x12.lsx)={vbb+1.66} v(xmac.xrow.x12.lsy)={vbb} v(xmac.xrow.x12.lsb)={vbb} v(xmac.xrow.x12.wsb)={vdd} v(xmac.xrow.x12.rsb)={vdd} v(xmac.xrow.x12.rdrv)=0
.nodeset v(xmac.xrow.x13.lsx)={vbb+1.66} v(xmac.xrow.x13.lsy)={vbb} v(xmac.xrow.x13.lsb)={vbb} v(xmac.xrow.x13.wsb)={vdd} v(xmac.xrow.x13.rsb)={vdd} v(xmac.xrow.x13.rdrv)=0
.nodeset v(xmac.xrow.x14.lsx)={vbb+1.66} v(xmac.xrow.x14.lsy)={vbb} v(xmac.xrow.x14.lsb)={vbb} v(xmac.xrow.x14.wsb)={vdd} v(xmac.xrow.x14.rsb)={vdd} v(xmac.xrow.x14.rdrv)=0
.nodeset v(xmac.xrow.x15.lsx)={vbb+1.66} v(xmac.xrow.x15.lsy)={vbb} v(xmac.xrow.x15.lsb)={vbb} v(xmac.xrow.x15.wsb)={vdd} v(xmac.xrow.x15.rsb)={vdd} v(xmac.xrow.x15.rdrv)=0
.nodeset v(xmac.xsen.d1)={vdd} v(xmac.xsen.d2)=0 v(xmac.xsen.d3)={vdd} v(xmac.xsen.d4)=0 v(xmac.xsen.saeb)={vdd} v(xmac.xsen.sae)=0 v(xmac.xsen.rphb)={vdd}

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vdd vdd18 vrds vbbs vrefs clk_s rst_s ce_s we_s a0_s a1_s a2_s a3_s d0_s d1_s d2_s d3_s d4_s d5_s d6_s d7_s d8_s d9_s d10_s d11_s d12_s d13_s d14_s d15_s
+ i(vdd) i(vdd18) i(vrds) i(vbbs) i(vrefs) i(vclks) i(vrsts) i(vces) i(vwes) i(va0s) i(va1s) i(va2s) i(va3s)
+ i(vd0s) i(vd1s) i(vd2s) i(vd3s) i(vd4s) i(vd5s) i(vd6s) i(vd7s) i(vd8s) i(vd9s) i(vd10s) i(vd11s) i(vd12s) i(vd13s) i(vd14s) i(vd15s)
let tstop = first + 32*cycle
tran 100p $&tstop 0 0.1n

* delivered power of each source, averaged over the 32 cycles
let p_vdd   = -v(vdd)*i(vdd)
let p_vdd18 = -v(vdd18)*i(vdd18)
let p_vrd   = -v(vrds)*i(vrds)
let p_vbb   = -v(vbbs)*i(vbbs)
let p_vref  = -v(vrefs)*i(vrefs)
let p_in    = -v(clk_s)*i(vclks) - v(rst_s)*i(vrsts) - v(ce_s)*i(vces) - v(we_s)*i(vwes)
let p_in    = p_in - v(a0_s)*i(va0s) - v(a1_s)*i(va1s) - v(a2_s)*i(va2s) - v(a3_s)*i(va3s)
let p_in    = p_in - v(d0_s)*i(vd0s)
let p_in    = p_in - v(d1_s)*i(vd1s)
let p_in    = p_in - v(d2_s)*i(vd2s)
let p_in    = p_in - v(d3_s)*i(vd3s)
let p_in    = p_in - v(d4_s)*i(vd4s)
let p_in    = p_in - v(d5_s)*i(vd5s)
let p_in    = p_in - v(d6_s)*i(vd6s)
let p_in    = p_in - v(d7_s)*i(vd7s)
let p_in    = p_in - v(d8_s)*i(vd8s)
let p_in    = p_in - v(d9_s)*i(vd9s)
let p_in    = p_in - v(d10_s)*i(vd10s)
let p_in    = p_in - v(d11_s)*i(vd11s)
let p_in    = p_in - v(d12_s)*i(vd12s)
let p_in    = p_in - v(d13_s)*i(vd13s)
let p_in    = p_in - v(d14_s)*i(vd14s)
let p_in    = p_in - v(d15_s)*i(vd15s)
let p_total = p_vdd + p_vdd18 + p_vrd + p_vbb + p_vref + p_in

meas tran vdd_w   avg p_vdd   from=$&first to=$&tstop
meas tran vdd18_w avg p_vdd18 from=$&first to=$&tstop
meas tran vrd_w   avg p_vrd   from=$&first to=$&tstop
meas tran vbb_w   avg p_vbb   from=$&first to=$&tstop
meas tran vref_w  avg p_vref  from=$&first to=$&tstop
meas tran in_w    avg p_in    from=$&first to=$&tstop
meas tran total_w avg p_total from=$&first to=$&tstop

let total_mw = total_w*1e3
let vdd_mw   = vdd_w*1e3
let vdd18_mw = vdd18_w*1e3
let vrd_mw   = vrd_w*1e3
let vbb_mw   = vbb_w*1e3
let vref_mw  = vref_w*1e3
let in_mw    = in_w*1e3
echo "total_mw = $&total_mw"
echo "vdd_mw = $&vdd_mw"
echo "vdd18_mw = $&vdd18_mw"
echo "vrd_mw = $&vrd_mw"
echo "vbb_mw = $&vbb_mw"
echo "vref_mw = $&vref_mw"
echo "inputs_mw = $&in_mw"
.endc
.end
