HABIT row drivers on the array, read word line and write pulse
* ==============================================================================
* rowdrv.sp  row drivers into the array, read and write
* ==============================================================================

.include cells/habit_rowdrv.spice

* The array's sixteen shared bitlines give the default sparse solver a dense
* fill-in, so KLU is used here. It factors this deck about 100 times faster.
.options klu

.param    vpp_level = 1.48
.param    rbl_drop  = 0.02
.csparam  vsup      = {vdd}
.csparam  vrdl      = {vrd}
.csparam  vbbl      = {vbb}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD   vdd_in  0  {vdd}
RDD   vdd_in  vdd  1
VRD   vrd_in  0  {vrd}
RRD   vrd_in  vrd  1
VPP   vpp_in  0  {vpp_level}
RPP   vpp_in  vpp  10
VBB   vbb_in  0  {vbb}
RBB   vbb_in  vbb  10
VSSD  vssd    0  0

* ------------------------------------------------------------------------------
* Row selects
* ------------------------------------------------------------------------------
* Every WSEL starts high, so the operating point writes a one into every cell,
* and falls at 0.5 ns. Row 1 is then written for 4.5 ns from 3 ns, and row 0
* is read from 10 ns to 14 ns.

VWA   wsel_all  0  pwl(0 {vdd}  0.5n {vdd}  0.6n 0)
VW1   wsel_one  0  pwl(0 {vdd}  0.5n {vdd}  0.6n 0  3n 0  3.1n {vdd}  7.5n {vdd}  7.6n 0)
VR0   rsel_one  0  pwl(0 0  10n 0  10.1n {vdd}  14n {vdd}  14.1n 0)
VRA   rsel_all  0  0

RW0   wsel_all  wsel0   1k
RW1   wsel_one  wsel1   1k
RW2   wsel_all  wsel2   1k
RW3   wsel_all  wsel3   1k
RW4   wsel_all  wsel4   1k
RW5   wsel_all  wsel5   1k
RW6   wsel_all  wsel6   1k
RW7   wsel_all  wsel7   1k
RW8   wsel_all  wsel8   1k
RW9   wsel_all  wsel9   1k
RW10  wsel_all  wsel10  1k
RW11  wsel_all  wsel11  1k
RW12  wsel_all  wsel12  1k
RW13  wsel_all  wsel13  1k
RW14  wsel_all  wsel14  1k
RW15  wsel_all  wsel15  1k

RR0   rsel_one  rsel0   1k
RR1   rsel_all  rsel1   1k
RR2   rsel_all  rsel2   1k
RR3   rsel_all  rsel3   1k
RR4   rsel_all  rsel4   1k
RR5   rsel_all  rsel5   1k
RR6   rsel_all  rsel6   1k
RR7   rsel_all  rsel7   1k
RR8   rsel_all  rsel8   1k
RR9   rsel_all  rsel9   1k
RR10  rsel_all  rsel10  1k
RR11  rsel_all  rsel11  1k
RR12  rsel_all  rsel12  1k
RR13  rsel_all  rsel13  1k
RR14  rsel_all  rsel14  1k
RR15  rsel_all  rsel15  1k

* ------------------------------------------------------------------------------
* Bitlines
* ------------------------------------------------------------------------------
* WBL0 writes a zero into row 1 and is released to VRD at 9.2 ns, 2 ns after
* the falling clock edge that ends the write. Every RBL sits 20 mV below VRD,
* which makes each deselected row source about 10 uA at tt.

VWB0  wbl_zero  0  pwl(0 {vdd}  2.5n {vdd}  2.6n 0  9.2n 0  9.3n {vrd})
VWB   wbl_one   0  {vdd}
VRB   rbl_in    0  {vrd - rbl_drop}

RWB0  wbl_zero  wbl0   1k
RWB1  wbl_one   wbl1   1k
RWB2  wbl_one   wbl2   1k
RWB3  wbl_one   wbl3   1k
RWB4  wbl_one   wbl4   1k
RWB5  wbl_one   wbl5   1k
RWB6  wbl_one   wbl6   1k
RWB7  wbl_one   wbl7   1k
RWB8  wbl_one   wbl8   1k
RWB9  wbl_one   wbl9   1k
RWB10 wbl_one   wbl10  1k
RWB11 wbl_one   wbl11  1k
RWB12 wbl_one   wbl12  1k
RWB13 wbl_one   wbl13  1k
RWB14 wbl_one   wbl14  1k
RWB15 wbl_one   wbl15  1k
RWBR  wbl_one   wblr   1k

RRB0  rbl_in    rbl0   200
RRB1  rbl_in    rbl1   200
RRB2  rbl_in    rbl2   200
RRB3  rbl_in    rbl3   200
RRB4  rbl_in    rbl4   200
RRB5  rbl_in    rbl5   200
RRB6  rbl_in    rbl6   200
RRB7  rbl_in    rbl7   200
RRB8  rbl_in    rbl8   200
RRB9  rbl_in    rbl9   200
RRB10 rbl_in    rbl10  200
RRB11 rbl_in    rbl11  200
RRB12 rbl_in    rbl12  200
RRB13 rbl_in    rbl13  200
RRB14 rbl_in    rbl14  200
RRB15 rbl_in    rbl15  200
RRBR  rbl_in    rblr   200

* ------------------------------------------------------------------------------
* Row drivers and array
* ------------------------------------------------------------------------------

XDRV
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vpp vbb vrd vdd vssd
+ habit_rowdrv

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

