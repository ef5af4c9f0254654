HABIT one cell of each data value after a 20 us hold
* ==============================================================================
* hold_cell.sp  both data values after a 20 us hold
* ==============================================================================
* Row 0 is written with a one in column 0 and a zero in column 1; every other
* cell holds a one. The write drivers then hold each of the two bitlines at the
* opposite value for the whole hold, as writes to other rows would, and the
* reference bitline at VDD. Row 0 is read at the end.

.include cells/habit_vpp.spice
.include build/state/hold_cell_state.inc

.param one_level  = {vdd}
.param zero_level = 0.35
.param thold      = 20u
.param trelease   = {thold + 8n}
.param tread      = {thold + 12n}
.param pace       = 200p
.csparam vsup     = {vdd}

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

VWSEL wsels 0  pwl(0 0 2.15n 0 2.25n {vdd} 6.65n {vdd} 6.75n 0)
RWSEL wsels wsel0 200
VDEN  dens  0  pwl(0 0 1n 0 1.1n {vdd} {trelease} {vdd} {trelease+100p} 0)
RDEN  dens  den  200
VD0   d0s   0  pwl(0 {vdd} 8n {vdd} 8.1n 0)
RD0   d0s   d0   200
VD1   d1s   0  pwl(0 0 8n 0 8.1n {vdd})
RD1   d1s   d1   200
VRPH  rphs  0  pwl(0 0 {tread} 0 {tread+100p} {vdd} {tread+5n} {vdd} {tread+5.1n} 0)
RRPH  rphs  rph  200
VRSEL rsels 0  pwl(0 0 {tread+150p} 0 {tread+250p} {vdd} {tread+5.15n} {vdd} {tread+5.25n} 0)
RRSEL rsels rsel0 200
RRS1  rsel1    0 1k
RRSL  rselload 0 1k
RWS1  wsel1    0 1k
RWSL  wselload 0 1k

* ------------------------------------------------------------------------------
* Macro slice
* ------------------------------------------------------------------------------
* Zero-volt sources on the two bitlines under test and the reference bitline
* measure the current that each clamp takes from its column.
*
* The extracted array is whole. Columns 0 to 2, column 15 beside the reference
* and the reference keep their own sense and write columns. Columns 3 to 14 hold
* ones and only load the word lines: their read and write bitlines are tied at
* the array's ports and share one sense column and one write column with m=12,
* whose twelve copies take one mismatch draw.

XVPP  vref trim0 trim1 trim2 vpp vdd18 vdd 0 habit_vpp

XR0    rsel0    wsel0    rwl0    wwl0    vpp vbb vrd vdd 0 habit_rowdrv_row
XR1    rsel1    wsel1    rwl1    wwl1    vpp vbb vrd vdd 0 habit_rowdrv_row
XRLOAD rselload wselload rwlload wwlload vpp vbb vrd vdd 0 habit_rowdrv_row m=14

XEN    den deni denb vdd 0 habit_wdrv_enable
XC0    d0  deni denb wbl0    vrd vdd 0 habit_wdrv_col
XC1    d1  deni denb wbl1    vrd vdd 0 habit_wdrv_col
XC2    vdd deni denb wbl2    vrd vdd 0 habit_wdrv_col
XCLOAD vdd deni denb wblload vrd vdd 0 habit_wdrv_col m=12
XC15   vdd deni denb wbl15   vrd vdd 0 habit_wdrv_col
XCR    vdd deni denb wblr    vrd vdd 0 habit_wdrv_col

XARR  wwl0 wwl1 wwlload wwlload wwlload wwlload wwlload wwlload wwlload wwlload
+ wwlload wwlload wwlload wwlload wwlload wwlload
+ rwl0 rwl1 rwlload rwlload rwlload rwlload rwlload rwlload rwlload rwlload
+ rwlload rwlload rwlload rwlload rwlload rwlload
+ wbl0 wbl1 wbl2 wblload wblload wblload wblload wblload wblload wblload wblload wblload wblload
+ wblload wblload wbl15 wblr
+ rbl0a rbl1a rbl2 rblload rblload rblload rblload rblload rblload rblload rblload rblload rblload
+ rblload rblload rbl15 rblra
+ vdd 0 habit_array

VM0   rbl0  rbl0a 0
VM1   rbl1  rbl1a 0
VMR   rblr  rblra 0

XBIAS  rph rblr sr rphd rphdb vl cen vclamp vbn sae vrd vdd vdd18 0 habit_sense_bias
XS0    rbl0    sr rphd rphdb vl cen vclamp vbn sae vrd q0    vdd 0 habit_sense_column
XS1    rbl1    sr rphd rphdb vl cen vclamp vbn sae vrd q1    vdd 0 habit_sense_column
XS2    rbl2    sr rphd rphdb vl cen vclamp vbn sae vrd q2    vdd 0 habit_sense_column
XSLOAD rblload sr rphd rphdb vl cen vclamp vbn sae vrd qload vdd 0 habit_sense_column m=12
XS15   rbl15   sr rphd rphdb vl cen vclamp vbn sae vrd q15   vdd 0 habit_sense_column

