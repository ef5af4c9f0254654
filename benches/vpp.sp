HABIT VPP regulator, eight trim codes idle and under writes
* ==============================================================================
* vpp.sp  VPP code accuracy, steps and monotonicity
* ==============================================================================

.include cells/habit_vpp.spice
.include build/state/vpp_state.inc

.param   code = 0
.csparam vsup = {vdd}

* ------------------------------------------------------------------------------
* Supplies and bench levels
* ------------------------------------------------------------------------------

VDD    vdd    0      {vdd}
VDD18  vdd18s 0      {vdd18}
RVDD18 vdd18s vdd18  1
VREFS  vrefs  0      {vref}
RVREF  vrefs  vref   1k

* static trim pins, the bits of code
VT0    trim0s 0      {vdd*(floor(code/1)-2*floor(code/2))}
RT0    trim0s trim0  1k
VT1    trim1s 0      {vdd*(floor(code/2)-2*floor(code/4))}
RT1    trim1s trim1  1k
VT2    trim2s 0      {vdd*(floor(code/4)-2*floor(code/8))}
RT2    trim2s trim2  1k

* ------------------------------------------------------------------------------
* Regulator
* ------------------------------------------------------------------------------

XVPP   vref trim0 trim1 trim2 vpp vdd18 vdd 0 habit_vpp

* ------------------------------------------------------------------------------
* Row drivers and array as the VPP load
* ------------------------------------------------------------------------------
* Row 15 is written at 100 MHz while the burst runs, and every other select stays
* low. All bitlines sit at VRD. Rows 0 to 14 are alike, so their word lines are
* tied at the array's ports and driven by one row with m=15. VWSEL and IPRE are
* idle here and set for the burst in the control block.
* IPRE draws the average write current, 0.09 pC per cycle, during the operating
* point and stops half a cycle before the first write returns its word line to
* VPP, so that the burst starts on its own periodic state and needs no settling.

VVRD   vrds   0      {vrd}
RVRD   vrds   vrd    2
VVBB   vbbs   0      {vbb}
RVBB   vbbs   vbb    2
VLOW   low    0      0
VWSEL  wsels  0      pulse(0 0 0.5n 100p 100p 4.8n 10n)
RWSEL  wsels  wsel15 1k
IPRE   vpp    0      pwl(0 0 100p 0)

XR15   low wsel15 rwl15   wwl15   vpp vbb vrd vdd 0 habit_rowdrv_row
XRLOAD low low    rwlload wwlload vpp vbb vrd vdd 0 habit_rowdrv_row m=15
XARR   wwlload wwlload wwlload wwlload wwlload wwlload wwlload wwlload
+ wwlload wwlload wwlload wwlload wwlload wwlload wwlload wwl15
+ rwlload rwlload rwlload rwlload rwlload rwlload rwlload rwlload
+ rwlload rwlload rwlload rwlload rwlload rwlload rwlload rwl15
+ vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd
+ vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd
+ vdd 0 habit_array

* ------------------------------------------------------------------------------
* Numerics
* ------------------------------------------------------------------------------
* The state include holds every storage node at VRD through each operating
* point and hints the rows, the regulator and its trim decode at the code of
* the parameter code. Each code is therefore set by alterparam and reset, and
* both levels come from transient operating points, where the held storage
* nodes apply. With only leakage on those nodes a plain operating point has a
* singular matrix at ss_cold and ends in the transient fallback. KLU, as in the
* whole-macro benches, takes half the analysis time of the default solver here.

.options klu

* ------------------------------------------------------------------------------
* Idle and write burst, code by code
* ------------------------------------------------------------------------------

.control
set num_threads=1

let idle_v  = vector(8)
let avg_v   = vector(8)
let low_v   = vector(8)
let high_v  = vector(8)
let wwl_low = vector(8)
let target  = 1.2 + 0.04*vector(8)

* each code idle, then one whole write cycle at 100 MHz
let code = 0
while code < 8
  alterparam code = $&code
  reset
  save vpp wwl15
  tran 0.2n 0.2n
  let idle_v[code] = v(vpp)[0]
  destroy

  alter @vwsel[pulse] = [ 0 $&vsup 0.5n 100p 100p 4.8n 10n ]
  alter @ipre[pwl]    = [ 0 9u 100p 0 ]
  tran 0.2n 10.5n
  meas tran vavg  avg v(vpp) from=0.5n to=10.5n
  meas tran vlow  min v(vpp) from=0.5n to=10.5n
  meas tran vhigh max v(vpp) from=0.5n to=10.5n
  meas tran wlow  min v(wwl15) from=0.5n to=10.5n
  let avg_v[code]   = vavg
  let low_v[code]   = vlow
  let high_v[code]  = vhigh
  let wwl_low[code] = wlow
  destroy
  let code = code + 1
end

* figures, the worse of idle and writes; a write whose WWL stays above 0 V is missed
let step_idle  = idle_v[1,7] - idle_v[0,6]
let step_burst = avg_v[1,7]  - avg_v[0,6]
let worst      = vector(7)
let worst[0]   = vecmin(step_idle)
let worst[1]   = vecmin(step_burst)
let worst[2]   = vecmax(step_idle)
let worst[3]   = vecmax(step_burst)
let worst[4]   = vecmax(abs(idle_v - target))
let worst[5]   = vecmax(abs(low_v - target))
let worst[6]   = vecmax(abs(high_v - target))

let step_min_mv        = 1e3*vecmin(worst[0,1])
let step_max_mv        = 1e3*vecmax(worst[2,3])
let error_max_mv       = 1e3*vecmax(worst[4,6])
let nonmonotonic_steps = 7*mean(step_idle le 0) + 7*mean(step_burst le 0)
let missed_writes      = 8*mean(wwl_low gt 0)
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "error_max_mv = $&error_max_mv"
echo "nonmonotonic_steps = $&nonmonotonic_steps"
echo "missed_writes = $&missed_writes"
.endc
.end
