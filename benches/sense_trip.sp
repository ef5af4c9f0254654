HABIT sense trip point against the reference current
* ==============================================================================
* sense_trip.sp  trip point of the sense amplifier against I_ref/2
* ==============================================================================
* Column 0 holds zeros, and a bench current ramped slowly from zero is drawn
* from its bitline in place of a cell, while row 0 stays selected. The trip
* point is the clamp current of column 0 at the instant its sense node crosses
* the reference sense node, compared with half the reference clamp current at
* the same instant.

.include cells/habit_vpp.spice

.param one_level  = {vdd}
.param zero_level = 0.35
.param inject     = 40u
.param tramp      = 60n
.param tread      = 1n
.csparam vsup    = {vdd}
.csparam tstart  = {tread}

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
* Phases and address
* ------------------------------------------------------------------------------

VRPH  rphs  0  pwl(0 0 {tread} 0 {tread+100p} {vdd})
RRPH  rphs  rph  200
VWPH  wph   0  0
VA0   a0    0  0
VA1   a1    0  0
VA2   a2    0  0
VA3   a3    0  0

* ------------------------------------------------------------------------------
* Macro slice
* ------------------------------------------------------------------------------
* Zero-volt sources on three data bitlines and the reference bitline measure the
* current that each clamp takes from its column.

XVPP  vref trim0 trim1 trim2 vpp vdd18 vdd 0 habit_vpp

XDEC  a0 a1 a2 a3 rph wph
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ vdd 0 habit_decoder

XROW  rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vpp vbb vrd vdd 0 habit_rowdrv

XWD   0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblr
+ vrd vdd 0 habit_wdrv

XARR  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblr
+ rbl0a rbl1a rbl2a rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblra
+ vdd 0 habit_array

VM0   rbl0  rbl0a 0
IINJ  rbl0a 0     pwl(0 0 {tread+8n} 0 {tread+8n+tramp} {inject})
VM1   rbl1  rbl1a 0
VM2   rbl2  rbl2a 0
VMR   rblr  rblra 0

XSEN  rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblr
+ rph q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vrd vdd vdd18 0 habit_sense

* output loads
CQ0   q0 0 10f

* ------------------------------------------------------------------------------
* Operating-point hints
* ------------------------------------------------------------------------------
* Idle logic levels of the row drivers and the sense timing chain. Without them
* the operating point needs gmin stepping, which costs more than the transient.

.nodeset v(vpp)=1.36

