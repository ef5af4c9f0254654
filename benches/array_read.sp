HABIT array read currents of one row at the clamped bitline level
* ==============================================================================
* array_read.sp  read currents of one row of the array
* ==============================================================================
* Row 0 holds ones in the odd columns and the reference cell, zeros in the even
* columns. Its RWL falls from VRD to ground while every other RWL stays at VRD.
* Each RBL is held near VRD by the bench through 100 ohm, as a clamp would, and
* a 0 V source in series reads its current.

.param vpp        = 1.36
.param one_level  = {vdd}
.param zero_level = 0.35
.param rclamp     = 100
.csparam tmeas    = 4n

* ------------------------------------------------------------------------------
* Supplies and bench levels
* ------------------------------------------------------------------------------
* VPP is the regulator level at the middle trim code.

VDD   vdd   0  {vdd}
VRDS  vrds  0  {vrd}
RVRD  vrds  vrd  2
VPPS  vpps  0  {vpp}
RVPP  vpps  vpp  2

* ------------------------------------------------------------------------------
* Word lines
* ------------------------------------------------------------------------------
* Write word lines park at VPP and write bitlines at VRD, as the idle drivers
* hold them. The read word line of row 0 falls through 60 ohm, the row
* driver's pull-down.

RWW0  vpp wwl0  200
RWW1  vpp wwl1  200
RWW2  vpp wwl2  200
RWW3  vpp wwl3  200
RWW4  vpp wwl4  200
RWW5  vpp wwl5  200
RWW6  vpp wwl6  200
RWW7  vpp wwl7  200
RWW8  vpp wwl8  200
RWW9  vpp wwl9  200
RWW10 vpp wwl10 200
RWW11 vpp wwl11 200
RWW12 vpp wwl12 200
RWW13 vpp wwl13 200
RWW14 vpp wwl14 200
RWW15 vpp wwl15 200

VRW0  rwls  0  pwl(0 {vrd} 1n {vrd} 1.1n 0)
RRW0  rwls  rwl0  60
RRW1  vrd rwl1  100
RRW2  vrd rwl2  100
RRW3  vrd rwl3  100
RRW4  vrd rwl4  100
RRW5  vrd rwl5  100
RRW6  vrd rwl6  100
RRW7  vrd rwl7  100
RRW8  vrd rwl8  100
RRW9  vrd rwl9  100
RRW10 vrd rwl10 100
RRW11 vrd rwl11 100
RRW12 vrd rwl12 100
RRW13 vrd rwl13 100
RRW14 vrd rwl14 100
RRW15 vrd rwl15 100

* ------------------------------------------------------------------------------
* Bitlines
* ------------------------------------------------------------------------------

RWB0  vrd wbl0  2k
RWB1  vrd wbl1  2k
RWB2  vrd wbl2  2k
RWB3  vrd wbl3  2k
RWB4  vrd wbl4  2k
RWB5  vrd wbl5  2k
RWB6  vrd wbl6  2k
RWB7  vrd wbl7  2k
RWB8  vrd wbl8  2k
RWB9  vrd wbl9  2k
RWB10 vrd wbl10 2k
RWB11 vrd wbl11 2k
RWB12 vrd wbl12 2k
RWB13 vrd wbl13 2k
RWB14 vrd wbl14 2k
RWB15 vrd wbl15 2k
RWBR  vrd wblr  2k

RRB0  vrd rbl0c  {rclamp}
RRB1  vrd rbl1c  {rclamp}
RRB2  vrd rbl2c  {rclamp}
RRB3  vrd rbl3c  {rclamp}
RRB4  vrd rbl4c  {rclamp}
RRB5  vrd rbl5c  {rclamp}
RRB6  vrd rbl6c  {rclamp}
RRB7  vrd rbl7c  {rclamp}
RRB8  vrd rbl8c  {rclamp}
RRB9  vrd rbl9c  {rclamp}
RRB10 vrd rbl10c {rclamp}
RRB11 vrd rbl11c {rclamp}
RRB12 vrd rbl12c {rclamp}
RRB13 vrd rbl13c {rclamp}
RRB14 vrd rbl14c {rclamp}
RRB15 vrd rbl15c {rclamp}
RRBR  vrd rblrc  {rclamp}

VM0   rbl0c  rbl0  0
VM1   rbl1c  rbl1  0
VM2   rbl2c  rbl2  0
VM3   rbl3c  rbl3  0
VM4   rbl4c  rbl4  0
VM5   rbl5c  rbl5  0
VM6   rbl6c  rbl6  0
VM7   rbl7c  rbl7  0
VM8   rbl8c  rbl8  0
VM9   rbl9c  rbl9  0
VM10  rbl10c rbl10 0
VM11  rbl11c rbl11 0
VM12  rbl12c rbl12 0
VM13  rbl13c rbl13 0
VM14  rbl14c rbl14 0
VM15  rbl15c rbl15 0
VMR   rblrc  rblr  0

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

