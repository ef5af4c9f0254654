HABIT one cell of each data value after a 20 us hold
* ==============================================================================
* hold_cell.sp  both data values after a 20 us hold
* ==============================================================================
* Row 0 is written with a one in column 0 and a zero in column 1; every other
* cell holds a one. The write drivers then hold each of the two bitlines at the
* opposite value for the whole hold, as writes to other rows would, and the
* reference bitline at VDD. Row 0 is read at the end.

.include cells/habit_vpp.spice

.param one_level  = {vdd}
.param thold      = 20u
.param tread      = {thold + 12n}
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
* Write, hold and read
* ------------------------------------------------------------------------------

VA0   a0    0  0
VA1   a1    0  0
VA2   a2    0  0
VA3   a3    0  0
VWPH  wphs  0  pwl(0 0 2n 0 2.1n {vdd} 6.5n {vdd} 6.6n 0)
RWPH  wphs  wph  200
VDEN  dens  0  pwl(0 0 1n 0 1.1n {vdd} {thold+8n} {vdd} {thold+8.1n} 0)
RDEN  dens  den  200
VD0   d0s   0  pwl(0 {vdd} 8n {vdd} 8.1n 0)
RD0   d0s   d0   200
VD1   d1s   0  pwl(0 0 8n 0 8.1n {vdd})
RD1   d1s   d1   200
VRPH  rphs  0  pwl(0 0 {tread} 0 {tread+100p} {vdd} {tread+5n} {vdd} {tread+5.1n} 0)
RRPH  rphs  rph  200

* ------------------------------------------------------------------------------
* Macro slice
* ------------------------------------------------------------------------------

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

XWD   d0 d1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd den
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblr
+ vrd vdd 0 habit_wdrv

XARR  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblr
+ rbl0a rbl1a rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblra
+ vdd 0 habit_array

VM0   rbl0  rbl0a 0
VM1   rbl1  rbl1a 0
VMR   rblr  rblra 0

XSEN  rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblr
+ rph q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vrd vdd vdd18 0 habit_sense

CQ0   q0 0 10f
CQ1   q1 0 10f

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
* Row 0 starts opposite to what is written, so a write that does not happen
* shows. Outputs start opposite to the value expected.

