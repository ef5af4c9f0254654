HABIT overstress in the idle, write and read states
* ==============================================================================
* soa.sp  Overstress count of the whole macro at DC states
* ==============================================================================

.include cells/habit_vpp.spice
.include cells/habit_macro.spice

* The kit's model libraries set SWSOA to 0, and this line follows them. Every
* model evaluation then prints its exceedances, Newton iterations included, so
* the deck marks the settled part of each state for habit.soa.
.param SWSOA = 1

.param vpp_target = {1.20 + 7*0.04}

.csparam vdd_level = {vdd}
.csparam vrd_level = {vrd}
.csparam vbb_level = {vbb}
.csparam vpp_level = {vpp_target}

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

* evaluation counter
* XTICK is overstressed on purpose and is no part of the macro. It prints one
* Vgs line at every model evaluation, so habit.soa can tell a settled exceedance
* from a Newton iterate that shows up in only one or two evaluations. Minimum
* size, as it only has to print.
XTICK 0 vdd18 0 0 sg13_lv_nmos w=0.15u l=0.13u

* trim code 7, the highest VPP
VTRIM trim_s 0 {vdd}
RT0   trim_s trim0 200
RT1   trim_s trim1 200
RT2   trim_s trim2 200

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Reset until 5 ns, then idle with the clock low. The write of ones to row 5 has
* its clock held high from 20 ns to 60 ns, and the read of row 5 from 70 ns on.

VCLKS clk_s 0 pwl(0 0 19.95n 0 20.05n {vdd} 59.95n {vdd} 60.05n 0 69.95n 0 70.05n {vdd})
RCLK  clk_s clk 50
VRSTS rst_s 0 pwl(0 0 5n 0 5.1n {vdd})
RRST  rst_s rst_n 200
VCES  ce_s  0 pwl(0 0 14n 0 14.1n {vdd})
RCE   ce_s  ce 200
VWES  we_s  0 pwl(0 {vdd} 61n {vdd} 61.1n 0)
RWE   we_s  we 200

* row 5
VHIGH high_s 0 {vdd}
RA0   high_s a0 200
RA1   0      a1 200
RA2   high_s a2 200
RA3   0      a3 200

* data word of ones, the worst case for the write PMOS
RD0   high_s d0 200
RD1   high_s d1 200
RD2   high_s d2 200
RD3   high_s d3 200
RD4   high_s d4 200
RD5   high_s d5 200
RD6   high_s d6 200
RD7   high_s d7 200
RD8   high_s d8 200
RD9   high_s d9 200
RD10  high_s d10 200
RD11  high_s d11 200
RD12  high_s d12 200
RD13  high_s d13 200
RD14  high_s d14 200
RD15  high_s d15 200

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

XMAC  clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ trim0 trim1 trim2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vpp vref vrd vbb vdd vdd18 0 habit_macro

* output loads
CQ0   q0  0 10f
CQ1   q1  0 10f
CQ2   q2  0 10f
CQ3   q3  0 10f
CQ4   q4  0 10f
CQ5   q5  0 10f
CQ6   q6  0 10f
CQ7   q7  0 10f
CQ8   q8  0 10f
CQ9   q9  0 10f
CQ10  q10 0 10f
CQ11  q11 0 10f
CQ12  q12 0 10f
CQ13  q13 0 10f
CQ14  q14 0 10f
CQ15  q15 0 10f

.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
.ic v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0

* ------------------------------------------------------------------------------
* Initial array contents
* ------------------------------------------------------------------------------
* Checkerboard with ones at VDD and zeros at ground, the extremes a storage node
* can hold; every reference cell holds a one.

