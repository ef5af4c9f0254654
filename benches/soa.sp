HABIT overstress in the idle, write and read states
* ==============================================================================
* soa.sp  Overstress count of the whole macro at DC states
* ==============================================================================

.include cells/habit_vpp.spice
.include cells/habit_sense.spice
.include cells/habit_wdrv.spice
.include cells/habit_rowdrv.spice
.include cells/habit_macro.spice
.include build/state/soa_state.inc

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

* ------------------------------------------------------------------------------
* Numerics
* ------------------------------------------------------------------------------
* Checkerboard with ones at VDD and zeros at ground, the extremes a storage node
* can hold, every reference cell holding a one, and VPP at code 7 (state
* include).

.options klu reltol=1e-3 trtol=1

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
