HABIT read disturb, solid ones with one zero and the inverse
* ==============================================================================
* disturb.sp  solid ones with one zero, then the inverse
* ==============================================================================
* The array starts with ones everywhere but row 5, column 9, and cycles 0 to 15
* read every row; a second run does the same with the inverse stored. Reading a
* row among solid ones pulls every deselected RWL down through the sneak current
* of fifteen columns, which is the case that can turn the lone zero into a one.
*
* The control logic runs with its flip-flops and latches in XSPICE
* (habit_ctrl_mixed); its clock gates, delay chain and every gate that drives
* another block stay transistors.

.include cells/habit_vpp.spice
.include cells/habit_sense.spice
.include cells/habit_wdrv.spice
.include cells/habit_rowdrv.spice
.include build/habit_ctrl_mixed.spice
.include build/habit_macro_mixed.spice
.include build/stimulus/disturb.inc
.include build/state/disturb_state.inc

* Stored levels of the state include, solid ones with one zero or, with
* inverse = 1, the inverse. Writes of the two patterns at tt and ff_hot left
* ones 22 to 47 mV above VDD and zeros between 0.23 V and 0.33 V.
.param inverse     = 0
.param one_level   = {vdd+0.03}
.param zero_level  = 0.33
.param solid_level = {one_level+inverse*(zero_level-one_level)}
.param lone_level  = {zero_level+inverse*(one_level-zero_level)}

.csparam vsup   = {vdd}
.csparam first  = {first_edge}
.csparam cycle  = {period}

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
* Macro
* ------------------------------------------------------------------------------

XMAC  clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ trim0 trim1 trim2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vpp vref vrd vbb vdd vdd18 0 habit_macro_mixed

* output loads
CQ0   q0 0 10f
CQ1   q1 0 10f
CQ2   q2 0 10f
CQ3   q3 0 10f
CQ4   q4 0 10f
CQ5   q5 0 10f
CQ6   q6 0 10f
CQ7   q7 0 10f
CQ8   q8 0 10f
CQ9   q9 0 10f
CQ10  q10 0 10f
CQ11  q11 0 10f
CQ12  q12 0 10f
CQ13  q13 0 10f
CQ14  q14 0 10f
CQ15  q15 0 10f

* ------------------------------------------------------------------------------
* Numerics
* ------------------------------------------------------------------------------
* Every cell and reference cell starts at its stored level, and every output
* opposite to the first value read (state include). Each pattern is set by
* alterparam and reset. The read pacing source of the inputs puts a time point
* every 60 ps over the SAE edge and the StrongARM decision of every read, at
* least 10 through each regeneration at every corner, as in the pattern bench.
* Elsewhere the truncation error at reltol = 1e-3 and the 0.2 ns step limit set
* the step.

* ngspice cuts trtol to 1 in any circuit with XSPICE devices, so the control
* block sets xtrtol to keep the default of 7 that the bench was signed with
* (design notes, 6.10).

.options klu reltol=1e-3

* ------------------------------------------------------------------------------
* Run and compare
* ------------------------------------------------------------------------------

.control
set num_threads=1
set xtrtol=7
let tstop   = first + 16*cycle
let pattern_errors = vector(2)
let pattern_bits   = vector(2)

* each pattern from its own stored state
foreach inverse 0 1
  alterparam inverse = $inverse
  reset
  save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vpp
  tran 200p $&tstop

  let wrong_bits = 0
  let read_bits  = 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let tsample = first + $row*cycle + 9.5e-9
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let qbit = 0.5*vsup
      meas tran qbit find v(q$c) at=$&tsample
      let lone   = (abs($row - 5) lt 0.5)*(abs($c - 9) lt 0.5)
      let base   = 1 - lone
      let expect = base + $inverse*(1 - 2*base)
      let wrong  = (expect gt 0.5)*(qbit lt 0.8*vsup) + (expect lt 0.5)*(qbit gt 0.2*vsup)
      let wrong_bits = wrong_bits + wrong
      let read_bits  = read_bits + 1
    end
  end
  let pattern_errors[$inverse] = wrong_bits
  let pattern_bits[$inverse]   = read_bits
  destroy
end

let errors  = pattern_errors[0] + pattern_errors[1]
let checked = pattern_bits[0] + pattern_bits[1]
echo "errors = $&errors"
echo "bits_checked = $&checked"
.endc
.end
