HABIT sense trip point against an eighth of the reference current
* ==============================================================================
* sense_trip.sp  sense trip point against I_ref/8
* ==============================================================================
* Column 0 holds zeros, and row 0 stays selected while a bench current drawn
* from its bitline in place of a cell rises slowly and falls back. The trip
* point is the clamp current of column 0 at the instants its sense node crosses
* the reference sense node, against an eighth of the reference clamp current at
* the same instants.

.include cells/habit_vpp.spice
.include build/state/sense_trip_state.inc

.param one_level  = {vdd}
.param zero_level = 0.35
.param inject     = 16u
.param tramp      = 40n
.param tread      = 1n
.param tsettle    = 8n
.csparam vsup    = {vdd}
.csparam tstart  = {tread}
.csparam tup     = {tread + tsettle}
.csparam tpeak   = {tread + tsettle + tramp}
.csparam tend    = {tread + tsettle + 2*tramp}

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
VSEL  rsels 0  pwl(0 0 {tread+150p} 0 {tread+250p} {vdd})
RSEL  rsels rsel0 200
RRS1  rsel1    0 1k
RRSL  rselload 0 1k
RWS0  wsel0    0 1k
RWS1  wsel1    0 1k
RWSL  wselload 0 1k

* ------------------------------------------------------------------------------
* Macro slice
* ------------------------------------------------------------------------------
* Zero-volt sources on bitline 0 and the reference bitline measure the current
* that each clamp takes from its column.
*
* The extracted array is whole. Columns 0 and 1, column 15 beside the reference
* and the reference keep their own sense and write columns. Columns 2 to 14 only
* load the word lines: their read and write bitlines are tied at the array's
* ports and share one sense column and one write column with m=13, whose
* thirteen copies take one mismatch draw.

XVPP  vref trim0 trim1 trim2 vpp vdd18 vdd 0 habit_vpp

XR0    rsel0    wsel0    rwl0    wwl0    vpp vbb vrd vdd 0 habit_rowdrv_row
XR1    rsel1    wsel1    rwl1    wwl1    vpp vbb vrd vdd 0 habit_rowdrv_row
XRLOAD rselload wselload rwlload wwlload vpp vbb vrd vdd 0 habit_rowdrv_row m=14

XEN    0 deni denb vdd 0 habit_wdrv_enable
XC0    0 deni denb wbl0    vrd vdd 0 habit_wdrv_col
XC1    0 deni denb wbl1    vrd vdd 0 habit_wdrv_col
XCLOAD 0 deni denb wblload vrd vdd 0 habit_wdrv_col m=13
XC15   0 deni denb wbl15   vrd vdd 0 habit_wdrv_col
XCR    0 deni denb wblr    vrd vdd 0 habit_wdrv_col

XARR  wwl0 wwl1 wwlload wwlload wwlload wwlload wwlload wwlload wwlload wwlload
+ wwlload wwlload wwlload wwlload wwlload wwlload
+ rwl0 rwl1 rwlload rwlload rwlload rwlload rwlload rwlload rwlload rwlload
+ rwlload rwlload rwlload rwlload rwlload rwlload
+ wbl0 wbl1 wblload wblload wblload wblload wblload wblload wblload wblload wblload wblload
+ wblload wblload wblload wbl15 wblr
+ rbl0a rbl1 rblload rblload rblload rblload rblload rblload rblload rblload rblload rblload
+ rblload rblload rblload rbl15 rblra
+ vdd 0 habit_array

VM0   rbl0  rbl0a 0
VMR   rblr  rblra 0

* cell stand-in, rising from 8 ns after RPH, when the reference has settled
IINJ  rbl0a 0  pwl(0 0 {tread+tsettle} 0 {tread+tsettle+tramp} {inject} {tread+tsettle+2*tramp} 0)

XBIAS  rph rblr sr rphd rphdb vl cen vclamp vbn sae vrd vdd vdd18 0 habit_sense_bias
XS0    rbl0    sr rphd rphdb vl cen vclamp vbn sae vrd q0    vdd 0 habit_sense_column
XS1    rbl1    sr rphd rphdb vl cen vclamp vbn sae vrd q1    vdd 0 habit_sense_column
XSLOAD rblload sr rphd rphdb vl cen vclamp vbn sae vrd qload vdd 0 habit_sense_column m=13
XS15   rbl15   sr rphd rphdb vl cen vclamp vbn sae vrd q15   vdd 0 habit_sense_column

CQ0   q0 0 10f

* ------------------------------------------------------------------------------
* Numerics
* ------------------------------------------------------------------------------

.options klu reltol=1e-3 trtol=1

* ------------------------------------------------------------------------------
* Sweep and measure
* ------------------------------------------------------------------------------
* The sense node lags the ramp by its RC, which moves the crossing on the rising
* ramp up and on the falling ramp down by the same current. The trip ratio is
* the mean of the two crossings, each against the reference current of its own
* instant, and ramp_lag_pct is half their difference, which shows whether the
* ramp is slow enough for the first-order cancellation to hold.

.control
set num_threads=1
save v(xs0.sd) v(sr) i(vm0) i(vmr)
tran 100p $&tend

meas tran tdown   when v(xs0.sd)=v(sr) td=$&tup fall=1
meas tran tback   when v(xs0.sd)=v(sr) td=$&tpeak rise=1
meas tran idown   find i(vm0) at=tdown
meas tran iback   find i(vm0) at=tback
meas tran irdown  find i(vmr) at=tdown
meas tran irback  find i(vmr) at=tback

let ratio_down     = idown/(irdown/8)
let ratio_back     = iback/(irback/8)
let trip_ratio     = 0.5*(ratio_down + ratio_back)
let trip_error_pct = abs(trip_ratio - 1)*100
let ramp_lag_pct   = 0.5*(ratio_down - ratio_back)*100
let trip_ua        = 0.5*(idown + iback)*1e6
let eighth_ua      = 0.5*(irdown + irback)/8*1e6
echo "trip_ua = $&trip_ua"
echo "reference_eighth_ua = $&eighth_ua"
echo "trip_ratio = $&trip_ratio"
echo "trip_error_pct = $&trip_error_pct"
echo "ramp_lag_pct = $&ramp_lag_pct"
.endc
.end
