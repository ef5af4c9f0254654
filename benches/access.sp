HABIT read access from the RWL edge to the latched output
* ==============================================================================
* access.sp  read word-line edge to latched Q
* ==============================================================================
* Row 0 is read with the column data of the column bench: zeros in columns 1
* and 3, ones elsewhere. Every output starts opposite to its expected value
* (state include), so each one switches, and access is the slowest output's
* 50 % crossing after the RWL falls through 50 % of VRD.

.include cells/habit_vpp.spice
.include cells/habit_rowdrv.spice
.include build/state/access_state.inc

.param one_level  = {vdd}
.param zero_level = 0.35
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

VRPH  rphs  0  pwl(0 0 {tread} 0 {tread+100p} {vdd} {tread+5n} {vdd} {tread+5.1n} 0)
RRPH  rphs  rph  200
VWPH  wph   0  0
VA0   a0    0  0
VA1   a1    0  0
VA2   a2    0  0
VA3   a3    0  0

* ------------------------------------------------------------------------------
* Macro slice
* ------------------------------------------------------------------------------
* The extracted array is whole. Columns 0 to 4, column 15 beside the reference
* and the reference keep their own sense and write columns. Columns 5 to 14 only
* load the word lines: their read and write bitlines are tied at the array's
* ports and share one sense column and one write column with m=10, whose ten
* copies take one mismatch draw and drive ten outputs' load.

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

XEN    0 deni denb vdd 0 habit_wdrv_enable
XC0    0 deni denb wbl0    vrd vdd 0 habit_wdrv_col
XC1    0 deni denb wbl1    vrd vdd 0 habit_wdrv_col
XC2    0 deni denb wbl2    vrd vdd 0 habit_wdrv_col
XC3    0 deni denb wbl3    vrd vdd 0 habit_wdrv_col
XC4    0 deni denb wbl4    vrd vdd 0 habit_wdrv_col
XCLOAD 0 deni denb wblload vrd vdd 0 habit_wdrv_col m=10
XC15   0 deni denb wbl15   vrd vdd 0 habit_wdrv_col
XCR    0 deni denb wblr    vrd vdd 0 habit_wdrv_col

XARR  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wblload wblload wblload wblload wblload wblload wblload wblload wblload
+ wblload wbl15 wblr
+ rbl0 rbl1 rbl2 rbl3 rbl4 rblload rblload rblload rblload rblload rblload rblload rblload
+ rblload rblload rbl15 rblr
+ vdd 0 habit_array

XBIAS  rph rblr sr rphd rphdb vl cen vclamp vbn sae vrd vdd vdd18 0 habit_sense_bias
XS0    rbl0    sr rphd rphdb vl cen vclamp vbn sae vrd q0    vdd 0 habit_sense_column
XS1    rbl1    sr rphd rphdb vl cen vclamp vbn sae vrd q1    vdd 0 habit_sense_column
XS2    rbl2    sr rphd rphdb vl cen vclamp vbn sae vrd q2    vdd 0 habit_sense_column
XS3    rbl3    sr rphd rphdb vl cen vclamp vbn sae vrd q3    vdd 0 habit_sense_column
XS4    rbl4    sr rphd rphdb vl cen vclamp vbn sae vrd q4    vdd 0 habit_sense_column
XSLOAD rblload sr rphd rphdb vl cen vclamp vbn sae vrd qload vdd 0 habit_sense_column m=10
XS15   rbl15   sr rphd rphdb vl cen vclamp vbn sae vrd q15   vdd 0 habit_sense_column

* output loads
CQ0    q0    0 10f
CQ1    q1    0 10f
CQ2    q2    0 10f
CQ3    q3    0 10f
CQ4    q4    0 10f
* the ten outputs of the loading columns
CQLOAD qload 0 100f
CQ15   q15   0 10f

* ------------------------------------------------------------------------------
* Numerics
* ------------------------------------------------------------------------------

.options klu reltol=1e-3 trtol=1

* ------------------------------------------------------------------------------
* Read and measure
* ------------------------------------------------------------------------------

.control
set num_threads=1
let vhalf = 0.5*vsup
save v(q0) v(q1) v(q2) v(q3) v(q4) v(qload) v(q15) v(rwl0) v(vrd)
+ v(rph) v(sae) v(sr) v(xs0.sd) v(xs1.sd)
tran 50p 7n

* read waveform for the datasheet plot, left in the run folder
set wr_singlescale
set wr_vecnames
wrdata read_waveform.dat v(rph) v(rwl0) v(sae) v(sr) v(xs0.sd) v(xs1.sd) v(q0) v(q1)

meas tran vrd_idle find v(vrd) at=$&tstart
let rwl_mid  = 0.5*vrd_idle
let rwl_high = 0.9*vrd_idle
let rwl_low  = 0.1*vrd_idle
meas tran trwl   when v(rwl0)=$&rwl_mid  fall=1
meas tran trwl90 when v(rwl0)=$&rwl_high fall=1
meas tran trwl10 when v(rwl0)=$&rwl_low  fall=1

* zeros in columns 1 and 3 fall, the ones rise; an output that never
* switches leaves tq at 1 s
let slowest = 0
let errors  = 0
foreach c 0 1 2 3 4 15
  set edge = rise
  let expect = 1
  if ($c eq 1) | ($c eq 3)
    set edge = fall
    let expect = 0
  end
  let tq = 1
  meas tran tq when v(q$c)=$&vhalf $edge=1
  meas tran qend find v(q$c) at=6.9e-9
  let errors  = errors + (expect gt 0.5)*(qend lt 0.8*vsup) + (expect lt 0.5)*(qend gt 0.2*vsup)
  let slowest = max(slowest, tq)
end

* the loading output rises and counts for its ten columns
let tq = 1
meas tran tq when v(qload)=$&vhalf rise=1
meas tran qend find v(qload) at=6.9e-9
let errors  = errors + 10*(qend lt 0.8*vsup)
let slowest = max(slowest, tq)

let tread_ns    = (slowest - trwl)*1e9
let rwl_fall_ns = (trwl10 - trwl90)*1e9
echo "errors = $&errors"
echo "tread_ns = $&tread_ns"
echo "rwl_fall_ns = $&rwl_fall_ns"
.endc
.end