* sparse LU of the array matrix: KLU factors it in a fraction of the default's time
.options klu
.nodeset v(xrow.x0.lsx)={vbb+1.66} v(xrow.x0.lsy)={vbb} v(xrow.x0.lsb)={vbb} v(xrow.x0.wsb)={vdd} v(xrow.x0.rsb)={vdd} v(xrow.x0.rdrv)=0
.nodeset v(xrow.x1.lsx)={vbb+1.66} v(xrow.x1.lsy)={vbb} v(xrow.x1.lsb)={vbb} v(xrow.x1.wsb)={vdd} v(xrow.x1.rsb)={vdd} v(xrow.x1.rdrv)=0
.nodeset v(xrow.x2.lsx)={vbb+1.66} v(xrow.x2.lsy)={vbb} v(xrow.x2.lsb)={vbb} v(xrow.x2.wsb)={vdd} v(xrow.x2.rsb)={vdd} v(xrow.x2.rdrv)=0
.nodeset v(xrow.x3.lsx)={vbb+1.66} v(xrow.x3.lsy)={vbb} v(xrow.x3.lsb)={vbb} v(xrow.x3.wsb)={vdd} v(xrow.x3.rsb)={vdd} v(xrow.x3.rdrv)=0
.nodeset v(xrow.x4.lsx)={vbb+1.66} v(xrow.x4.lsy)={vbb} v(xrow.x4.lsb)={vbb} v(xrow.x4.wsb)={vdd} v(xrow.x4.rsb)={vdd} v(xrow.x4.rdrv)=0
.nodeset v(xrow.x5.lsx)={vbb+1.66} v(xrow.x5.lsy)={vbb} v(xrow.x5.lsb)={vbb} v(xrow.x5.wsb)={vdd} v(xrow.x5.rsb)={vdd} v(xrow.x5.rdrv)=0
.nodeset v(xrow.x6.lsx)={vbb+1.66} v(xrow.x6.lsy)={vbb} v(xrow.x6.lsb)={vbb} v(xrow.x6.wsb)={vdd} v(xrow.x6.rsb)={vdd} v(xrow.x6.rdrv)=0
.nodeset v(xrow.x7.lsx)={vbb+1.66} v(xrow.x7.lsy)={vbb} v(xrow.x7.lsb)={vbb} v(xrow.x7.wsb)={vdd} v(xrow.x7.rsb)={vdd} v(xrow.x7.rdrv)=0
.nodeset v(xrow.x8.lsx)={vbb+1.66} v(xrow.x8.lsy)={vbb} v(xrow.x8.lsb)={vbb} v(xrow.x8.wsb)={vdd} v(xrow.x8.rsb)={vdd} v(xrow.x8.rdrv)=0
.nodeset v(xrow.x9.lsx)={vbb+1.66} v(xrow.x9.lsy)={vbb} v(xrow.x9.lsb)={vbb} v(xrow.x9.wsb)={vdd} v(xrow.x9.rsb)={vdd} v(xrow.x9.rdrv)=0
.nodeset v(xrow.x10.lsx)={vbb+1.66} v(xrow.x10.lsy)={vbb} v(xrow.x10.lsb)={vbb} v(xrow.x10.wsb)={vdd} v(xrow.x10.rsb)={vdd} v(xrow.x10.rdrv)=0
.nodeset v(xrow.x11.lsx)={vbb+1.66} v(xrow.x11.lsy)={vbb} v(xrow.x11.lsb)={vbb} v(xrow.x11.wsb)={vdd} v(xrow.x11.rsb)={vdd} v(xrow.x11.rdrv)=0
.nodeset v(xrow.x12.lsx)={vbb+1.66} v(xrow.x12.lsy)={vbb} v(xrow.x12.lsb)={vbb} v(xrow.x12.wsb)={vdd} v(xrow.x12.rsb)={vdd} v(xrow.x12.rdrv)=0
.nodeset v(xrow.x13.lsx)={vbb+1.66} v(xrow.x13.lsy)={vbb} v(xrow.x13.lsb)={vbb} v(xrow.x13.wsb)={vdd} v(xrow.x13.rsb)={vdd} v(xrow.x13.rdrv)=0
.nodeset v(xrow.x14.lsx)={vbb+1.66} v(xrow.x14.lsy)={vbb} v(xrow.x14.lsb)={vbb} v(xrow.x14.wsb)={vdd} v(xrow.x14.rsb)={vdd} v(xrow.x14.rdrv)=0
.nodeset v(xrow.x15.lsx)={vbb+1.66} v(xrow.x15.lsy)={vbb} v(xrow.x15.lsb)={vbb} v(xrow.x15.wsb)={vdd} v(xrow.x15.rsb)={vdd} v(xrow.x15.rdrv)=0
.nodeset v(xsen.d1)={vdd} v(xsen.d2)=0 v(xsen.d3)={vdd} v(xsen.d4)=0 v(xsen.saeb)={vdd} v(xsen.sae)=0 v(xsen.rphb)={vdd}

* ------------------------------------------------------------------------------
* Stored data
* ------------------------------------------------------------------------------