CQ0   q0 0 10f
CQ1   q1 0 10f

* ------------------------------------------------------------------------------
* Numerics
* ------------------------------------------------------------------------------
* Each corner of a pacing train is a time point, so the write, the release of
* the bitlines and the read are taken in steps of under half the pace. The
* hold between them is taken in steps of at most a twentieth of its length.
* With no limit there, ngspice crossed a 20 us hold in 18 steps of up to
* 4.7 us and left the held levels 1 to 2 mV off, by amounts that moved with
* the step sequence. The trains drive nothing of the macro.

.options klu reltol=1e-3 trtol=1

VPW   pacew 0  pulse(0 1m 0.9n {pace} {pace} {pace} {3*pace} {ceil(8.1n/(3*pace))})
RPW   pacew 0  1meg
VPL   pacel 0  pulse(0 1m {trelease-0.1n} {pace} {pace} {pace} {3*pace} {ceil(3.1n/(3*pace))})
RPL   pacel 0  1meg
VPR   pacer 0  pulse(0 1m {tread-0.1n} {pace} {pace} {pace} {3*pace} {ceil(5.1n/(3*pace))})
RPR   pacer 0  1meg

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------
* Margins are clamp currents against an eighth of the reference clamp current,
* and the sense signal is SD - SR, both at the SAE edge and signed so that a
* right decision is positive.

* The stop time is set here, where numbers keep their full precision. A
* control-block substitution keeps six digits, which after a hold of
* milliseconds ends the run before the read. The held levels and the outputs
* are taken at the RPH edges, and the currents and sense nodes at the SAE
* edge, for the same reason.

.tran 1n {tread + 6n} 0 {thold/20}

.control
set num_threads=1
let vhalf = 0.5*vsup
save v(q0) v(q1) v(rph) v(sae) v(sr) v(xs0.sd) v(xs1.sd) i(vm0) i(vm1) i(vmr)
+ v(xarr.xr0_xc0_sn) v(xarr.xr0_xc1_sn) v(xarr.xr0_xcr_sn)
run

meas tran sn_one_written  find v(xarr.xr0_xc0_sn) at=10e-9
meas tran sn_zero_written find v(xarr.xr0_xc1_sn) at=10e-9
meas tran sn_one_held     find v(xarr.xr0_xc0_sn) when v(rph)=$&vhalf rise=1
meas tran sn_zero_held    find v(xarr.xr0_xc1_sn) when v(rph)=$&vhalf rise=1
meas tran sn_ref_held     find v(xarr.xr0_xcr_sn) when v(rph)=$&vhalf rise=1

meas tran tsae   when v(sae)=$&vhalf rise=last
meas tran ione   find i(vm0) when v(sae)=$&vhalf rise=last
meas tran izero  find i(vm1) when v(sae)=$&vhalf rise=last
meas tran iref   find i(vmr) when v(sae)=$&vhalf rise=last
meas tran sr_sae find v(sr) when v(sae)=$&vhalf rise=last
meas tran sdone  find v(xs0.sd) when v(sae)=$&vhalf rise=last
meas tran sdzero find v(xs1.sd) when v(sae)=$&vhalf rise=last
meas tran q0_end find v(q0) when v(rph)=$&vhalf fall=1
meas tran q1_end find v(q1) when v(rph)=$&vhalf fall=1

let trip           = iref/8
let one_margin_ua  = (ione - trip)*1e6
let zero_margin_ua = (trip - izero)*1e6
let margin_ua      = min(one_margin_ua, zero_margin_ua)
let one_sense_mv   = (sr_sae - sdone)*1e3
let zero_sense_mv  = (sdzero - sr_sae)*1e3
let sense_mv       = min(one_sense_mv, zero_sense_mv)
let errors         = (q0_end lt 0.8*vsup) + (q1_end gt 0.2*vsup)
let one_loss_mv    = (sn_one_written - sn_one_held)*1e3
let zero_rise_mv   = (sn_zero_held - sn_zero_written)*1e3
let ref_loss_mv    = (sn_one_written - sn_ref_held)*1e3

echo "errors = $&errors"
echo "margin_ua = $&margin_ua"
echo "sense_mv = $&sense_mv"
echo "one_margin_ua = $&one_margin_ua"
echo "zero_margin_ua = $&zero_margin_ua"
echo "one_sense_mv = $&one_sense_mv"
echo "zero_sense_mv = $&zero_sense_mv"
echo "one_loss_mv = $&one_loss_mv"
echo "zero_rise_mv = $&zero_rise_mv"
echo "reference_loss_mv = $&ref_loss_mv"
.endc
.end
