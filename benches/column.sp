HABIT column read margin with reference column and sneak load
* ==============================================================================
* column.sp  column read margin, sneak and droop load
* ==============================================================================
* Row 0 is read. Column 0 holds a one among fifteen zeros, column 1 a zero
* among fifteen ones, column 2 solid ones and column 3 solid zeros; columns 4
* to 15 and the reference hold ones, so their bitlines pull every deselected
* RWL down while the columns under test are sensed.

.include cells/habit_vpp.spice
.include build/state/column_state.inc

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

* trim code 4
VT0   trim0 0  0
VT1   trim1 0  0
VT2   trim2 0  {vdd}

* ------------------------------------------------------------------------------
* Read phase and row select
* ------------------------------------------------------------------------------
* RSEL0 follows RPH by the decoder's delay; every other select stays low.

VRPH  rphs  0  pwl(0 0 {tread} 0 {tread+100p} {vdd} {tread+5n} {vdd} {tread+5.1n} 0)
RRPH  rphs  rph  200
VSEL  rsels 0  pwl(0 0 {tread+150p} 0 {tread+250p} {vdd} {tread+5.15n} {vdd} {tread+5.25n} 0)
RSEL  rsels rsel0 200
RRS1  rsel1    0 1k
RRSL  rselload 0 1k
RWS0  wsel0    0 1k
RWS1  wsel1    0 1k
RWSL  wselload 0 1k

* ------------------------------------------------------------------------------
* Macro slice
* ------------------------------------------------------------------------------
* Zero-volt sources on four data bitlines and the reference bitline measure the
* current that each clamp takes from its column. The write drivers are idle, so
* every write bitline sits at their park level.
*
* The extracted array is whole. Columns 0 to 4, column 15 beside the reference
* and the reference keep their own sense and write columns. Columns 5 to 14 only
* load the word lines: their read and write bitlines are tied at the array's
* ports and share one sense column and one write column with m=10, whose ten
* copies take one mismatch draw. Rows 2 to 15 hold the data of row 1 and stay
* deselected, so their word lines are tied at the array's ports and share one
* row driver with m=14. Row 1, beside the read row, keeps its own.

XVPP  vref trim0 trim1 trim2 vpp vdd18 vdd 0 habit_vpp

XR0    rsel0    wsel0    rwl0    wwl0    vpp vbb vrd vdd 0 habit_rowdrv_row
XR1    rsel1    wsel1    rwl1    wwl1    vpp vbb vrd vdd 0 habit_rowdrv_row
XRLOAD rselload wselload rwlload wwlload vpp vbb vrd vdd 0 habit_rowdrv_row m=14

XEN    0 deni denb vdd 0 habit_wdrv_enable
XC0    0 deni denb wbl0    vrd vdd 0 habit_wdrv_col
XC1    0 deni denb wbl1    vrd vdd 0 habit_wdrv_col
XC2    0 deni denb wbl2    vrd vdd 0 habit_wdrv_col
XC3    0 deni denb wbl3    vrd vdd 0 habit_wdrv_col
XC4    0 deni denb wbl4    vrd vdd 0 habit_wdrv_col
XCLOAD 0 deni denb wblload vrd vdd 0 habit_wdrv_col m=10
XC15   0 deni denb wbl15   vrd vdd 0 habit_wdrv_col
XCR    0 deni denb wblr    vrd vdd 0 habit_wdrv_col

XARR  wwl0 wwl1 wwlload wwlload wwlload wwlload wwlload wwlload wwlload wwlload
+ wwlload wwlload wwlload wwlload wwlload wwlload
+ rwl0 rwl1 rwlload rwlload rwlload rwlload rwlload rwlload rwlload rwlload
+ rwlload rwlload rwlload rwlload rwlload rwlload
+ wbl0 wbl1 wbl2 wbl3 wbl4 wblload wblload wblload wblload wblload wblload wblload wblload wblload
+ wblload wbl15 wblr
+ rbl0a rbl1a rbl2a rbl3a rbl4 rblload rblload rblload rblload rblload rblload rblload rblload
+ rblload rblload rbl15 rblra
+ vdd 0 habit_array

VM0   rbl0  rbl0a 0
VM1   rbl1  rbl1a 0
VM2   rbl2  rbl2a 0
VM3   rbl3  rbl3a 0
VMR   rblr  rblra 0