.ic v(q0)=0
.ic v(xsen.xs0.xla.qi)=0 v(xsen.xs0.xla.qb)={vdd}
.ic v(xarr.xr0.xc0.sn)={zero_level} v(xarr.xr0.xcr.sn)={one_level}
.ic v(xarr.xr1.xc0.sn)={zero_level} v(xarr.xr1.xcr.sn)={one_level}
.ic v(xarr.xr2.xc0.sn)={zero_level} v(xarr.xr2.xcr.sn)={one_level}
.ic v(xarr.xr3.xc0.sn)={zero_level} v(xarr.xr3.xcr.sn)={one_level}
.ic v(xarr.xr4.xc0.sn)={zero_level} v(xarr.xr4.xcr.sn)={one_level}
.ic v(xarr.xr5.xc0.sn)={zero_level} v(xarr.xr5.xcr.sn)={one_level}
.ic v(xarr.xr6.xc0.sn)={zero_level} v(xarr.xr6.xcr.sn)={one_level}
.ic v(xarr.xr7.xc0.sn)={zero_level} v(xarr.xr7.xcr.sn)={one_level}
.ic v(xarr.xr8.xc0.sn)={zero_level} v(xarr.xr8.xcr.sn)={one_level}
.ic v(xarr.xr9.xc0.sn)={zero_level} v(xarr.xr9.xcr.sn)={one_level}
.ic v(xarr.xr10.xc0.sn)={zero_level} v(xarr.xr10.xcr.sn)={one_level}
.ic v(xarr.xr11.xc0.sn)={zero_level} v(xarr.xr11.xcr.sn)={one_level}
.ic v(xarr.xr12.xc0.sn)={zero_level} v(xarr.xr12.xcr.sn)={one_level}
.ic v(xarr.xr13.xc0.sn)={zero_level} v(xarr.xr13.xcr.sn)={one_level}
.ic v(xarr.xr14.xc0.sn)={zero_level} v(xarr.xr14.xcr.sn)={one_level}
.ic v(xarr.xr15.xc0.sn)={zero_level} v(xarr.xr15.xcr.sn)={one_level}

