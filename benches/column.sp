HABIT column read margin with reference column and sneak load
* ==============================================================================
* column.sp  column read margin, sneak and droop load
* ==============================================================================
* Rows 0 and 1 are read in two successive cycles. Column 0 holds a one in row 0
* among zeros, column 1 a zero in row 0 among ones, column 2 solid ones and
* column 3 solid zeros; columns 4 to 15 and the reference hold ones, so their
* bitlines pull every deselected RWL down while the columns under test are
* sensed. The second read finds column 0 and column 3 reading zeros among
* zeros after a one and after a zero, and column 1 a one among ones after its
* zero.

.include cells/habit_vpp.spice
.include build/state/column_state.inc

.param one_level  = {vdd}
.param zero_level = 0.35
.param tread      = 1n
.param period     = 10n
.csparam vsup    = {vdd}
.csparam tstart  = {tread}
.csparam tcycle  = {period}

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

* trim code 4
VT0   trim0 0  0
VT1   trim1 0  0
VT2   trim2 0  {vdd}

* ------------------------------------------------------------------------------
* Phases and address
* ------------------------------------------------------------------------------
* Two read phases of 5 ns; A0 moves to row 1 while RPH is low.

VRPH  rphs  0  pwl(0 0 {tread} 0 {tread+100p} {vdd} {tread+5n} {vdd} {tread+5.1n} 0
+ {tread+period} 0 {tread+period+100p} {vdd} {tread+period+5n} {vdd} {tread+period+5.1n} 0)
RRPH  rphs  rph  200
VA0S  a0s   0  pwl(0 0 {tread+7n} 0 {tread+7.1n} {vdd})
RA0   a0s   a0   200
VWPH  wph   0  0
VA1   a1    0  0
VA2   a2    0  0
VA3   a3    0  0

* ------------------------------------------------------------------------------
* Macro slice
* ------------------------------------------------------------------------------
* Zero-volt sources on four data bitlines and the reference bitline measure the
* current that each clamp takes from its column. The write drivers are idle, so
* every write bitline sits at their park level.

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
+ rbl0a rbl1a rbl2a rbl3a rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblra
+ vdd 0 habit_array

VM0   rbl0  rbl0a 0
VM1   rbl1  rbl1a 0
VM2   rbl2  rbl2a 0
VM3   rbl3  rbl3a 0
VMR   rblr  rblra 0

XSEN  rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblr
+ rph q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vrd vdd vdd18 0 habit_sense

* output loads
CQ0   q0 0 10f
CQ1   q1 0 10f
CQ2   q2 0 10f
CQ3   q3 0 10f

.options klu

* ------------------------------------------------------------------------------
* Read and measure
* ------------------------------------------------------------------------------
* Margins are clamp currents against an eighth of the reference clamp current,
* which carries four data cells' worth. The sense signal is SD - SR and the
* latch signal is the difference at the StrongARM inputs, both at the SAE
* edge and both signed so that a right decision is positive.

.control
set num_threads=1
let vhalf = 0.5*vsup
save v(q0) v(q1) v(q2) v(q3) v(rph) v(rwl0) v(rwl1) v(rwl8) v(rwl15)
+ v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rblr) v(vrd)
+ v(xsen.sae) v(xsen.vclamp) v(xsen.sr)
+ v(xsen.xs0.sd) v(xsen.xs1.sd) v(xsen.xs2.sd) v(xsen.xs3.sd)
+ v(xsen.xs0.xla.ap) v(xsen.xs0.xla.an) v(xsen.xs1.xla.ap) v(xsen.xs1.xla.an)
+ v(xsen.xs2.xla.ap) v(xsen.xs2.xla.an) v(xsen.xs3.xla.ap) v(xsen.xs3.xla.an)
+ i(vm0) i(vm1) i(vm2) i(vm3) i(vmr)
tran 50p 17.5n

let worst_ua = 1e6
let worst_mv = 1e6
let worst_latch_mv = 1e6
let errors = 0