.ic v(q0)=0 v(q1)={vdd}
.ic v(xsen.xs0.xla.qi)=0 v(xsen.xs0.xla.qb)={vdd} v(xsen.xs1.xla.qi)={vdd} v(xsen.xs1.xla.qb)=0
.ic v(xarr.xr0.xc0.sn)=0.35 v(xarr.xr0.xc1.sn)={one_level}
.ic v(xarr.xr0.xc2.sn)={one_level} v(xarr.xr0.xc3.sn)={one_level} v(xarr.xr0.xc4.sn)={one_level} v(xarr.xr0.xc5.sn)={one_level} v(xarr.xr0.xc6.sn)={one_level} v(xarr.xr0.xc7.sn)={one_level}
.ic v(xarr.xr0.xc8.sn)={one_level} v(xarr.xr0.xc9.sn)={one_level} v(xarr.xr0.xc10.sn)={one_level} v(xarr.xr0.xc11.sn)={one_level} v(xarr.xr0.xc12.sn)={one_level} v(xarr.xr0.xc13.sn)={one_level}
.ic v(xarr.xr0.xc14.sn)={one_level} v(xarr.xr0.xc15.sn)={one_level} v(xarr.xr0.xcr.sn)={one_level}
.ic v(xarr.xr1.xc0.sn)={one_level} v(xarr.xr1.xc1.sn)={one_level} v(xarr.xr1.xc2.sn)={one_level} v(xarr.xr1.xc3.sn)={one_level} v(xarr.xr1.xc4.sn)={one_level} v(xarr.xr1.xc5.sn)={one_level}
.ic v(xarr.xr1.xc6.sn)={one_level} v(xarr.xr1.xc7.sn)={one_level} v(xarr.xr1.xc8.sn)={one_level} v(xarr.xr1.xc9.sn)={one_level} v(xarr.xr1.xc10.sn)={one_level} v(xarr.xr1.xc11.sn)={one_level}
.ic v(xarr.xr1.xc12.sn)={one_level} v(xarr.xr1.xc13.sn)={one_level} v(xarr.xr1.xc14.sn)={one_level} v(xarr.xr1.xc15.sn)={one_level} v(xarr.xr1.xcr.sn)={one_level}
.ic v(xarr.xr2.xc0.sn)={one_level} v(xarr.xr2.xc1.sn)={one_level} v(xarr.xr2.xc2.sn)={one_level} v(xarr.xr2.xc3.sn)={one_level} v(xarr.xr2.xc4.sn)={one_level} v(xarr.xr2.xc5.sn)={one_level}
.ic v(xarr.xr2.xc6.sn)={one_level} v(xarr.xr2.xc7.sn)={one_level} v(xarr.xr2.xc8.sn)={one_level} v(xarr.xr2.xc9.sn)={one_level} v(xarr.xr2.xc10.sn)={one_level} v(xarr.xr2.xc11.sn)={one_level}
.ic v(xarr.xr2.xc12.sn)={one_level} v(xarr.xr2.xc13.sn)={one_level} v(xarr.xr2.xc14.sn)={one_level} v(xarr.xr2.xc15.sn)={one_level} v(xarr.xr2.xcr.sn)={one_level}
.ic v(xarr.xr3.xc0.sn)={one_level} v(xarr.xr3.xc1.sn)={one_level} v(xarr.xr3.xc2.sn)={one_level} v(xarr.xr3.xc3.sn)={one_level} v(xarr.xr3.xc4.sn)={one_level} v(xarr.xr3.xc5.sn)={one_level}
.ic v(xarr.xr3.xc6.sn)={one_level} v(xarr.xr3.xc7.sn)={one_level} v(xarr.xr3.xc8.sn)={one_level} v(xarr.xr3.xc9.sn)={one_level} v(xarr.xr3.xc10.sn)={one_level} v(xarr.xr3.xc11.sn)={one_level}
.ic v(xarr.xr3.xc12.sn)={one_level} v(xarr.xr3.xc13.sn)={one_level} v(xarr.xr3.xc14.sn)={one_level} v(xarr.xr3.xc15.sn)={one_level} v(xarr.xr3.xcr.sn)={one_level}
.ic v(xarr.xr4.xc0.sn)={one_level} v(xarr.xr4.xc1.sn)={one_level} v(xarr.xr4.xc2.sn)={one_level} v(xarr.xr4.xc3.sn)={one_level} v(xarr.xr4.xc4.sn)={one_level} v(xarr.xr4.xc5.sn)={one_level}
.ic v(xarr.xr4.xc6.sn)={one_level} v(xarr.xr4.xc7.sn)={one_level} v(xarr.xr4.xc8.sn)={one_level} v(xarr.xr4.xc9.sn)={one_level} v(xarr.xr4.xc10.sn)={one_level} v(xarr.xr4.xc11.sn)={one_level}
.ic v(xarr.xr4.xc12.sn)={one_level} v(xarr.xr4.xc13.sn)={one_level} v(xarr.xr4.xc14.sn)={one_level} v(xarr.xr4.xc15.sn)={one_level} v(xarr.xr4.xcr.sn)={one_level}
.ic v(xarr.xr5.xc0.sn)={one_level} v(xarr.xr5.xc1.sn)={one_level} v(xarr.xr5.xc2.sn)={one_level} v(xarr.xr5.xc3.sn)={one_level} v(xarr.xr5.xc4.sn)={one_level} v(xarr.xr5.xc5.sn)={one_level}
.ic v(xarr.xr5.xc6.sn)={one_level} v(xarr.xr5.xc7.sn)={one_level} v(xarr.xr5.xc8.sn)={one_level} v(xarr.xr5.xc9.sn)={one_level} v(xarr.xr5.xc10.sn)={one_level} v(xarr.xr5.xc11.sn)={one_level}
.ic v(xarr.xr5.xc12.sn)={one_level} v(xarr.xr5.xc13.sn)={one_level} v(xarr.xr5.xc14.sn)={one_level} v(xarr.xr5.xc15.sn)={one_level} v(xarr.xr5.xcr.sn)={one_level}
.ic v(xarr.xr6.xc0.sn)={one_level} v(xarr.xr6.xc1.sn)={one_level} v(xarr.xr6.xc2.sn)={one_level} v(xarr.xr6.xc3.sn)={one_level} v(xarr.xr6.xc4.sn)={one_level} v(xarr.xr6.xc5.sn)={one_level}
.ic v(xarr.xr6.xc6.sn)={one_level} v(xarr.xr6.xc7.sn)={one_level} v(xarr.xr6.xc8.sn)={one_level} v(xarr.xr6.xc9.sn)={one_level} v(xarr.xr6.xc10.sn)={one_level} v(xarr.xr6.xc11.sn)={one_level}
.ic v(xarr.xr6.xc12.sn)={one_level} v(xarr.xr6.xc13.sn)={one_level} v(xarr.xr6.xc14.sn)={one_level} v(xarr.xr6.xc15.sn)={one_level} v(xarr.xr6.xcr.sn)={one_level}
.ic v(xarr.xr7.xc0.sn)={one_level} v(xarr.xr7.xc1.sn)={one_level} v(xarr.xr7.xc2.sn)={one_level} v(xarr.xr7.xc3.sn)={one_level} v(xarr.xr7.xc4.sn)={one_level} v(xarr.xr7.xc5.sn)={one_level}
.ic v(xarr.xr7.xc6.sn)={one_level} v(xarr.xr7.xc7.sn)={one_level} v(xarr.xr7.xc8.sn)={one_level} v(xarr.xr7.xc9.sn)={one_level} v(xarr.xr7.xc10.sn)={one_level} v(xarr.xr7.xc11.sn)={one_level}
.ic v(xarr.xr7.xc12.sn)={one_level} v(xarr.xr7.xc13.sn)={one_level} v(xarr.xr7.xc14.sn)={one_level} v(xarr.xr7.xc15.sn)={one_level} v(xarr.xr7.xcr.sn)={one_level}
.ic v(xarr.xr8.xc0.sn)={one_level} v(xarr.xr8.xc1.sn)={one_level} v(xarr.xr8.xc2.sn)={one_level} v(xarr.xr8.xc3.sn)={one_level} v(xarr.xr8.xc4.sn)={one_level} v(xarr.xr8.xc5.sn)={one_level}
.ic v(xarr.xr8.xc6.sn)={one_level} v(xarr.xr8.xc7.sn)={one_level} v(xarr.xr8.xc8.sn)={one_level} v(xarr.xr8.xc9.sn)={one_level} v(xarr.xr8.xc10.sn)={one_level} v(xarr.xr8.xc11.sn)={one_level}
.ic v(xarr.xr8.xc12.sn)={one_level} v(xarr.xr8.xc13.sn)={one_level} v(xarr.xr8.xc14.sn)={one_level} v(xarr.xr8.xc15.sn)={one_level} v(xarr.xr8.xcr.sn)={one_level}
.ic v(xarr.xr9.xc0.sn)={one_level} v(xarr.xr9.xc1.sn)={one_level} v(xarr.xr9.xc2.sn)={one_level} v(xarr.xr9.xc3.sn)={one_level} v(xarr.xr9.xc4.sn)={one_level} v(xarr.xr9.xc5.sn)={one_level}
.ic v(xarr.xr9.xc6.sn)={one_level} v(xarr.xr9.xc7.sn)={one_level} v(xarr.xr9.xc8.sn)={one_level} v(xarr.xr9.xc9.sn)={one_level} v(xarr.xr9.xc10.sn)={one_level} v(xarr.xr9.xc11.sn)={one_level}
.ic v(xarr.xr9.xc12.sn)={one_level} v(xarr.xr9.xc13.sn)={one_level} v(xarr.xr9.xc14.sn)={one_level} v(xarr.xr9.xc15.sn)={one_level} v(xarr.xr9.xcr.sn)={one_level}
.ic v(xarr.xr10.xc0.sn)={one_level} v(xarr.xr10.xc1.sn)={one_level} v(xarr.xr10.xc2.sn)={one_level} v(xarr.xr10.xc3.sn)={one_level} v(xarr.xr10.xc4.sn)={one_level} v(xarr.xr10.xc5.sn)={one_level}
.ic v(xarr.xr10.xc6.sn)={one_level} v(xarr.xr10.xc7.sn)={one_level} v(xarr.xr10.xc8.sn)={one_level} v(xarr.xr10.xc9.sn)={one_level} v(xarr.xr10.xc10.sn)={one_level} v(xarr.xr10.xc11.sn)={one_level}
.ic v(xarr.xr10.xc12.sn)={one_level} v(xarr.xr10.xc13.sn)={one_level} v(xarr.xr10.xc14.sn)={one_level} v(xarr.xr10.xc15.sn)={one_level} v(xarr.xr10.xcr.sn)={one_level}
.ic v(xarr.xr11.xc0.sn)={one_level} v(xarr.xr11.xc1.sn)={one_level} v(xarr.xr11.xc2.sn)={one_level} v(xarr.xr11.xc3.sn)={one_level} v(xarr.xr11.xc4.sn)={one_level} v(xarr.xr11.xc5.sn)={one_level}
.ic v(xarr.xr11.xc6.sn)={one_level} v(xarr.xr11.xc7.sn)={one_level} v(xarr.xr11.xc8.sn)={one_level} v(xarr.xr11.xc9.sn)={one_level} v(xarr.xr11.xc10.sn)={one_level} v(xarr.xr11.xc11.sn)={one_level}
.ic v(xarr.xr11.xc12.sn)={one_level} v(xarr.xr11.xc13.sn)={one_level} v(xarr.xr11.xc14.sn)={one_level} v(xarr.xr11.xc15.sn)={one_level} v(xarr.xr11.xcr.sn)={one_level}
.ic v(xarr.xr12.xc0.sn)={one_level} v(xarr.xr12.xc1.sn)={one_level} v(xarr.xr12.xc2.sn)={one_level} v(xarr.xr12.xc3.sn)={one_level} v(xarr.xr12.xc4.sn)={one_level} v(xarr.xr12.xc5.sn)={one_level}
.ic v(xarr.xr12.xc6.sn)={one_level} v(xarr.xr12.xc7.sn)={one_level} v(xarr.xr12.xc8.sn)={one_level} v(xarr.xr12.xc9.sn)={one_level} v(xarr.xr12.xc10.sn)={one_level} v(xarr.xr12.xc11.sn)={one_level}
.ic v(xarr.xr12.xc12.sn)={one_level} v(xarr.xr12.xc13.sn)={one_level} v(xarr.xr12.xc14.sn)={one_level} v(xarr.xr12.xc15.sn)={one_level} v(xarr.xr12.xcr.sn)={one_level}
.ic v(xarr.xr13.xc0.sn)={one_level} v(xarr.xr13.xc1.sn)={one_level} v(xarr.xr13.xc2.sn)={one_level} v(xarr.xr13.xc3.sn)={one_level} v(xarr.xr13.xc4.sn)={one_level} v(xarr.xr13.xc5.sn)={one_level}
.ic v(xarr.xr13.xc6.sn)={one_level} v(xarr.xr13.xc7.sn)={one_level} v(xarr.xr13.xc8.sn)={one_level} v(xarr.xr13.xc9.sn)={one_level} v(xarr.xr13.xc10.sn)={one_level} v(xarr.xr13.xc11.sn)={one_level}
.ic v(xarr.xr13.xc12.sn)={one_level} v(xarr.xr13.xc13.sn)={one_level} v(xarr.xr13.xc14.sn)={one_level} v(xarr.xr13.xc15.sn)={one_level} v(xarr.xr13.xcr.sn)={one_level}
.ic v(xarr.xr14.xc0.sn)={one_level} v(xarr.xr14.xc1.sn)={one_level} v(xarr.xr14.xc2.sn)={one_level} v(xarr.xr14.xc3.sn)={one_level} v(xarr.xr14.xc4.sn)={one_level} v(xarr.xr14.xc5.sn)={one_level}
.ic v(xarr.xr14.xc6.sn)={one_level} v(xarr.xr14.xc7.sn)={one_level} v(xarr.xr14.xc8.sn)={one_level} v(xarr.xr14.xc9.sn)={one_level} v(xarr.xr14.xc10.sn)={one_level} v(xarr.xr14.xc11.sn)={one_level}
.ic v(xarr.xr14.xc12.sn)={one_level} v(xarr.xr14.xc13.sn)={one_level} v(xarr.xr14.xc14.sn)={one_level} v(xarr.xr14.xc15.sn)={one_level} v(xarr.xr14.xcr.sn)={one_level}
.ic v(xarr.xr15.xc0.sn)={one_level} v(xarr.xr15.xc1.sn)={one_level} v(xarr.xr15.xc2.sn)={one_level} v(xarr.xr15.xc3.sn)={one_level} v(xarr.xr15.xc4.sn)={one_level} v(xarr.xr15.xc5.sn)={one_level}
.ic v(xarr.xr15.xc6.sn)={one_level} v(xarr.xr15.xc7.sn)={one_level} v(xarr.xr15.xc8.sn)={one_level} v(xarr.xr15.xc9.sn)={one_level} v(xarr.xr15.xc10.sn)={one_level} v(xarr.xr15.xc11.sn)={one_level}
.ic v(xarr.xr15.xc12.sn)={one_level} v(xarr.xr15.xc13.sn)={one_level} v(xarr.xr15.xc14.sn)={one_level} v(xarr.xr15.xc15.sn)={one_level} v(xarr.xr15.xcr.sn)={one_level}

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