.save v(rsel0) v(rwl0) v(rwl8) v(vrd) v(wsel1) v(wwl0) v(wwl1) v(wwl2) v(wwl15)
+ v(xarr.xr1_xc0_sn) v(xarr.xr2_xc0_sn) i(vpp) i(vbb) i(vrd) i(vssd)

.control
set num_threads=1
let vmid = vsup / 2

* VPP at code 0, write only
alterparam vpp_level = 1.20
reset
tran 10p 10n
let wwl_low = vbbl + 0.1 * (1.20 - vbbl)
let wwl_high = vbbl + 0.9 * (1.20 - vbbl)
meas tran tfall trig v(wsel1) val=$&vmid td=2.9n rise=1 targ v(wwl1) val=$&wwl_low td=2.9n fall=1
meas tran trise trig v(wsel1) val=$&vmid td=2.9n fall=1 targ v(wwl1) val=$&wwl_high td=2.9n rise=1
meas tran tpulse trig v(wwl1) val=0 td=2.9n fall=1 targ v(wwl1) val=0 td=2.9n rise=1
meas tran wwl0_min min v(wwl0) from=2.9n to=9.9n
meas tran wwl2_min min v(wwl2) from=2.9n to=9.9n
meas tran wwl15_min min v(wwl15) from=2.9n to=9.9n
meas tran sn_written find v(xarr.xr1_xc0_sn) at=9.9n
meas tran sn_kept find v(xarr.xr2_xc0_sn) at=9.9n
let wwl_floor = 1.20 - 0.05
let errors = (sn_written gt vmid) + (sn_kept lt vmid)
let errors = errors + (wwl0_min lt wwl_floor) + (wwl2_min lt wwl_floor) + (wwl15_min lt wwl_floor)
set fall_low = $&tfall
set rise_low = $&trise
set pulse_low = $&tpulse
set errors_low = $&errors

* VPP at code 7, write, read and idle
alterparam vpp_level = 1.48
reset
tran 10p 17n
let wwl_low = vbbl + 0.1 * (1.48 - vbbl)
let wwl_high = vbbl + 0.9 * (1.48 - vbbl)
meas tran tfall trig v(wsel1) val=$&vmid td=2.9n rise=1 targ v(wwl1) val=$&wwl_low td=2.9n fall=1
meas tran trise trig v(wsel1) val=$&vmid td=2.9n fall=1 targ v(wwl1) val=$&wwl_high td=2.9n rise=1
meas tran tpulse trig v(wwl1) val=0 td=2.9n fall=1 targ v(wwl1) val=0 td=2.9n rise=1
meas tran wwl0_min min v(wwl0) from=2.9n to=9.9n
meas tran wwl2_min min v(wwl2) from=2.9n to=9.9n
meas tran wwl15_min min v(wwl15) from=2.9n to=9.9n
meas tran sn_written find v(xarr.xr1_xc0_sn) at=9.9n
meas tran sn_kept find v(xarr.xr2_xc0_sn) at=9.9n
meas tran charge integ i(vpp) from=2.9n to=9.9n
meas tran ipp avg i(vpp) from=15.5n to=17n
meas tran ibb avg i(vbb) from=15.5n to=17n
let wwl_floor = 1.48 - 0.05
let errors = (sn_written gt vmid) + (sn_kept lt vmid)
let errors = errors + (wwl0_min lt wwl_floor) + (wwl2_min lt wwl_floor) + (wwl15_min lt wwl_floor)

let rwl_target = 0.1 * vrdl
meas tran tread trig v(rsel0) val=$&vmid td=9.9n rise=1 targ v(rwl0) val=$&rwl_target td=9.9n fall=1
meas tran rwl_max max v(rwl0) from=11n to=13.9n
meas tran iread avg i(vssd) from=11n to=13.9n
meas tran isneak avg i(vrd) from=11n to=13.9n
meas tran vrd_pin avg v(vrd) from=11n to=13.9n
meas tran rwl8_min min v(rwl8) from=11n to=13.9n

* worst of the two codes
let wwl_fall_ns = 1e9 * (tfall + $fall_low + abs(tfall - $fall_low)) / 2
let wwl_rise_ns = 1e9 * (trise + $rise_low + abs(trise - $rise_low)) / 2
let wwl_pulse_ns = 1e9 * (tpulse + $pulse_low - abs(tpulse - $pulse_low)) / 2
let write_errors = errors + $errors_low
let vpp_write_pc = -charge * 1e12
let vpp_idle_na = -ipp * 1e9
let vbb_idle_na = ibb * 1e9
let rwl_fall_ns = tread * 1e9
let rwl_sel_mv = rwl_max * 1e3
let read_ma = iread * 1e3
let sneak_ua = -isneak * 1e6 / 15
let rwl_droop_mv = (vrd_pin - rwl8_min) * 1e3
let rwl_droop_10ua_mv = rwl_droop_mv * 10 / sneak_ua

echo "rwl_fall_ns = $&rwl_fall_ns"
echo "rwl_sel_mv = $&rwl_sel_mv"
echo "read_ma = $&read_ma"
echo "sneak_ua = $&sneak_ua"
echo "rwl_droop_mv = $&rwl_droop_mv"
echo "rwl_droop_10ua_mv = $&rwl_droop_10ua_mv"
echo "wwl_fall_ns = $&wwl_fall_ns"
echo "wwl_rise_ns = $&wwl_rise_ns"
echo "wwl_pulse_ns = $&wwl_pulse_ns"
echo "vpp_write_pc = $&vpp_write_pc"
echo "vpp_idle_na = $&vpp_idle_na"
echo "vbb_idle_na = $&vbb_idle_na"
echo "write_errors = $&write_errors"
.endc

.end