* first read, then the second; expect[column] is the bit that row holds
foreach read 0 1
  let edge = $read + 1
  meas tran tsae when v(xsen.sae)=$&vhalf rise=$&edge
  let tdone = tsae + 2e-9
  let tsettle = tstart + $read*tcycle + 4.9e-9
  meas tran iref find i(vmr) at=tsae
  meas tran sr find v(xsen.sr) at=tsae
  meas tran sr_end find v(xsen.sr) at=tsettle
  let trip = iref/8
  let sr_settle_mv = abs(sr_end - sr)*1e3
  echo "read{$read}_sr_settle_mv = $&sr_settle_mv"
  foreach column 0 1 2 3
    if $read eq 0
      let expect = ($column eq 0) + ($column eq 2)
    else
      let expect = ($column eq 1) + ($column eq 2)
    end
    let sign = 2*expect - 1
    meas tran icell find i(vm{$column}) at=tsae
    meas tran sd find v(xsen.xs{$column}.sd) at=tsae
    meas tran ap find v(xsen.xs{$column}.xla.ap) at=tsae
    meas tran an find v(xsen.xs{$column}.xla.an) at=tsae
    meas tran qend find v(q{$column}) at=tdone
    let margin_ua = sign*(icell - trip)*1e6
    let sense_mv = sign*(sr - sd)*1e3
    let latch_mv = sign*(ap - an)*1e3
    let wrong = (expect gt 0.5)*(qend lt 0.8*vsup) + (expect lt 0.5)*(qend gt 0.2*vsup)
    let errors = errors + wrong
    let worst_ua = min(worst_ua, margin_ua)
    let worst_mv = min(worst_mv, sense_mv)
    let worst_latch_mv = min(worst_latch_mv, latch_mv)
    echo "read{$read}_col{$column}_ua = $&margin_ua"
    echo "read{$read}_col{$column}_sense_mv = $&sense_mv"
    echo "read{$read}_col{$column}_latch_mv = $&latch_mv"
  end
end

* bias levels at the first decision
meas tran tsae0 when v(xsen.sae)=$&vhalf rise=1
let tdroop = tstart + 0.5e-9
meas tran vrd_at find v(vrd) at=tsae0
meas tran vcl_at find v(xsen.vclamp) at=tsae0
meas tran rbl1_at find v(rbl1) at=tsae0
meas tran rbl2_at find v(rbl2) at=tsae0
meas tran rbl3_at find v(rbl3) at=tsae0
meas tran sd2_at find v(xsen.xs2.sd) at=tsae0
meas tran rwl1_min min v(rwl1) from=$&tdroop to=tsae0
meas tran rwl8_min min v(rwl8) from=$&tdroop to=tsae0
meas tran rwl15_min min v(rwl15) from=$&tdroop to=tsae0
meas tran sd_high max v(xsen.xs3.sd)

let vclamp_over_vrd_mv = (vcl_at - vrd_at)*1e3
let zero_rbl_mv        = (max(rbl1_at, rbl3_at) - vrd_at)*1e3
let rbl_error_mv       = (rbl2_at - vrd_at)*1e3
let clamp_vds_mv       = (sd2_at - rbl2_at)*1e3
let droop_mv           = (vrd_at - min(rwl1_min, min(rwl8_min, rwl15_min)))*1e3

echo "errors = $&errors"
echo "margin_ua = $&worst_ua"
echo "sense_mv = $&worst_mv"
echo "latch_mv = $&worst_latch_mv"
echo "vclamp_over_vrd_mv = $&vclamp_over_vrd_mv"
echo "zero_rbl_mv = $&zero_rbl_mv"
echo "rbl_error_mv = $&rbl_error_mv"
echo "clamp_vds_mv = $&clamp_vds_mv"
echo "rwl_droop_mv = $&droop_mv"
echo "sd_high_v = $&sd_high"
.endc
.end