.control
set num_threads=1
let vhalf = 0.5*vsup
let tdone = tstart + 4.9e-9
let tstop = tstart + 6e-9
save v(q0) v(q1) v(xsen.sae) i(vm0) i(vm1) i(vmr) v(xarr.xr0.xc0.sn) v(xarr.xr0.xc1.sn) v(xarr.xr0.xcr.sn)
tran 1n $&tstop 0 20n

meas tran sn_one_written  find v(xarr.xr0.xc0.sn) at=10e-9
meas tran sn_zero_written find v(xarr.xr0.xc1.sn) at=10e-9
meas tran sn_one_held     find v(xarr.xr0.xc0.sn) at=$&tstart
meas tran sn_zero_held    find v(xarr.xr0.xc1.sn) at=$&tstart
meas tran sn_ref_held     find v(xarr.xr0.xcr.sn) at=$&tstart

meas tran ione  find i(vm0) when v(xsen.sae)=$&vhalf rise=1
meas tran izero find i(vm1) when v(xsen.sae)=$&vhalf rise=1
meas tran iref  find i(vmr) when v(xsen.sae)=$&vhalf rise=1
meas tran q0_end find v(q0) at=$&tdone
meas tran q1_end find v(q1) at=$&tdone

let trip      = iref/2
let margin_ua = min(ione - trip, trip - izero)*1e6
let errors    = (q0_end lt 0.8*vsup) + (q1_end gt 0.2*vsup)
let one_loss_mv  = (sn_one_written - sn_one_held)*1e3
let zero_rise_mv = (sn_zero_held - sn_zero_written)*1e3
let ref_loss_mv  = (sn_one_written - sn_ref_held)*1e3

echo "errors = $&errors"
echo "margin_ua = $&margin_ua"
echo "one_loss_mv = $&one_loss_mv"
echo "zero_rise_mv = $&zero_rise_mv"
echo "reference_loss_mv = $&ref_loss_mv"
.endc
.end