.ic v(xmac.xarr.xr0.xc0.sn)={vdd} v(xmac.xarr.xr0.xc1.sn)=0 v(xmac.xarr.xr0.xc2.sn)={vdd} v(xmac.xarr.xr0.xc3.sn)=0 v(xmac.xarr.xr0.xc4.sn)={vdd} v(xmac.xarr.xr0.xc5.sn)=0
.ic v(xmac.xarr.xr0.xc6.sn)={vdd} v(xmac.xarr.xr0.xc7.sn)=0 v(xmac.xarr.xr0.xc8.sn)={vdd} v(xmac.xarr.xr0.xc9.sn)=0 v(xmac.xarr.xr0.xc10.sn)={vdd} v(xmac.xarr.xr0.xc11.sn)=0
.ic v(xmac.xarr.xr0.xc12.sn)={vdd} v(xmac.xarr.xr0.xc13.sn)=0 v(xmac.xarr.xr0.xc14.sn)={vdd} v(xmac.xarr.xr0.xc15.sn)=0 v(xmac.xarr.xr0.xcr.sn)={vdd}
.ic v(xmac.xarr.xr1.xc0.sn)=0 v(xmac.xarr.xr1.xc1.sn)={vdd} v(xmac.xarr.xr1.xc2.sn)=0 v(xmac.xarr.xr1.xc3.sn)={vdd} v(xmac.xarr.xr1.xc4.sn)=0 v(xmac.xarr.xr1.xc5.sn)={vdd}
.ic v(xmac.xarr.xr1.xc6.sn)=0 v(xmac.xarr.xr1.xc7.sn)={vdd} v(xmac.xarr.xr1.xc8.sn)=0 v(xmac.xarr.xr1.xc9.sn)={vdd} v(xmac.xarr.xr1.xc10.sn)=0 v(xmac.xarr.xr1.xc11.sn)={vdd}
.ic v(xmac.xarr.xr1.xc12.sn)=0 v(xmac.xarr.xr1.xc13.sn)={vdd} v(xmac.xarr.xr1.xc14.sn)=0 v(xmac.xarr.xr1.xc15.sn)={vdd} v(xmac.xarr.xr1.xcr.sn)={vdd}
.ic v(xmac.xarr.xr2.xc0.sn)={vdd} v(xmac.xarr.xr2.xc1.sn)=0 v(xmac.xarr.xr2.xc2.sn)={vdd} v(xmac.xarr.xr2.xc3.sn)=0 v(xmac.xarr.xr2.xc4.sn)={vdd} v(xmac.xarr.xr2.xc5.sn)=0
.ic v(xmac.xarr.xr2.xc6.sn)={vdd} v(xmac.xarr.xr2.xc7.sn)=0 v(xmac.xarr.xr2.xc8.sn)={vdd} v(xmac.xarr.xr2.xc9.sn)=0 v(xmac.xarr.xr2.xc10.sn)={vdd} v(xmac.xarr.xr2.xc11.sn)=0
.ic v(xmac.xarr.xr2.xc12.sn)={vdd} v(xmac.xarr.xr2.xc13.sn)=0 v(xmac.xarr.xr2.xc14.sn)={vdd} v(xmac.xarr.xr2.xc15.sn)=0 v(xmac.xarr.xr2.xcr.sn)={vdd}
.ic v(xmac.xarr.xr3.xc0.sn)=0 v(xmac.xarr.xr3.xc1.sn)={vdd} v(xmac.xarr.xr3.xc2.sn)=0 v(xmac.xarr.xr3.xc3.sn)={vdd} v(xmac.xarr.xr3.xc4.sn)=0 v(xmac.xarr.xr3.xc5.sn)={vdd}
.ic v(xmac.xarr.xr3.xc6.sn)=0 v(xmac.xarr.xr3.xc7.sn)={vdd} v(xmac.xarr.xr3.xc8.sn)=0 v(xmac.xarr.xr3.xc9.sn)={vdd} v(xmac.xarr.xr3.xc10.sn)=0 v(xmac.xarr.xr3.xc11.sn)={vdd}
.ic v(xmac.xarr.xr3.xc12.sn)=0 v(xmac.xarr.xr3.xc13.sn)={vdd} v(xmac.xarr.xr3.xc14.sn)=0 v(xmac.xarr.xr3.xc15.sn)={vdd} v(xmac.xarr.xr3.xcr.sn)={vdd}
.ic v(xmac.xarr.xr4.xc0.sn)={vdd} v(xmac.xarr.xr4.xc1.sn)=0 v(xmac.xarr.xr4.xc2.sn)={vdd} v(xmac.xarr.xr4.xc3.sn)=0 v(xmac.xarr.xr4.xc4.sn)={vdd} v(xmac.xarr.xr4.xc5.sn)=0
.ic v(xmac.xarr.xr4.xc6.sn)={vdd} v(xmac.xarr.xr4.xc7.sn)=0 v(xmac.xarr.xr4.xc8.sn)={vdd} v(xmac.xarr.xr4.xc9.sn)=0 v(xmac.xarr.xr4.xc10.sn)={vdd} v(xmac.xarr.xr4.xc11.sn)=0
.ic v(xmac.xarr.xr4.xc12.sn)={vdd} v(xmac.xarr.xr4.xc13.sn)=0 v(xmac.xarr.xr4.xc14.sn)={vdd} v(xmac.xarr.xr4.xc15.sn)=0 v(xmac.xarr.xr4.xcr.sn)={vdd}
.ic v(xmac.xarr.xr5.xc0.sn)=0 v(xmac.xarr.xr5.xc1.sn)={vdd} v(xmac.xarr.xr5.xc2.sn)=0 v(xmac.xarr.xr5.xc3.sn)={vdd} v(xmac.xarr.xr5.xc4.sn)=0 v(xmac.xarr.xr5.xc5.sn)={vdd}
.ic v(xmac.xarr.xr5.xc6.sn)=0 v(xmac.xarr.xr5.xc7.sn)={vdd} v(xmac.xarr.xr5.xc8.sn)=0 v(xmac.xarr.xr5.xc9.sn)={vdd} v(xmac.xarr.xr5.xc10.sn)=0 v(xmac.xarr.xr5.xc11.sn)={vdd}
.ic v(xmac.xarr.xr5.xc12.sn)=0 v(xmac.xarr.xr5.xc13.sn)={vdd} v(xmac.xarr.xr5.xc14.sn)=0 v(xmac.xarr.xr5.xc15.sn)={vdd} v(xmac.xarr.xr5.xcr.sn)={vdd}
.ic v(xmac.xarr.xr6.xc0.sn)={vdd} v(xmac.xarr.xr6.xc1.sn)=0 v(xmac.xarr.xr6.xc2.sn)={vdd} v(xmac.xarr.xr6.xc3.sn)=0 v(xmac.xarr.xr6.xc4.sn)={vdd} v(xmac.xarr.xr6.xc5.sn)=0
.ic v(xmac.xarr.xr6.xc6.sn)={vdd} v(xmac.xarr.xr6.xc7.sn)=0 v(xmac.xarr.xr6.xc8.sn)={vdd} v(xmac.xarr.xr6.xc9.sn)=0 v(xmac.xarr.xr6.xc10.sn)={vdd} v(xmac.xarr.xr6.xc11.sn)=0
.ic v(xmac.xarr.xr6.xc12.sn)={vdd} v(xmac.xarr.xr6.xc13.sn)=0 v(xmac.xarr.xr6.xc14.sn)={vdd} v(xmac.xarr.xr6.xc15.sn)=0 v(xmac.xarr.xr6.xcr.sn)={vdd}
.ic v(xmac.xarr.xr7.xc0.sn)=0 v(xmac.xarr.xr7.xc1.sn)={vdd} v(xmac.xarr.xr7.xc2.sn)=0 v(xmac.xarr.xr7.xc3.sn)={vdd} v(xmac.xarr.xr7.xc4.sn)=0 v(xmac.xarr.xr7.xc5.sn)={vdd}
.ic v(xmac.xarr.xr7.xc6.sn)=0 v(xmac.xarr.xr7.xc7.sn)={vdd} v(xmac.xarr.xr7.xc8.sn)=0 v(xmac.xarr.xr7.xc9.sn)={vdd} v(xmac.xarr.xr7.xc10.sn)=0 v(xmac.xarr.xr7.xc11.sn)={vdd}
.ic v(xmac.xarr.xr7.xc12.sn)=0 v(xmac.xarr.xr7.xc13.sn)={vdd} v(xmac.xarr.xr7.xc14.sn)=0 v(xmac.xarr.xr7.xc15.sn)={vdd} v(xmac.xarr.xr7.xcr.sn)={vdd}
.ic v(xmac.xarr.xr8.xc0.sn)={vdd} v(xmac.xarr.xr8.xc1.sn)=0 v(xmac.xarr.xr8.xc2.sn)={vdd} v(xmac.xarr.xr8.xc3.sn)=0 v(xmac.xarr.xr8.xc4.sn)={vdd} v(xmac.xarr.xr8.xc5.sn)=0
.ic v(xmac.xarr.xr8.xc6.sn)={vdd} v(xmac.xarr.xr8.xc7.sn)=0 v(xmac.xarr.xr8.xc8.sn)={vdd} v(xmac.xarr.xr8.xc9.sn)=0 v(xmac.xarr.xr8.xc10.sn)={vdd} v(xmac.xarr.xr8.xc11.sn)=0
.ic v(xmac.xarr.xr8.xc12.sn)={vdd} v(xmac.xarr.xr8.xc13.sn)=0 v(xmac.xarr.xr8.xc14.sn)={vdd} v(xmac.xarr.xr8.xc15.sn)=0 v(xmac.xarr.xr8.xcr.sn)={vdd}
.ic v(xmac.xarr.xr9.xc0.sn)=0 v(xmac.xarr.xr9.xc1.sn)={vdd} v(xmac.xarr.xr9.xc2.sn)=0 v(xmac.xarr.xr9.xc3.sn)={vdd} v(xmac.xarr.xr9.xc4.sn)=0 v(xmac.xarr.xr9.xc5.sn)={vdd}
.ic v(xmac.xarr.xr9.xc6.sn)=0 v(xmac.xarr.xr9.xc7.sn)={vdd} v(xmac.xarr.xr9.xc8.sn)=0 v(xmac.xarr.xr9.xc9.sn)={vdd} v(xmac.xarr.xr9.xc10.sn)=0 v(xmac.xarr.xr9.xc11.sn)={vdd}
.ic v(xmac.xarr.xr9.xc12.sn)=0 v(xmac.xarr.xr9.xc13.sn)={vdd} v(xmac.xarr.xr9.xc14.sn)=0 v(xmac.xarr.xr9.xc15.sn)={vdd} v(xmac.xarr.xr9.xcr.sn)={vdd}
.ic v(xmac.xarr.xr10.xc0.sn)={vdd} v(xmac.xarr.xr10.xc1.sn)=0 v(xmac.xarr.xr10.xc2.sn)={vdd} v(xmac.xarr.xr10.xc3.sn)=0 v(xmac.xarr.xr10.xc4.sn)={vdd} v(xmac.xarr.xr10.xc5.sn)=0
.ic v(xmac.xarr.xr10.xc6.sn)={vdd} v(xmac.xarr.xr10.xc7.sn)=0 v(xmac.xarr.xr10.xc8.sn)={vdd} v(xmac.xarr.xr10.xc9.sn)=0 v(xmac.xarr.xr10.xc10.sn)={vdd} v(xmac.xarr.xr10.xc11.sn)=0
.ic v(xmac.xarr.xr10.xc12.sn)={vdd} v(xmac.xarr.xr10.xc13.sn)=0 v(xmac.xarr.xr10.xc14.sn)={vdd} v(xmac.xarr.xr10.xc15.sn)=0 v(xmac.xarr.xr10.xcr.sn)={vdd}
.ic v(xmac.xarr.xr11.xc0.sn)=0 v(xmac.xarr.xr11.xc1.sn)={vdd} v(xmac.xarr.xr11.xc2.sn)=0 v(xmac.xarr.xr11.xc3.sn)={vdd} v(xmac.xarr.xr11.xc4.sn)=0 v(xmac.xarr.xr11.xc5.sn)={vdd}
.ic v(xmac.xarr.xr11.xc6.sn)=0 v(xmac.xarr.xr11.xc7.sn)={vdd} v(xmac.xarr.xr11.xc8.sn)=0 v(xmac.xarr.xr11.xc9.sn)={vdd} v(xmac.xarr.xr11.xc10.sn)=0 v(xmac.xarr.xr11.xc11.sn)={vdd}
.ic v(xmac.xarr.xr11.xc12.sn)=0 v(xmac.xarr.xr11.xc13.sn)={vdd} v(xmac.xarr.xr11.xc14.sn)=0 v(xmac.xarr.xr11.xc15.sn)={vdd} v(xmac.xarr.xr11.xcr.sn)={vdd}
.ic v(xmac.xarr.xr12.xc0.sn)={vdd} v(xmac.xarr.xr12.xc1.sn)=0 v(xmac.xarr.xr12.xc2.sn)={vdd} v(xmac.xarr.xr12.xc3.sn)=0 v(xmac.xarr.xr12.xc4.sn)={vdd} v(xmac.xarr.xr12.xc5.sn)=0
.ic v(xmac.xarr.xr12.xc6.sn)={vdd} v(xmac.xarr.xr12.xc7.sn)=0 v(xmac.xarr.xr12.xc8.sn)={vdd} v(xmac.xarr.xr12.xc9.sn)=0 v(xmac.xarr.xr12.xc10.sn)={vdd} v(xmac.xarr.xr12.xc11.sn)=0
.ic v(xmac.xarr.xr12.xc12.sn)={vdd} v(xmac.xarr.xr12.xc13.sn)=0 v(xmac.xarr.xr12.xc14.sn)={vdd} v(xmac.xarr.xr12.xc15.sn)=0 v(xmac.xarr.xr12.xcr.sn)={vdd}
.ic v(xmac.xarr.xr13.xc0.sn)=0 v(xmac.xarr.xr13.xc1.sn)={vdd} v(xmac.xarr.xr13.xc2.sn)=0 v(xmac.xarr.xr13.xc3.sn)={vdd} v(xmac.xarr.xr13.xc4.sn)=0 v(xmac.xarr.xr13.xc5.sn)={vdd}
.ic v(xmac.xarr.xr13.xc6.sn)=0 v(xmac.xarr.xr13.xc7.sn)={vdd} v(xmac.xarr.xr13.xc8.sn)=0 v(xmac.xarr.xr13.xc9.sn)={vdd} v(xmac.xarr.xr13.xc10.sn)=0 v(xmac.xarr.xr13.xc11.sn)={vdd}
.ic v(xmac.xarr.xr13.xc12.sn)=0 v(xmac.xarr.xr13.xc13.sn)={vdd} v(xmac.xarr.xr13.xc14.sn)=0 v(xmac.xarr.xr13.xc15.sn)={vdd} v(xmac.xarr.xr13.xcr.sn)={vdd}
.ic v(xmac.xarr.xr14.xc0.sn)={vdd} v(xmac.xarr.xr14.xc1.sn)=0 v(xmac.xarr.xr14.xc2.sn)={vdd} v(xmac.xarr.xr14.xc3.sn)=0 v(xmac.xarr.xr14.xc4.sn)={vdd} v(xmac.xarr.xr14.xc5.sn)=0
.ic v(xmac.xarr.xr14.xc6.sn)={vdd} v(xmac.xarr.xr14.xc7.sn)=0 v(xmac.xarr.xr14.xc8.sn)={vdd} v(xmac.xarr.xr14.xc9.sn)=0 v(xmac.xarr.xr14.xc10.sn)={vdd} v(xmac.xarr.xr14.xc11.sn)=0
.ic v(xmac.xarr.xr14.xc12.sn)={vdd} v(xmac.xarr.xr14.xc13.sn)=0 v(xmac.xarr.xr14.xc14.sn)={vdd} v(xmac.xarr.xr14.xc15.sn)=0 v(xmac.xarr.xr14.xcr.sn)={vdd}
.ic v(xmac.xarr.xr15.xc0.sn)=0 v(xmac.xarr.xr15.xc1.sn)={vdd} v(xmac.xarr.xr15.xc2.sn)=0 v(xmac.xarr.xr15.xc3.sn)={vdd} v(xmac.xarr.xr15.xc4.sn)=0 v(xmac.xarr.xr15.xc5.sn)={vdd}
.ic v(xmac.xarr.xr15.xc6.sn)=0 v(xmac.xarr.xr15.xc7.sn)={vdd} v(xmac.xarr.xr15.xc8.sn)=0 v(xmac.xarr.xr15.xc9.sn)={vdd} v(xmac.xarr.xr15.xc10.sn)=0 v(xmac.xarr.xr15.xc11.sn)={vdd}
.ic v(xmac.xarr.xr15.xc12.sn)=0 v(xmac.xarr.xr15.xc13.sn)={vdd} v(xmac.xarr.xr15.xc14.sn)=0 v(xmac.xarr.xr15.xc15.sn)={vdd} v(xmac.xarr.xr15.xcr.sn)={vdd}

