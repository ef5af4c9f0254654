HABIT average power at 100 MHz with alternating writes and reads
* ==============================================================================
* power.sp  average power, alternating writes and reads at 100 MHz
* ==============================================================================
* Thirty-two cycles alternate a write of a checkerboard row and a read of the
* same row. Power is averaged over those cycles from every supply, every bench
* level and every input source, so the control logic and the input loads are
* included.

.include cells/habit_vpp.spice
.include cells/habit_sense.spice
.include cells/habit_wdrv.spice
.include cells/habit_rowdrv.spice
.include cells/habit_macro.spice
.include build/stimulus/power.inc
.include build/state/power_state.inc

.param one_level  = {vdd}
.param zero_level = 0.3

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
+ vpp vref vrd vbb vdd vdd18 0 habit_macro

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
* Every cell starts opposite to the first value written to it, and every
* reference cell at zero (state include). trtol = 1 and reltol = 1e-3,
* as in the pattern bench, put 11 or more time points through each StrongARM
* regeneration at ff_hot, the fastest corner.

.options klu reltol=1e-3 trtol=1

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vdd vdd18 vrds vbbs vrefs clk_s rst_s ce_s we_s a0_s a1_s a2_s a3_s d0_s d1_s d2_s d3_s d4_s d5_s d6_s d7_s d8_s d9_s d10_s d11_s d12_s d13_s d14_s d15_s
+ i(vdd) i(vdd18) i(vrds) i(vbbs) i(vrefs) i(vclks) i(vrsts) i(vces) i(vwes) i(va0s) i(va1s) i(va2s) i(va3s)
+ i(vd0s) i(vd1s) i(vd2s) i(vd3s) i(vd4s) i(vd5s) i(vd6s) i(vd7s) i(vd8s) i(vd9s) i(vd10s) i(vd11s) i(vd12s) i(vd13s) i(vd14s) i(vd15s)
let tstop = first + 32*cycle
tran 200p $&tstop

* delivered power of each source, averaged over the 32 cycles
let p_vdd   = -v(vdd)*i(vdd)
let p_vdd18 = -v(vdd18)*i(vdd18)
let p_vrd   = -v(vrds)*i(vrds)
let p_vbb   = -v(vbbs)*i(vbbs)
let p_vref  = -v(vrefs)*i(vrefs)
let p_in    = -v(clk_s)*i(vclks) - v(rst_s)*i(vrsts) - v(ce_s)*i(vces) - v(we_s)*i(vwes)
let p_in    = p_in - v(a0_s)*i(va0s) - v(a1_s)*i(va1s) - v(a2_s)*i(va2s) - v(a3_s)*i(va3s)
let p_in    = p_in - v(d0_s)*i(vd0s)
let p_in    = p_in - v(d1_s)*i(vd1s)
let p_in    = p_in - v(d2_s)*i(vd2s)
let p_in    = p_in - v(d3_s)*i(vd3s)
let p_in    = p_in - v(d4_s)*i(vd4s)
let p_in    = p_in - v(d5_s)*i(vd5s)
let p_in    = p_in - v(d6_s)*i(vd6s)
let p_in    = p_in - v(d7_s)*i(vd7s)
let p_in    = p_in - v(d8_s)*i(vd8s)
let p_in    = p_in - v(d9_s)*i(vd9s)
let p_in    = p_in - v(d10_s)*i(vd10s)
let p_in    = p_in - v(d11_s)*i(vd11s)
let p_in    = p_in - v(d12_s)*i(vd12s)
let p_in    = p_in - v(d13_s)*i(vd13s)
let p_in    = p_in - v(d14_s)*i(vd14s)
let p_in    = p_in - v(d15_s)*i(vd15s)
let p_total = p_vdd + p_vdd18 + p_vrd + p_vbb + p_vref + p_in

meas tran vdd_w   avg p_vdd   from=$&first to=$&tstop
meas tran vdd18_w avg p_vdd18 from=$&first to=$&tstop
meas tran vrd_w   avg p_vrd   from=$&first to=$&tstop
meas tran vbb_w   avg p_vbb   from=$&first to=$&tstop
meas tran vref_w  avg p_vref  from=$&first to=$&tstop
meas tran in_w    avg p_in    from=$&first to=$&tstop
meas tran total_w avg p_total from=$&first to=$&tstop

let total_mw = total_w*1e3
let vdd_mw   = vdd_w*1e3
let vdd18_mw = vdd18_w*1e3
let vrd_mw   = vrd_w*1e3
let vbb_mw   = vbb_w*1e3
let vref_mw  = vref_w*1e3
let in_mw    = in_w*1e3
echo "total_mw = $&total_mw"
echo "vdd_mw = $&vdd_mw"
echo "vdd18_mw = $&vdd18_mw"
echo "vrd_mw = $&vrd_mw"
echo "vbb_mw = $&vbb_mw"
echo "vref_mw = $&vref_mw"
echo "inputs_mw = $&in_mw"
.endc
.end