XBIAS  rph rblr sr rphd rphdb vl cen vclamp vbn sae vrd vdd vdd18 0 habit_sense_bias
XS0    rbl0    sr rphd rphdb vl cen vclamp vbn sae vrd q0    vdd 0 habit_sense_column
XS1    rbl1    sr rphd rphdb vl cen vclamp vbn sae vrd q1    vdd 0 habit_sense_column
XS2    rbl2    sr rphd rphdb vl cen vclamp vbn sae vrd q2    vdd 0 habit_sense_column
XS3    rbl3    sr rphd rphdb vl cen vclamp vbn sae vrd q3    vdd 0 habit_sense_column
XS4    rbl4    sr rphd rphdb vl cen vclamp vbn sae vrd q4    vdd 0 habit_sense_column
XSLOAD rblload sr rphd rphdb vl cen vclamp vbn sae vrd qload vdd 0 habit_sense_column m=10
XS15   rbl15   sr rphd rphdb vl cen vclamp vbn sae vrd q15   vdd 0 habit_sense_column

* output loads
CQ0   q0 0 10f
CQ1   q1 0 10f
CQ2   q2 0 10f
CQ3   q3 0 10f

.options klu reltol=1e-3 trtol=1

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
save v(q0) v(q1) v(q2) v(q3) v(rwl1) v(rwlload)
+ v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rblr) v(vrd)
+ v(sae) v(vclamp) v(sr)
+ v(xs0.sd) v(xs1.sd) v(xs2.sd) v(xs3.sd)
+ v(xs0.xla.ap) v(xs0.xla.an) v(xs1.xla.ap) v(xs1.xla.an)
+ v(xs2.xla.ap) v(xs2.xla.an) v(xs3.xla.ap) v(xs3.xla.an)
+ i(vm0) i(vm1) i(vm2) i(vm3) i(vmr)
tran 200p 8n

let worst_ua = 1e6
let worst_mv = 1e6
let worst_latch_mv = 1e6
let errors = 0

meas tran tsae when v(sae)=$&vhalf rise=1
let tdone = tsae + 2e-9
let tsettle = tstart + 4.9e-9
meas tran iref find i(vmr) at=tsae
meas tran sr_sae find v(sr) at=tsae
meas tran sr_end find v(sr) at=tsettle
let trip = iref/8
let sr_settle_mv = abs(sr_end - sr_sae)*1e3

* cases in column order; expect is the bit that the column holds in row 0
let column = 0
foreach case one_among_zeros zero_among_ones solid_ones solid_zeros
  let expect = (column eq 0) + (column eq 2)
  let sign = 2*expect - 1
  set c = "$&column"
  meas tran icell find i(vm{$c}) at=tsae
  meas tran sd find v(xs{$c}.sd) at=tsae
  meas tran ap find v(xs{$c}.xla.ap) at=tsae
  meas tran an find v(xs{$c}.xla.an) at=tsae
  meas tran qend find v(q{$c}) at=tdone
  let margin_ua = sign*(icell - trip)*1e6
  let sense_mv = sign*(sr_sae - sd)*1e3
  let latch_mv = sign*(ap - an)*1e3
  let wrong = (expect gt 0.5)*(qend lt 0.8*vsup) + (expect lt 0.5)*(qend gt 0.2*vsup)
  let errors = errors + wrong
  let worst_ua = min(worst_ua, margin_ua)
  let worst_mv = min(worst_mv, sense_mv)
  let worst_latch_mv = min(worst_latch_mv, latch_mv)
  echo "{$case}_ua = $&margin_ua"
  echo "{$case}_sense_mv = $&sense_mv"
  echo "{$case}_latch_mv = $&latch_mv"
  let column = column + 1
end

* bias levels at the first decision
meas tran tsae0 when v(sae)=$&vhalf rise=1
let tdroop = tstart + 0.5e-9
meas tran vrd_at find v(vrd) at=tsae0
meas tran vcl_at find v(vclamp) at=tsae0
meas tran rbl1_at find v(rbl1) at=tsae0
meas tran rbl2_at find v(rbl2) at=tsae0
meas tran rbl3_at find v(rbl3) at=tsae0
meas tran sd2_at find v(xs2.sd) at=tsae0
meas tran rwl1_min min v(rwl1) from=$&tdroop to=tsae0
meas tran rwlload_min min v(rwlload) from=$&tdroop to=tsae0
meas tran sd_high max v(xs3.sd)

let vclamp_over_vrd_mv = (vcl_at - vrd_at)*1e3
let zero_rbl_mv        = (max(rbl1_at, rbl3_at) - vrd_at)*1e3
let rbl_error_mv       = (rbl2_at - vrd_at)*1e3
let clamp_vds_mv       = (sd2_at - rbl2_at)*1e3
let droop_mv           = (vrd_at - min(rwl1_min, rwlload_min))*1e3

echo "errors = $&errors"
echo "sr_settle_mv = $&sr_settle_mv"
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
