HABIT VPP regulator start-up from rail ramps of 1 us and 100 us, codes 0 and 7
* ==============================================================================
* vpp_start.sp  VPP settling and peak after power-up
* ==============================================================================

.include cells/habit_vpp.spice

.csparam vsup  = {vdd}
.csparam vhigh = {vdd18}

* ------------------------------------------------------------------------------
* Supplies and bench levels
* ------------------------------------------------------------------------------
* VDD18 and VDD rise together from 0. The control block sets the ramp time. VREF
* is a bench level and is present from the start.

VDD    vdd    0      pwl(0 0 1u {vdd})
VDD18  vdd18s 0      pwl(0 0 1u {vdd18})
RVDD18 vdd18s vdd18  1
VREFS  vrefs  0      {vref}
RVREF  vrefs  vref   1k

* trim pins at ground for code 0, set to follow VDD for code 7
VT     trims  0      pwl(0 0 1u 0)
RT0    trims  trim0  1k
RT1    trims  trim1  1k
RT2    trims  trim2  1k

* ------------------------------------------------------------------------------
* Regulator
* ------------------------------------------------------------------------------

XVPP   vref trim0 trim1 trim2 vpp vdd18 vdd 0 habit_vpp

* ------------------------------------------------------------------------------
* Row drivers and array as the VPP load
* ------------------------------------------------------------------------------
* Every select stays low and all bitlines sit at VRD, so the sixteen rows are
* alike. Their word lines are tied at the array's ports and driven by one row
* with m=16.

VVRD   vrds   0      {vrd}
RVRD   vrds   vrd    2
VVBB   vbbs   0      {vbb}
RVBB   vbbs   vbb    2
VLOW   low    0      0

XROWS  low low rwl wwl vpp vbb vrd vdd 0 habit_rowdrv_row m=16
XARR   wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd
+ vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd
+ vdd 0 habit_array

* ------------------------------------------------------------------------------
* Both codes from a dead start, fast and slow rail
* ------------------------------------------------------------------------------
* The settling time is the last instant at which VPP lies more than 45 mV from
* its target, counted from the start of the 1 us ramp and from the end of the
* 100 us ramp, since VPP cannot reach its target before VDD18 does. A run whose
* last point is still outside the band gets 1000 us. The peak is the highest VPP
* of all four runs.
* The last tran argument caps the step, at 0.1 us for the fast ramp and 0.5 us
* for the slow one, and the step control refines both where VPP moves. With a
* 2 us cap the slow ramp stopped with a time step too small at the soft-start
* handover in one run of ten.

.control
set num_threads=1
save vpp

let settle = vector(4)
let peak   = vector(4)
let n = 0
foreach ramp 1u 100u
  foreach code 0 7
    let rise  = $ramp
    let level = vsup*$code/7
    alter @vdd[pwl]   = [ 0 0 $&rise $&vsup ]
    alter @vdd18[pwl] = [ 0 0 $&rise $&vhigh ]
    alter @vt[pwl]    = [ 0 0 $&rise $&level ]
    if rise lt 10u
      let origin = 0
      tran 20n 10u 0 0.1u
    else
      let origin = rise
      tran 0.5u 110u 0 0.5u
    end
    let target  = 1.2 + 0.04*$code
    let outside = abs(v(vpp) - target) gt 0.045
    let last    = length(time) - 1
    let settle[n] = vecmax((time - origin)*outside) + 1e-3*outside[last]
    let peak[n]   = vecmax(v(vpp))
    destroy
    let n = n + 1
  end
end

let settle_us = 1e6*vecmax(settle)
let peak_v    = vecmax(peak)
echo "settle_us = $&settle_us"
echo "peak_v = $&peak_v"
.endc
.end
