HABIT VPP regulator loop gain, codes 0 and 7, idle and write burst
* ==============================================================================
* loop.sp  VPP regulator phase margin and crossover
* ==============================================================================

.include cells/habit_rowdrv.spice

.csparam vsup = {vdd}

* ------------------------------------------------------------------------------
* Supplies and bench levels
* ------------------------------------------------------------------------------

VDD    vdd    0      {vdd}
VDD18  vdd18s 0      {vdd18}
RVDD18 vdd18s vdd18  1
VREFS  vrefs  0      {vref}
RVREF  vrefs  vref   1k

* static trim pins
VT0    trim0s 0      0
RT0    trim0s trim0  1k
VT1    trim1s 0      0
RT1    trim1s trim1  1k
VT2    trim2s 0      0
RT2    trim2s trim2  1k

* ------------------------------------------------------------------------------
* Regulator, opened at the feedback tap
* ------------------------------------------------------------------------------
* The loop is broken by series voltage injection between the tap switch output
* and the OTA input. The OTA input is a gate of a few femtofarads against a tap
* of about 20 kohm, so the injection point sees a near-ideal impedance ratio
* below 100 MHz.

XOTA   vref fb_amp drive biasp vdd18 0 habit_vpp_ota
XSTAGE drive biasp fb_tap trim0 trim1 trim2 vpp vdd18 vdd 0 habit_vpp_stage
VINJ   fb_amp fb_tap dc 0 ac 1

* ------------------------------------------------------------------------------
* Row drivers and array as the VPP load
* ------------------------------------------------------------------------------
* Every select stays low and all bitlines sit at VRD. The write burst is its
* average current, 0.1 pC every 10 ns, as a DC load.

VVRD   vrds   0      {vrd}
RVRD   vrds   vrd    2
VVBB   vbbs   0      {vbb}
RVBB   vbbs   vbb    2
VLOW   low    0      0

XROW   low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vpp vbb vrd vdd 0 habit_rowdrv
XARR   wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd
+ vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd
+ vdd 0 habit_array

IWRITE vpp    0      dc 0

* ------------------------------------------------------------------------------
* Four loop responses
* ------------------------------------------------------------------------------

.control
set num_threads=1
save fb_amp fb_tap

let margin = vector(4)
let cross  = vector(4)
let gain   = vector(4)
let n = 0
foreach code 0 7
  foreach load 0 10u
    let level = vsup*$code/7
    alter vt0 = $&level
    alter vt1 = $&level
    alter vt2 = $&level
    alter iwrite = $load
    ac dec 20 10 200meg
    let loop_gain  = -v(fb_tap)/v(fb_amp)
    let loop_db    = db(loop_gain)
    let loop_phase = 180/pi*cph(loop_gain)
    let fc = 0
    meas ac fc when loop_db=0 fall=1
    let phase_c = -180
    if fc gt 0
      meas ac phase_c find loop_phase at=fc
    end
    let margin[n] = 180 + phase_c
    let cross[n]  = fc
    let gain[n]   = loop_db[0]
    destroy
    let n = n + 1
  end
end

let phase_margin_deg  = vecmin(margin)
let crossover_min_mhz = vecmin(cross)/1e6
let crossover_max_mhz = vecmax(cross)/1e6
let dc_gain_min_db    = vecmin(gain)
let dc_gain_max_db    = vecmax(gain)
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_min_mhz = $&crossover_min_mhz"
echo "crossover_max_mhz = $&crossover_max_mhz"
echo "dc_gain_min_db = $&dc_gain_min_db"
echo "dc_gain_max_db = $&dc_gain_max_db"
.endc
.end