* ------------------------------------------------------------------------------
* Operating-point hints
* ------------------------------------------------------------------------------
* Idle levels of the row drivers, the sense timing chain and VPP at code 7

.nodeset v(vpp)={vpp_target}
.nodeset v(xmac.xrow.x0.lsx)={vpp_target} v(xmac.xrow.x0.lsy)={vbb} v(xmac.xrow.x0.lsb)={vbb} v(xmac.xrow.x0.wsb)={vdd} v(xmac.xrow.x0.rsb)={vdd} v(xmac.xrow.x0.rdrv)=0
.nodeset v(xmac.xrow.x1.lsx)={vpp_target} v(xmac.xrow.x1.lsy)={vbb} v(xmac.xrow.x1.lsb)={vbb} v(xmac.xrow.x1.wsb)={vdd} v(xmac.xrow.x1.rsb)={vdd} v(xmac.xrow.x1.rdrv)=0
.nodeset v(xmac.xrow.x2.lsx)={vpp_target} v(xmac.xrow.x2.lsy)={vbb} v(xmac.xrow.x2.lsb)={vbb} v(xmac.xrow.x2.wsb)={vdd} v(xmac.xrow.x2.rsb)={vdd} v(xmac.xrow.x2.rdrv)=0
.nodeset v(xmac.xrow.x3.lsx)={vpp_target} v(xmac.xrow.x3.lsy)={vbb} v(xmac.xrow.x3.lsb)={vbb} v(xmac.xrow.x3.wsb)={vdd} v(xmac.xrow.x3.rsb)={vdd} v(xmac.xrow.x3.rdrv)=0
.nodeset v(xmac.xrow.x4.lsx)={vpp_target} v(xmac.xrow.x4.lsy)={vbb} v(xmac.xrow.x4.lsb)={vbb} v(xmac.xrow.x4.wsb)={vdd} v(xmac.xrow.x4.rsb)={vdd} v(xmac.xrow.x4.rdrv)=0
.nodeset v(xmac.xrow.x5.lsx)={vpp_target} v(xmac.xrow.x5.lsy)={vbb} v(xmac.xrow.x5.lsb)={vbb} v(xmac.xrow.x5.wsb)={vdd} v(xmac.xrow.x5.rsb)={vdd} v(xmac.xrow.x5.rdrv)=0
.nodeset v(xmac.xrow.x6.lsx)={vpp_target} v(xmac.xrow.x6.lsy)={vbb} v(xmac.xrow.x6.lsb)={vbb} v(xmac.xrow.x6.wsb)={vdd} v(xmac.xrow.x6.rsb)={vdd} v(xmac.xrow.x6.rdrv)=0
.nodeset v(xmac.xrow.x7.lsx)={vpp_target} v(xmac.xrow.x7.lsy)={vbb} v(xmac.xrow.x7.lsb)={vbb} v(xmac.xrow.x7.wsb)={vdd} v(xmac.xrow.x7.rsb)={vdd} v(xmac.xrow.x7.rdrv)=0
.nodeset v(xmac.xrow.x8.lsx)={vpp_target} v(xmac.xrow.x8.lsy)={vbb} v(xmac.xrow.x8.lsb)={vbb} v(xmac.xrow.x8.wsb)={vdd} v(xmac.xrow.x8.rsb)={vdd} v(xmac.xrow.x8.rdrv)=0
.nodeset v(xmac.xrow.x9.lsx)={vpp_target} v(xmac.xrow.x9.lsy)={vbb} v(xmac.xrow.x9.lsb)={vbb} v(xmac.xrow.x9.wsb)={vdd} v(xmac.xrow.x9.rsb)={vdd} v(xmac.xrow.x9.rdrv)=0
.nodeset v(xmac.xrow.x10.lsx)={vpp_target} v(xmac.xrow.x10.lsy)={vbb} v(xmac.xrow.x10.lsb)={vbb} v(xmac.xrow.x10.wsb)={vdd} v(xmac.xrow.x10.rsb)={vdd} v(xmac.xrow.x10.rdrv)=0
.nodeset v(xmac.xrow.x11.lsx)={vpp_target} v(xmac.xrow.x11.lsy)={vbb} v(xmac.xrow.x11.lsb)={vbb} v(xmac.xrow.x11.wsb)={vdd} v(xmac.xrow.x11.rsb)={vdd} v(xmac.xrow.x11.rdrv)=0
.nodeset v(xmac.xrow.x12.lsx)={vpp_target} v(xmac.xrow.x12.lsy)={vbb} v(xmac.xrow.x12.lsb)={vbb} v(xmac.xrow.x12.wsb)={vdd} v(xmac.xrow.x12.rsb)={vdd} v(xmac.xrow.x12.rdrv)=0
.nodeset v(xmac.xrow.x13.lsx)={vpp_target} v(xmac.xrow.x13.lsy)={vbb} v(xmac.xrow.x13.lsb)={vbb} v(xmac.xrow.x13.wsb)={vdd} v(xmac.xrow.x13.rsb)={vdd} v(xmac.xrow.x13.rdrv)=0
.nodeset v(xmac.xrow.x14.lsx)={vpp_target} v(xmac.xrow.x14.lsy)={vbb} v(xmac.xrow.x14.lsb)={vbb} v(xmac.xrow.x14.wsb)={vdd} v(xmac.xrow.x14.rsb)={vdd} v(xmac.xrow.x14.rdrv)=0
.nodeset v(xmac.xrow.x15.lsx)={vpp_target} v(xmac.xrow.x15.lsy)={vbb} v(xmac.xrow.x15.lsb)={vbb} v(xmac.xrow.x15.wsb)={vdd} v(xmac.xrow.x15.rsb)={vdd} v(xmac.xrow.x15.rdrv)=0
.nodeset v(xmac.xsen.d1)={vdd} v(xmac.xsen.d2)=0 v(xmac.xsen.d3)={vdd} v(xmac.xsen.d4)=0 v(xmac.xsen.saeb)={vdd} v(xmac.xsen.sae)=0 v(xmac.xsen.rphb)={vdd}

