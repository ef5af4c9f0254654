HABIT checkerboard held for 20 us with the clock stopped
* ==============================================================================
* hold.sp  checkerboard read back after a 20 us stopped clock
* ==============================================================================
* Cycles 0 to 15 write a checkerboard. The clock then stays low for 20 us, with
* the write drivers released and every bitline parked at VRD, and cycles 16 to
* 31 read every row. The trim code is the middle code 4 until the trim
* procedure picks one.

.include cells/habit_vpp.spice
.include cells/habit_macro.spice
.include build/stimulus/hold.inc

.csparam vsup   = {vdd}
.csparam first  = {first_edge}
.csparam cycle  = {period}
.csparam stop   = {stop_time}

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
* Every cell starts opposite to the value written to it, and every reference
* cell starts at zero, so a write that does not happen shows.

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

* a logic-level check, so the tolerance of the analog benches is not needed;
* the 1 ns step limit keeps the 20 us hold affordable, and the pacing source of
* the inputs puts a time point at least every 0.1 ns into the reads after it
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
* Run and compare
* ------------------------------------------------------------------------------

.control
set num_threads=1
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vpp
let tstop = first + 32*cycle + stop
tran 250p $&tstop 0 1n

let errors  = 0
let checked = 0
foreach n 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let tsample = first + $n*cycle + stop + 9.5e-9
  let row     = $n - 16*floor($n/16)
  let inverse = 0
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let qbit = 0.5*vsup
    meas tran qbit find v(q$c) at=$&tsample
    let x       = row + $c + inverse
    let expect  = x - 2*floor(x/2)
    let wrong   = (expect gt 0.5)*(qbit lt 0.8*vsup) + (expect lt 0.5)*(qbit gt 0.2*vsup)
    let errors  = errors + wrong
    let checked = checked + 1
  end
end

echo "errors = $&errors"
echo "bits_checked = $&checked"
.endc
.end