XARR  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblr
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblr
+ vdd 0 habit_array

* stored data: row 0 alternates, every other cell holds a zero, so that each
* bitline carries the current of its row 0 cell alone. Every storage node is
* set, because one left to the write device's leakage lets the extracted array
* lose its operating point at ss_cold, and with it these levels.
.ic v(xarr.xr0.xc0.sn)={zero_level}  v(xarr.xr0.xc1.sn)={one_level}
+   v(xarr.xr0.xc2.sn)={zero_level}  v(xarr.xr0.xc3.sn)={one_level}
+   v(xarr.xr0.xc4.sn)={zero_level}  v(xarr.xr0.xc5.sn)={one_level}
+   v(xarr.xr0.xc6.sn)={zero_level}  v(xarr.xr0.xc7.sn)={one_level}
+   v(xarr.xr0.xc8.sn)={zero_level}  v(xarr.xr0.xc9.sn)={one_level}
+   v(xarr.xr0.xc10.sn)={zero_level} v(xarr.xr0.xc11.sn)={one_level}
+   v(xarr.xr0.xc12.sn)={zero_level} v(xarr.xr0.xc13.sn)={one_level}
+   v(xarr.xr0.xc14.sn)={zero_level} v(xarr.xr0.xc15.sn)={one_level}
+   v(xarr.xr0.xcr.sn)={one_level}
.ic v(xarr.xr1.xc0.sn)={zero_level} v(xarr.xr1.xc1.sn)={zero_level} v(xarr.xr1.xc2.sn)={zero_level}
+   v(xarr.xr1.xc3.sn)={zero_level} v(xarr.xr1.xc4.sn)={zero_level} v(xarr.xr1.xc5.sn)={zero_level}
+   v(xarr.xr1.xc6.sn)={zero_level} v(xarr.xr1.xc7.sn)={zero_level} v(xarr.xr1.xc8.sn)={zero_level}
+   v(xarr.xr1.xc9.sn)={zero_level} v(xarr.xr1.xc10.sn)={zero_level} v(xarr.xr1.xc11.sn)={zero_level}
+   v(xarr.xr1.xc12.sn)={zero_level} v(xarr.xr1.xc13.sn)={zero_level} v(xarr.xr1.xc14.sn)={zero_level}
+   v(xarr.xr1.xc15.sn)={zero_level} v(xarr.xr1.xcr.sn)={zero_level}
.ic v(xarr.xr2.xc0.sn)={zero_level} v(xarr.xr2.xc1.sn)={zero_level} v(xarr.xr2.xc2.sn)={zero_level}
+   v(xarr.xr2.xc3.sn)={zero_level} v(xarr.xr2.xc4.sn)={zero_level} v(xarr.xr2.xc5.sn)={zero_level}
+   v(xarr.xr2.xc6.sn)={zero_level} v(xarr.xr2.xc7.sn)={zero_level} v(xarr.xr2.xc8.sn)={zero_level}
+   v(xarr.xr2.xc9.sn)={zero_level} v(xarr.xr2.xc10.sn)={zero_level} v(xarr.xr2.xc11.sn)={zero_level}
+   v(xarr.xr2.xc12.sn)={zero_level} v(xarr.xr2.xc13.sn)={zero_level} v(xarr.xr2.xc14.sn)={zero_level}
+   v(xarr.xr2.xc15.sn)={zero_level} v(xarr.xr2.xcr.sn)={zero_level}
.ic v(xarr.xr3.xc0.sn)={zero_level} v(xarr.xr3.xc1.sn)={zero_level} v(xarr.xr3.xc2.sn)={zero_level}
+   v(xarr.xr3.xc3.sn)={zero_level} v(xarr.xr3.xc4.sn)={zero_level} v(xarr.xr3.xc5.sn)={zero_level}
+   v(xarr.xr3.xc6.sn)={zero_level} v(xarr.xr3.xc7.sn)={zero_level} v(xarr.xr3.xc8.sn)={zero_level}
+   v(xarr.xr3.xc9.sn)={zero_level} v(xarr.xr3.xc10.sn)={zero_level} v(xarr.xr3.xc11.sn)={zero_level}
+   v(xarr.xr3.xc12.sn)={zero_level} v(xarr.xr3.xc13.sn)={zero_level} v(xarr.xr3.xc14.sn)={zero_level}
+   v(xarr.xr3.xc15.sn)={zero_level} v(xarr.xr3.xcr.sn)={zero_level}
.ic v(xarr.xr4.xc0.sn)={zero_level} v(xarr.xr4.xc1.sn)={zero_level} v(xarr.xr4.xc2.sn)={zero_level}
+   v(xarr.xr4.xc3.sn)={zero_level} v(xarr.xr4.xc4.sn)={zero_level} v(xarr.xr4.xc5.sn)={zero_level}
+   v(xarr.xr4.xc6.sn)={zero_level} v(xarr.xr4.xc7.sn)={zero_level} v(xarr.xr4.xc8.sn)={zero_level}
+   v(xarr.xr4.xc9.sn)={zero_level} v(xarr.xr4.xc10.sn)={zero_level} v(xarr.xr4.xc11.sn)={zero_level}
+   v(xarr.xr4.xc12.sn)={zero_level} v(xarr.xr4.xc13.sn)={zero_level} v(xarr.xr4.xc14.sn)={zero_level}
+   v(xarr.xr4.xc15.sn)={zero_level} v(xarr.xr4.xcr.sn)={zero_level}
.ic v(xarr.xr5.xc0.sn)={zero_level} v(xarr.xr5.xc1.sn)={zero_level} v(xarr.xr5.xc2.sn)={zero_level}
+   v(xarr.xr5.xc3.sn)={zero_level} v(xarr.xr5.xc4.sn)={zero_level} v(xarr.xr5.xc5.sn)={zero_level}
+   v(xarr.xr5.xc6.sn)={zero_level} v(xarr.xr5.xc7.sn)={zero_level} v(xarr.xr5.xc8.sn)={zero_level}
+   v(xarr.xr5.xc9.sn)={zero_level} v(xarr.xr5.xc10.sn)={zero_level} v(xarr.xr5.xc11.sn)={zero_level}
+   v(xarr.xr5.xc12.sn)={zero_level} v(xarr.xr5.xc13.sn)={zero_level} v(xarr.xr5.xc14.sn)={zero_level}
+   v(xarr.xr5.xc15.sn)={zero_level} v(xarr.xr5.xcr.sn)={zero_level}
.ic v(xarr.xr6.xc0.sn)={zero_level} v(xarr.xr6.xc1.sn)={zero_level} v(xarr.xr6.xc2.sn)={zero_level}
+   v(xarr.xr6.xc3.sn)={zero_level} v(xarr.xr6.xc4.sn)={zero_level} v(xarr.xr6.xc5.sn)={zero_level}
+   v(xarr.xr6.xc6.sn)={zero_level} v(xarr.xr6.xc7.sn)={zero_level} v(xarr.xr6.xc8.sn)={zero_level}
+   v(xarr.xr6.xc9.sn)={zero_level} v(xarr.xr6.xc10.sn)={zero_level} v(xarr.xr6.xc11.sn)={zero_level}
+   v(xarr.xr6.xc12.sn)={zero_level} v(xarr.xr6.xc13.sn)={zero_level} v(xarr.xr6.xc14.sn)={zero_level}
+   v(xarr.xr6.xc15.sn)={zero_level} v(xarr.xr6.xcr.sn)={zero_level}
.ic v(xarr.xr7.xc0.sn)={zero_level} v(xarr.xr7.xc1.sn)={zero_level} v(xarr.xr7.xc2.sn)={zero_level}
+   v(xarr.xr7.xc3.sn)={zero_level} v(xarr.xr7.xc4.sn)={zero_level} v(xarr.xr7.xc5.sn)={zero_level}
+   v(xarr.xr7.xc6.sn)={zero_level} v(xarr.xr7.xc7.sn)={zero_level} v(xarr.xr7.xc8.sn)={zero_level}
+   v(xarr.xr7.xc9.sn)={zero_level} v(xarr.xr7.xc10.sn)={zero_level} v(xarr.xr7.xc11.sn)={zero_level}
+   v(xarr.xr7.xc12.sn)={zero_level} v(xarr.xr7.xc13.sn)={zero_level} v(xarr.xr7.xc14.sn)={zero_level}
+   v(xarr.xr7.xc15.sn)={zero_level} v(xarr.xr7.xcr.sn)={zero_level}
.ic v(xarr.xr8.xc0.sn)={zero_level} v(xarr.xr8.xc1.sn)={zero_level} v(xarr.xr8.xc2.sn)={zero_level}
+   v(xarr.xr8.xc3.sn)={zero_level} v(xarr.xr8.xc4.sn)={zero_level} v(xarr.xr8.xc5.sn)={zero_level}
+   v(xarr.xr8.xc6.sn)={zero_level} v(xarr.xr8.xc7.sn)={zero_level} v(xarr.xr8.xc8.sn)={zero_level}
+   v(xarr.xr8.xc9.sn)={zero_level} v(xarr.xr8.xc10.sn)={zero_level} v(xarr.xr8.xc11.sn)={zero_level}
+   v(xarr.xr8.xc12.sn)={zero_level} v(xarr.xr8.xc13.sn)={zero_level} v(xarr.xr8.xc14.sn)={zero_level}
+   v(xarr.xr8.xc15.sn)={zero_level} v(xarr.xr8.xcr.sn)={zero_level}
.ic v(xarr.xr9.xc0.sn)={zero_level} v(xarr.xr9.xc1.sn)={zero_level} v(xarr.xr9.xc2.sn)={zero_level}
+   v(xarr.xr9.xc3.sn)={zero_level} v(xarr.xr9.xc4.sn)={zero_level} v(xarr.xr9.xc5.sn)={zero_level}
+   v(xarr.xr9.xc6.sn)={zero_level} v(xarr.xr9.xc7.sn)={zero_level} v(xarr.xr9.xc8.sn)={zero_level}
+   v(xarr.xr9.xc9.sn)={zero_level} v(xarr.xr9.xc10.sn)={zero_level} v(xarr.xr9.xc11.sn)={zero_level}
+   v(xarr.xr9.xc12.sn)={zero_level} v(xarr.xr9.xc13.sn)={zero_level} v(xarr.xr9.xc14.sn)={zero_level}
+   v(xarr.xr9.xc15.sn)={zero_level} v(xarr.xr9.xcr.sn)={zero_level}
.ic v(xarr.xr10.xc0.sn)={zero_level} v(xarr.xr10.xc1.sn)={zero_level} v(xarr.xr10.xc2.sn)={zero_level}
+   v(xarr.xr10.xc3.sn)={zero_level} v(xarr.xr10.xc4.sn)={zero_level} v(xarr.xr10.xc5.sn)={zero_level}
+   v(xarr.xr10.xc6.sn)={zero_level} v(xarr.xr10.xc7.sn)={zero_level} v(xarr.xr10.xc8.sn)={zero_level}
+   v(xarr.xr10.xc9.sn)={zero_level} v(xarr.xr10.xc10.sn)={zero_level} v(xarr.xr10.xc11.sn)={zero_level}
+   v(xarr.xr10.xc12.sn)={zero_level} v(xarr.xr10.xc13.sn)={zero_level} v(xarr.xr10.xc14.sn)={zero_level}
+   v(xarr.xr10.xc15.sn)={zero_level} v(xarr.xr10.xcr.sn)={zero_level}
.ic v(xarr.xr11.xc0.sn)={zero_level} v(xarr.xr11.xc1.sn)={zero_level} v(xarr.xr11.xc2.sn)={zero_level}
+   v(xarr.xr11.xc3.sn)={zero_level} v(xarr.xr11.xc4.sn)={zero_level} v(xarr.xr11.xc5.sn)={zero_level}
+   v(xarr.xr11.xc6.sn)={zero_level} v(xarr.xr11.xc7.sn)={zero_level} v(xarr.xr11.xc8.sn)={zero_level}
+   v(xarr.xr11.xc9.sn)={zero_level} v(xarr.xr11.xc10.sn)={zero_level} v(xarr.xr11.xc11.sn)={zero_level}
+   v(xarr.xr11.xc12.sn)={zero_level} v(xarr.xr11.xc13.sn)={zero_level} v(xarr.xr11.xc14.sn)={zero_level}
+   v(xarr.xr11.xc15.sn)={zero_level} v(xarr.xr11.xcr.sn)={zero_level}
.ic v(xarr.xr12.xc0.sn)={zero_level} v(xarr.xr12.xc1.sn)={zero_level} v(xarr.xr12.xc2.sn)={zero_level}
+   v(xarr.xr12.xc3.sn)={zero_level} v(xarr.xr12.xc4.sn)={zero_level} v(xarr.xr12.xc5.sn)={zero_level}
+   v(xarr.xr12.xc6.sn)={zero_level} v(xarr.xr12.xc7.sn)={zero_level} v(xarr.xr12.xc8.sn)={zero_level}
+   v(xarr.xr12.xc9.sn)={zero_level} v(xarr.xr12.xc10.sn)={zero_level} v(xarr.xr12.xc11.sn)={zero_level}
+   v(xarr.xr12.xc12.sn)={zero_level} v(xarr.xr12.xc13.sn)={zero_level} v(xarr.xr12.xc14.sn)={zero_level}
+   v(xarr.xr12.xc15.sn)={zero_level} v(xarr.xr12.xcr.sn)={zero_level}
.ic v(xarr.xr13.xc0.sn)={zero_level} v(xarr.xr13.xc1.sn)={zero_level} v(xarr.xr13.xc2.sn)={zero_level}
+   v(xarr.xr13.xc3.sn)={zero_level} v(xarr.xr13.xc4.sn)={zero_level} v(xarr.xr13.xc5.sn)={zero_level}
+   v(xarr.xr13.xc6.sn)={zero_level} v(xarr.xr13.xc7.sn)={zero_level} v(xarr.xr13.xc8.sn)={zero_level}
+   v(xarr.xr13.xc9.sn)={zero_level} v(xarr.xr13.xc10.sn)={zero_level} v(xarr.xr13.xc11.sn)={zero_level}
+   v(xarr.xr13.xc12.sn)={zero_level} v(xarr.xr13.xc13.sn)={zero_level} v(xarr.xr13.xc14.sn)={zero_level}
+   v(xarr.xr13.xc15.sn)={zero_level} v(xarr.xr13.xcr.sn)={zero_level}
.ic v(xarr.xr14.xc0.sn)={zero_level} v(xarr.xr14.xc1.sn)={zero_level} v(xarr.xr14.xc2.sn)={zero_level}
+   v(xarr.xr14.xc3.sn)={zero_level} v(xarr.xr14.xc4.sn)={zero_level} v(xarr.xr14.xc5.sn)={zero_level}
+   v(xarr.xr14.xc6.sn)={zero_level} v(xarr.xr14.xc7.sn)={zero_level} v(xarr.xr14.xc8.sn)={zero_level}
+   v(xarr.xr14.xc9.sn)={zero_level} v(xarr.xr14.xc10.sn)={zero_level} v(xarr.xr14.xc11.sn)={zero_level}
+   v(xarr.xr14.xc12.sn)={zero_level} v(xarr.xr14.xc13.sn)={zero_level} v(xarr.xr14.xc14.sn)={zero_level}
+   v(xarr.xr14.xc15.sn)={zero_level} v(xarr.xr14.xcr.sn)={zero_level}
.ic v(xarr.xr15.xc0.sn)={zero_level} v(xarr.xr15.xc1.sn)={zero_level} v(xarr.xr15.xc2.sn)={zero_level}
+   v(xarr.xr15.xc3.sn)={zero_level} v(xarr.xr15.xc4.sn)={zero_level} v(xarr.xr15.xc5.sn)={zero_level}
+   v(xarr.xr15.xc6.sn)={zero_level} v(xarr.xr15.xc7.sn)={zero_level} v(xarr.xr15.xc8.sn)={zero_level}
+   v(xarr.xr15.xc9.sn)={zero_level} v(xarr.xr15.xc10.sn)={zero_level} v(xarr.xr15.xc11.sn)={zero_level}
+   v(xarr.xr15.xc12.sn)={zero_level} v(xarr.xr15.xc13.sn)={zero_level} v(xarr.xr15.xc14.sn)={zero_level}
+   v(xarr.xr15.xc15.sn)={zero_level} v(xarr.xr15.xcr.sn)={zero_level}

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Read and measure
* ------------------------------------------------------------------------------
* Currents are taken 2.9 ns after the word-line edge, when the bitlines have
* settled at the clamped level.

.control
set num_threads=1
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
+ i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15) i(vmr)
+ v(rwl0) v(rbl0) v(rbl1) v(vrd)
tran 50p 4.5n

let one_ua = 1e6
let zero_ua = -1e6
foreach column 1 3 5 7 9 11 13 15
  meas tran icell find i(vm{$column}) at=tmeas
  let one_ua = min(one_ua, icell*1e6)
end
foreach column 0 2 4 6 8 10 12 14
  meas tran icell find i(vm{$column}) at=tmeas
  let zero_ua = max(zero_ua, icell*1e6)
end
meas tran iref find i(vmr) at=tmeas
meas tran vrd_at find v(vrd) at=tmeas
meas tran rbl1_at find v(rbl1) at=tmeas
let ref_ua = iref*1e6
let rbl_drop_mv = (vrd_at - rbl1_at)*1e3

echo "one_ua = $&one_ua"
echo "zero_ua = $&zero_ua"
echo "ref_ua = $&ref_ua"
echo "rbl_drop_mv = $&rbl_drop_mv"
.endc
.end
