HABIT write drivers on the array bitlines, two row writes
* ==============================================================================
* wdrv.sp  write drivers into the array, drive and park
* ==============================================================================

.include cells/habit_wdrv.spice

.csparam vsup = {vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD   vdd_in  0  {vdd}
RDD   vdd_in  vdd  1
VRD   vrd_in  0  {vrd}
RRD   vrd_in  vrd  1
VPP   vpp     0  1.48

* ------------------------------------------------------------------------------
* Data and enable
* ------------------------------------------------------------------------------
* The operating point writes zeros on even columns and ones on odd ones into
* every row. Two write cycles of row 0 follow, with rising clock edges at 3 ns
* and 14 ns. D and DEN move at each edge, and DEN falls 2 ns after the falling
* edge. The first cycle writes the inverse of the starting data, the second
* restores it.

VDEN  den_in  0  pwl(0 {vdd}  1.45n {vdd}  1.55n 0  2.95n 0  3.05n {vdd}  9.95n {vdd}  10.05n 0
+                    13.95n 0  14.05n {vdd}  20.95n {vdd}  21.05n 0)
RDEN  den_in  den  1k
VDE   d_even  0  pwl(0 0  2.95n 0  3.05n {vdd}  13.95n {vdd}  14.05n 0)
VDO   d_odd   0  pwl(0 {vdd}  2.95n {vdd}  3.05n 0  13.95n 0  14.05n {vdd})

RD0   d_even  d0   1k
RD1   d_odd   d1   1k
RD2   d_even  d2   1k
RD3   d_odd   d3   1k
RD4   d_even  d4   1k
RD5   d_odd   d5   1k
RD6   d_even  d6   1k
RD7   d_odd   d7   1k
RD8   d_even  d8   1k
RD9   d_odd   d9   1k
RD10  d_even  d10  1k
RD11  d_odd   d11  1k
RD12  d_even  d12  1k
RD13  d_odd   d13  1k
RD14  d_even  d14  1k
RD15  d_odd   d15  1k

* ------------------------------------------------------------------------------
* Word lines
* ------------------------------------------------------------------------------
* Every WWL starts at VBB and rises to VPP at 0.5 ns. Row 0 is then written
* from 0.5 ns after each rising edge until the falling edge, as the row driver
* does. Every RWL stays at VRD.

VWW0  wwl_in  0  pwl(0 {vbb}  0.45n {vbb}  0.55n 1.48  3.45n 1.48  3.55n {vbb}  7.95n {vbb}  8.05n 1.48
+                    14.45n 1.48  14.55n {vbb}  18.95n {vbb}  19.05n 1.48)
RWW0  wwl_in  wwl0  1k
VWWI  wwl_idle  0  pwl(0 {vbb}  0.45n {vbb}  0.55n 1.48)
RWW1   wwl_idle  wwl1   1k
RWW2   wwl_idle  wwl2   1k
RWW3   wwl_idle  wwl3   1k
RWW4   wwl_idle  wwl4   1k
RWW5   wwl_idle  wwl5   1k
RWW6   wwl_idle  wwl6   1k
RWW7   wwl_idle  wwl7   1k
RWW8   wwl_idle  wwl8   1k
RWW9   wwl_idle  wwl9   1k
RWW10  wwl_idle  wwl10  1k
RWW11  wwl_idle  wwl11  1k
RWW12  wwl_idle  wwl12  1k
RWW13  wwl_idle  wwl13  1k
RWW14  wwl_idle  wwl14  1k
RWW15  wwl_idle  wwl15  1k

RRW0   vrd  rwl0   1k
RRW1   vrd  rwl1   1k
RRW2   vrd  rwl2   1k
RRW3   vrd  rwl3   1k
RRW4   vrd  rwl4   1k
RRW5   vrd  rwl5   1k
RRW6   vrd  rwl6   1k
RRW7   vrd  rwl7   1k
RRW8   vrd  rwl8   1k
RRW9   vrd  rwl9   1k
RRW10  vrd  rwl10  1k
RRW11  vrd  rwl11  1k
RRW12  vrd  rwl12  1k
RRW13  vrd  rwl13  1k
RRW14  vrd  rwl14  1k
RRW15  vrd  rwl15  1k

RRB0   vrd  rbl0   200
RRB1   vrd  rbl1   200
RRB2   vrd  rbl2   200
RRB3   vrd  rbl3   200
RRB4   vrd  rbl4   200
RRB5   vrd  rbl5   200
RRB6   vrd  rbl6   200
RRB7   vrd  rbl7   200
RRB8   vrd  rbl8   200
RRB9   vrd  rbl9   200
RRB10  vrd  rbl10  200
RRB11  vrd  rbl11  200
RRB12  vrd  rbl12  200
RRB13  vrd  rbl13  200
RRB14  vrd  rbl14  200
RRB15  vrd  rbl15  200
RRBr   vrd  rblr   200

* ------------------------------------------------------------------------------
* Write drivers and array
* ------------------------------------------------------------------------------

XDRV d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 den
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblr
+ vrd vdd 0
+ habit_wdrv

XARR
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblr
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblr
+ vdd 0
+ habit_array

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.save v(den) v(vrd) v(wbl0) v(wbl1) v(wblr)
+ v(xarr.xr0_xc0_sn)
+ v(xarr.xr0_xc1_sn)
+ v(xarr.xr0_xc2_sn)
+ v(xarr.xr0_xc3_sn)
+ v(xarr.xr0_xc4_sn)
+ v(xarr.xr0_xc5_sn)
+ v(xarr.xr0_xc6_sn)
+ v(xarr.xr0_xc7_sn)
+ v(xarr.xr0_xc8_sn)
+ v(xarr.xr0_xc9_sn)
+ v(xarr.xr0_xc10_sn)
+ v(xarr.xr0_xc11_sn)
+ v(xarr.xr0_xc12_sn)
+ v(xarr.xr0_xc13_sn)
+ v(xarr.xr0_xc14_sn)
+ v(xarr.xr0_xc15_sn)
+ v(xarr.xr0_xcr_sn)

.control
set num_threads=1
tran 10p 25n

let vmid = vsup / 2
let v_hi = 0.9 * vsup
let v_lo = 0.1 * vsup

* drive, both directions on two columns
meas tran rise_a trig v(den) val=$&vmid rise=1 targ v(wbl0) val=$&v_hi rise=1
meas tran fall_a trig v(den) val=$&vmid rise=1 targ v(wbl1) val=$&v_lo fall=1
meas tran rise_b trig v(den) val=$&vmid rise=2 targ v(wbl1) val=$&v_hi rise=1
meas tran fall_b trig v(den) val=$&vmid rise=2 targ v(wbl0) val=$&v_lo fall=1
meas tran rise_r trig v(den) val=$&vmid rise=1 targ v(wblr) val=$&v_hi rise=1
let wbl_rise_ns = 1e9 * (rise_a + rise_b + abs(rise_a - rise_b)) / 2
let wbl_rise_ns = (wbl_rise_ns + 1e9 * rise_r + abs(wbl_rise_ns - 1e9 * rise_r)) / 2
let wbl_fall_ns = 1e9 * (fall_a + fall_b + abs(fall_a - fall_b)) / 2

* park, released ones and zeros 3 ns after DEN falls
meas tran release1 when v(den)=$&vmid fall=2
meas tran release2 when v(den)=$&vmid fall=3
let t_park1 = release1 + 3e-9
let t_park2 = release2 + 3e-9
meas tran wbl0_p1 find v(wbl0) at=$&t_park1
meas tran wbl1_p1 find v(wbl1) at=$&t_park1
meas tran vrd_p1 find v(vrd) at=$&t_park1
meas tran wbl0_p2 find v(wbl0) at=$&t_park2
meas tran wbl1_p2 find v(wbl1) at=$&t_park2
meas tran vrd_p2 find v(vrd) at=$&t_park2
let park_a = abs(wbl0_p1 - vrd_p1)
let park_b = abs(wbl1_p1 - vrd_p1)
let park_c = abs(wbl0_p2 - vrd_p2)
let park_d = abs(wbl1_p2 - vrd_p2)
let park_1 = (park_a + park_b + abs(park_a - park_b)) / 2
let park_2 = (park_c + park_d + abs(park_c - park_d)) / 2
let park_mv = 1e3 * (park_1 + park_2 + abs(park_1 - park_2)) / 2

* stored data after each write
let errors = 0
let col = 0
while col < 16
  meas tran sn1 find v(xarr.xr0_xc{$&col}_sn) at=13.9n
  meas tran sn2 find v(xarr.xr0_xc{$&col}_sn) at=24.9n
  if col % 2 eq 0
    let errors = errors + (sn1 lt vmid) + (sn2 gt vmid)
  else
    let errors = errors + (sn1 gt vmid) + (sn2 lt vmid)
  end
  let col = col + 1
end
meas tran snr1 find v(xarr.xr0_xcr_sn) at=13.9n
meas tran snr2 find v(xarr.xr0_xcr_sn) at=24.9n
let errors = errors + (snr1 lt vmid) + (snr2 lt vmid)

echo "wbl_rise_ns = $&wbl_rise_ns"
echo "wbl_fall_ns = $&wbl_fall_ns"
echo "park_mv = $&park_mv"
echo "write_errors = $&errors"
.endc

.end