* sparse LU of the array matrix
.options klu

* ------------------------------------------------------------------------------
* States
* ------------------------------------------------------------------------------
* The transient pauses at both ends of three 2 ns windows: idle 5 ns after the
* reset, write and read 30 ns after their clock edge. The markers are echoed
* during the pauses, so the starting operating point and every edge fall outside
* them. The first evaluations after each resume stray from the state and are
* left to habit.soa.

.control
set num_threads=1
save vpp xmac.wwl5 xmac.rwl5 xmac.wbl0

stop when time = 10n
stop when time = 12n
stop when time = 50n
stop when time = 52n
stop when time = 100n
tran 0.2n 102n

echo "soa_begin state=idle"
resume
echo "soa_end state=idle"
resume
echo "soa_begin state=write"
resume
echo "soa_end state=write"
resume
echo "soa_begin state=read"
resume
echo "soa_end state=read"

* levels of each state
meas tran idle_vpp_v   avg v(vpp)        from=10n  to=12n
meas tran idle_wwl_v   avg v(xmac.wwl5)  from=10n  to=12n
meas tran idle_rwl_v   avg v(xmac.rwl5)  from=10n  to=12n
meas tran write_wwl_v  avg v(xmac.wwl5)  from=50n  to=52n
meas tran write_wbl_v  avg v(xmac.wbl0)  from=50n  to=52n
meas tran read_rwl_v   avg v(xmac.rwl5)  from=100n to=102n
meas tran read_wwl_v   avg v(xmac.wwl5)  from=100n to=102n

* habit.soa counts a state only with its line below
if abs(idle_vpp_v - vpp_level) lt 0.045 & abs(idle_wwl_v - idle_vpp_v) lt 0.02 & abs(idle_rwl_v - vrd_level) lt 0.02
  echo "soa_reached state=idle"
end
if abs(write_wwl_v - vbb_level) lt 0.02 & abs(write_wbl_v - vdd_level) lt 0.02
  echo "soa_reached state=write"
end
if abs(read_rwl_v) lt 0.05 & abs(read_wwl_v - idle_vpp_v) lt 0.02
  echo "soa_reached state=read"
end
.endc
.end