* other columns hold zeros
.ic v(xarr.xr0.xc1.sn)={zero_level} v(xarr.xr0.xc2.sn)={zero_level} v(xarr.xr0.xc3.sn)={zero_level} v(xarr.xr0.xc4.sn)={zero_level} v(xarr.xr0.xc5.sn)={zero_level} v(xarr.xr0.xc6.sn)={zero_level} v(xarr.xr0.xc7.sn)={zero_level} v(xarr.xr0.xc8.sn)={zero_level}
.ic v(xarr.xr0.xc9.sn)={zero_level} v(xarr.xr0.xc10.sn)={zero_level} v(xarr.xr0.xc11.sn)={zero_level} v(xarr.xr0.xc12.sn)={zero_level} v(xarr.xr0.xc13.sn)={zero_level} v(xarr.xr0.xc14.sn)={zero_level} v(xarr.xr0.xc15.sn)={zero_level}
.ic v(xarr.xr1.xc1.sn)={zero_level} v(xarr.xr1.xc2.sn)={zero_level} v(xarr.xr1.xc3.sn)={zero_level} v(xarr.xr1.xc4.sn)={zero_level} v(xarr.xr1.xc5.sn)={zero_level} v(xarr.xr1.xc6.sn)={zero_level} v(xarr.xr1.xc7.sn)={zero_level} v(xarr.xr1.xc8.sn)={zero_level}
.ic v(xarr.xr1.xc9.sn)={zero_level} v(xarr.xr1.xc10.sn)={zero_level} v(xarr.xr1.xc11.sn)={zero_level} v(xarr.xr1.xc12.sn)={zero_level} v(xarr.xr1.xc13.sn)={zero_level} v(xarr.xr1.xc14.sn)={zero_level} v(xarr.xr1.xc15.sn)={zero_level}
.ic v(xarr.xr2.xc1.sn)={zero_level} v(xarr.xr2.xc2.sn)={zero_level} v(xarr.xr2.xc3.sn)={zero_level} v(xarr.xr2.xc4.sn)={zero_level} v(xarr.xr2.xc5.sn)={zero_level} v(xarr.xr2.xc6.sn)={zero_level} v(xarr.xr2.xc7.sn)={zero_level} v(xarr.xr2.xc8.sn)={zero_level}
.ic v(xarr.xr2.xc9.sn)={zero_level} v(xarr.xr2.xc10.sn)={zero_level} v(xarr.xr2.xc11.sn)={zero_level} v(xarr.xr2.xc12.sn)={zero_level} v(xarr.xr2.xc13.sn)={zero_level} v(xarr.xr2.xc14.sn)={zero_level} v(xarr.xr2.xc15.sn)={zero_level}
.ic v(xarr.xr3.xc1.sn)={zero_level} v(xarr.xr3.xc2.sn)={zero_level} v(xarr.xr3.xc3.sn)={zero_level} v(xarr.xr3.xc4.sn)={zero_level} v(xarr.xr3.xc5.sn)={zero_level} v(xarr.xr3.xc6.sn)={zero_level} v(xarr.xr3.xc7.sn)={zero_level} v(xarr.xr3.xc8.sn)={zero_level}
.ic v(xarr.xr3.xc9.sn)={zero_level} v(xarr.xr3.xc10.sn)={zero_level} v(xarr.xr3.xc11.sn)={zero_level} v(xarr.xr3.xc12.sn)={zero_level} v(xarr.xr3.xc13.sn)={zero_level} v(xarr.xr3.xc14.sn)={zero_level} v(xarr.xr3.xc15.sn)={zero_level}
.ic v(xarr.xr4.xc1.sn)={zero_level} v(xarr.xr4.xc2.sn)={zero_level} v(xarr.xr4.xc3.sn)={zero_level} v(xarr.xr4.xc4.sn)={zero_level} v(xarr.xr4.xc5.sn)={zero_level} v(xarr.xr4.xc6.sn)={zero_level} v(xarr.xr4.xc7.sn)={zero_level} v(xarr.xr4.xc8.sn)={zero_level}
.ic v(xarr.xr4.xc9.sn)={zero_level} v(xarr.xr4.xc10.sn)={zero_level} v(xarr.xr4.xc11.sn)={zero_level} v(xarr.xr4.xc12.sn)={zero_level} v(xarr.xr4.xc13.sn)={zero_level} v(xarr.xr4.xc14.sn)={zero_level} v(xarr.xr4.xc15.sn)={zero_level}
.ic v(xarr.xr5.xc1.sn)={zero_level} v(xarr.xr5.xc2.sn)={zero_level} v(xarr.xr5.xc3.sn)={zero_level} v(xarr.xr5.xc4.sn)={zero_level} v(xarr.xr5.xc5.sn)={zero_level} v(xarr.xr5.xc6.sn)={zero_level} v(xarr.xr5.xc7.sn)={zero_level} v(xarr.xr5.xc8.sn)={zero_level}
.ic v(xarr.xr5.xc9.sn)={zero_level} v(xarr.xr5.xc10.sn)={zero_level} v(xarr.xr5.xc11.sn)={zero_level} v(xarr.xr5.xc12.sn)={zero_level} v(xarr.xr5.xc13.sn)={zero_level} v(xarr.xr5.xc14.sn)={zero_level} v(xarr.xr5.xc15.sn)={zero_level}
.ic v(xarr.xr6.xc1.sn)={zero_level} v(xarr.xr6.xc2.sn)={zero_level} v(xarr.xr6.xc3.sn)={zero_level} v(xarr.xr6.xc4.sn)={zero_level} v(xarr.xr6.xc5.sn)={zero_level} v(xarr.xr6.xc6.sn)={zero_level} v(xarr.xr6.xc7.sn)={zero_level} v(xarr.xr6.xc8.sn)={zero_level}
.ic v(xarr.xr6.xc9.sn)={zero_level} v(xarr.xr6.xc10.sn)={zero_level} v(xarr.xr6.xc11.sn)={zero_level} v(xarr.xr6.xc12.sn)={zero_level} v(xarr.xr6.xc13.sn)={zero_level} v(xarr.xr6.xc14.sn)={zero_level} v(xarr.xr6.xc15.sn)={zero_level}
.ic v(xarr.xr7.xc1.sn)={zero_level} v(xarr.xr7.xc2.sn)={zero_level} v(xarr.xr7.xc3.sn)={zero_level} v(xarr.xr7.xc4.sn)={zero_level} v(xarr.xr7.xc5.sn)={zero_level} v(xarr.xr7.xc6.sn)={zero_level} v(xarr.xr7.xc7.sn)={zero_level} v(xarr.xr7.xc8.sn)={zero_level}
.ic v(xarr.xr7.xc9.sn)={zero_level} v(xarr.xr7.xc10.sn)={zero_level} v(xarr.xr7.xc11.sn)={zero_level} v(xarr.xr7.xc12.sn)={zero_level} v(xarr.xr7.xc13.sn)={zero_level} v(xarr.xr7.xc14.sn)={zero_level} v(xarr.xr7.xc15.sn)={zero_level}
.ic v(xarr.xr8.xc1.sn)={zero_level} v(xarr.xr8.xc2.sn)={zero_level} v(xarr.xr8.xc3.sn)={zero_level} v(xarr.xr8.xc4.sn)={zero_level} v(xarr.xr8.xc5.sn)={zero_level} v(xarr.xr8.xc6.sn)={zero_level} v(xarr.xr8.xc7.sn)={zero_level} v(xarr.xr8.xc8.sn)={zero_level}
.ic v(xarr.xr8.xc9.sn)={zero_level} v(xarr.xr8.xc10.sn)={zero_level} v(xarr.xr8.xc11.sn)={zero_level} v(xarr.xr8.xc12.sn)={zero_level} v(xarr.xr8.xc13.sn)={zero_level} v(xarr.xr8.xc14.sn)={zero_level} v(xarr.xr8.xc15.sn)={zero_level}
.ic v(xarr.xr9.xc1.sn)={zero_level} v(xarr.xr9.xc2.sn)={zero_level} v(xarr.xr9.xc3.sn)={zero_level} v(xarr.xr9.xc4.sn)={zero_level} v(xarr.xr9.xc5.sn)={zero_level} v(xarr.xr9.xc6.sn)={zero_level} v(xarr.xr9.xc7.sn)={zero_level} v(xarr.xr9.xc8.sn)={zero_level}
.ic v(xarr.xr9.xc9.sn)={zero_level} v(xarr.xr9.xc10.sn)={zero_level} v(xarr.xr9.xc11.sn)={zero_level} v(xarr.xr9.xc12.sn)={zero_level} v(xarr.xr9.xc13.sn)={zero_level} v(xarr.xr9.xc14.sn)={zero_level} v(xarr.xr9.xc15.sn)={zero_level}
.ic v(xarr.xr10.xc1.sn)={zero_level} v(xarr.xr10.xc2.sn)={zero_level} v(xarr.xr10.xc3.sn)={zero_level} v(xarr.xr10.xc4.sn)={zero_level} v(xarr.xr10.xc5.sn)={zero_level} v(xarr.xr10.xc6.sn)={zero_level} v(xarr.xr10.xc7.sn)={zero_level} v(xarr.xr10.xc8.sn)={zero_level}
.ic v(xarr.xr10.xc9.sn)={zero_level} v(xarr.xr10.xc10.sn)={zero_level} v(xarr.xr10.xc11.sn)={zero_level} v(xarr.xr10.xc12.sn)={zero_level} v(xarr.xr10.xc13.sn)={zero_level} v(xarr.xr10.xc14.sn)={zero_level} v(xarr.xr10.xc15.sn)={zero_level}
.ic v(xarr.xr11.xc1.sn)={zero_level} v(xarr.xr11.xc2.sn)={zero_level} v(xarr.xr11.xc3.sn)={zero_level} v(xarr.xr11.xc4.sn)={zero_level} v(xarr.xr11.xc5.sn)={zero_level} v(xarr.xr11.xc6.sn)={zero_level} v(xarr.xr11.xc7.sn)={zero_level} v(xarr.xr11.xc8.sn)={zero_level}
.ic v(xarr.xr11.xc9.sn)={zero_level} v(xarr.xr11.xc10.sn)={zero_level} v(xarr.xr11.xc11.sn)={zero_level} v(xarr.xr11.xc12.sn)={zero_level} v(xarr.xr11.xc13.sn)={zero_level} v(xarr.xr11.xc14.sn)={zero_level} v(xarr.xr11.xc15.sn)={zero_level}
.ic v(xarr.xr12.xc1.sn)={zero_level} v(xarr.xr12.xc2.sn)={zero_level} v(xarr.xr12.xc3.sn)={zero_level} v(xarr.xr12.xc4.sn)={zero_level} v(xarr.xr12.xc5.sn)={zero_level} v(xarr.xr12.xc6.sn)={zero_level} v(xarr.xr12.xc7.sn)={zero_level} v(xarr.xr12.xc8.sn)={zero_level}
.ic v(xarr.xr12.xc9.sn)={zero_level} v(xarr.xr12.xc10.sn)={zero_level} v(xarr.xr12.xc11.sn)={zero_level} v(xarr.xr12.xc12.sn)={zero_level} v(xarr.xr12.xc13.sn)={zero_level} v(xarr.xr12.xc14.sn)={zero_level} v(xarr.xr12.xc15.sn)={zero_level}
.ic v(xarr.xr13.xc1.sn)={zero_level} v(xarr.xr13.xc2.sn)={zero_level} v(xarr.xr13.xc3.sn)={zero_level} v(xarr.xr13.xc4.sn)={zero_level} v(xarr.xr13.xc5.sn)={zero_level} v(xarr.xr13.xc6.sn)={zero_level} v(xarr.xr13.xc7.sn)={zero_level} v(xarr.xr13.xc8.sn)={zero_level}
.ic v(xarr.xr13.xc9.sn)={zero_level} v(xarr.xr13.xc10.sn)={zero_level} v(xarr.xr13.xc11.sn)={zero_level} v(xarr.xr13.xc12.sn)={zero_level} v(xarr.xr13.xc13.sn)={zero_level} v(xarr.xr13.xc14.sn)={zero_level} v(xarr.xr13.xc15.sn)={zero_level}
.ic v(xarr.xr14.xc1.sn)={zero_level} v(xarr.xr14.xc2.sn)={zero_level} v(xarr.xr14.xc3.sn)={zero_level} v(xarr.xr14.xc4.sn)={zero_level} v(xarr.xr14.xc5.sn)={zero_level} v(xarr.xr14.xc6.sn)={zero_level} v(xarr.xr14.xc7.sn)={zero_level} v(xarr.xr14.xc8.sn)={zero_level}
.ic v(xarr.xr14.xc9.sn)={zero_level} v(xarr.xr14.xc10.sn)={zero_level} v(xarr.xr14.xc11.sn)={zero_level} v(xarr.xr14.xc12.sn)={zero_level} v(xarr.xr14.xc13.sn)={zero_level} v(xarr.xr14.xc14.sn)={zero_level} v(xarr.xr14.xc15.sn)={zero_level}
.ic v(xarr.xr15.xc1.sn)={zero_level} v(xarr.xr15.xc2.sn)={zero_level} v(xarr.xr15.xc3.sn)={zero_level} v(xarr.xr15.xc4.sn)={zero_level} v(xarr.xr15.xc5.sn)={zero_level} v(xarr.xr15.xc6.sn)={zero_level} v(xarr.xr15.xc7.sn)={zero_level} v(xarr.xr15.xc8.sn)={zero_level}
.ic v(xarr.xr15.xc9.sn)={zero_level} v(xarr.xr15.xc10.sn)={zero_level} v(xarr.xr15.xc11.sn)={zero_level} v(xarr.xr15.xc12.sn)={zero_level} v(xarr.xr15.xc13.sn)={zero_level} v(xarr.xr15.xc14.sn)={zero_level} v(xarr.xr15.xc15.sn)={zero_level}

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(xsen.xs0.sd) v(xsen.sr) i(vm0) i(vmr)
let tstop = tstart + 8e-9 + 61e-9
tran 100p $&tstop

let tramp0 = tstart + 8e-9
meas tran tcross  when v(xsen.xs0.sd)=v(xsen.sr) td=$&tramp0 cross=1
meas tran isensed find i(vm0) at=tcross
meas tran iref    find i(vmr) at=tcross

let trip_ratio     = isensed/(iref/2)
let trip_error_pct = abs(trip_ratio - 1)*100
let trip_ua        = isensed*1e6
let iref_ua        = iref*1e6
echo "trip_ua = $&trip_ua"
echo "reference_ua = $&iref_ua"
echo "trip_ratio = $&trip_ratio"
echo "trip_error_pct = $&trip_error_pct"
.endc
.end
