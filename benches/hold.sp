HABIT checkerboard held for 20 us with the clock stopped
* ==============================================================================
* hold.sp  checkerboard read back after a 20 us stopped clock
* ==============================================================================
* Cycles 0 to 15 write a checkerboard. The clock then stays low for 20 us, with
* the write drivers released and every bitline parked at VRD, and cycles 16 to
* 31 read every row. The trim code is the middle code 4 until the trim
* procedure picks one.

.include cells/habit_vpp.spice
.include cells/habit_macro.spice
.include build/stimulus/hold.inc

.csparam vsup   = {vdd}
.csparam first  = {first_edge}
.csparam cycle  = {period}
.csparam stop   = {stop_time}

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

.ic v(q0)={vdd} v(q1)=0 v(q2)={vdd} v(q3)=0 v(q4)={vdd} v(q5)=0 v(q6)={vdd} v(q7)=0 v(q8)={vdd} v(q9)=0 v(q10)={vdd} v(q11)=0 v(q12)={vdd} v(q13)=0 v(q14)={vdd} v(q15)=0

* ------------------------------------------------------------------------------
* Operating-point hints
* ------------------------------------------------------------------------------
* Idle logic levels of the row drivers and the sense timing chain. Without them
* the operating point needs gmin stepping, which costs more than the transient.

.nodeset v(xmac.xrow.x0.lsx)={vbb+1.66} v(xmac.xrow.x0.lsy)={vbb} v(xmac.xrow.x0.lsb)={vbb} v(xmac.xrow.x0.wsb)={vdd} v(xmac.xrow.x0.rsb)={vdd} v(xmac.xrow.x0.rdrv)=0
.nodeset v(xmac.xrow.x1.lsx)={vbb+1.66} v(xmac.xrow.x1.lsy)={vbb} v(xmac.xrow.x1.lsb)={vbb} v(xmac.xrow.x1.wsb)={vdd} v(xmac.xrow.x1.rsb)={vdd} v(xmac.xrow.x1.rdrv)=0
.nodeset v(xmac.xrow.x2.lsx)={vbb+1.66} v(xmac.xrow.x2.lsy)={vbb} v(xmac.xrow.x2.lsb)={vbb} v(xmac.xrow.x2.wsb)={vdd} v(xmac.xrow.x2.rsb)={vdd} v(xmac.xrow.x2.rdrv)=0
.nodeset v(xmac.xrow.x3.lsx)={vbb+1.66} v(xmac.xrow.x3.lsy)={vbb} v(xmac.xrow.x3.lsb)={vbb} v(xmac.xrow.x3.wsb)={vdd} v(xmac.xrow.x3.rsb)={vdd} v(xmac.xrow.x3.rdrv)=0
.nodeset v(xmac.xrow.x4.lsx)={vbb+1.66} v(xmac.xrow.x4.lsy)={vbb} v(xmac.xrow.x4.lsb)={vbb} v(xmac.xrow.x4.wsb)={vdd} v(xmac.xrow.x4.rsb)={vdd} v(xmac.xrow.x4.rdrv)=0
.nodeset v(xmac.xrow.x5.lsx)={vbb+1.66} v(xmac.xrow.x5.lsy)={vbb} v(xmac.xrow.x5.lsb)={vbb} v(xmac.xrow.x5.wsb)={vdd} v(xmac.xrow.x5.rsb)={vdd} v(xmac.xrow.x5.rdrv)=0
.nodeset v(xmac.xrow.x6.lsx)={vbb+1.66} v(xmac.xrow.x6.lsy)={vbb} v(xmac.xrow.x6.lsb)={vbb} v(xmac.xrow.x6.wsb)={vdd} v(xmac.xrow.x6.rsb)={vdd} v(xmac.xrow.x6.rdrv)=0
.nodeset v(xmac.xrow.x7.lsx)={vbb+1.66} v(xmac.xrow.x7.lsy)={vbb} v(xmac.xrow.x7.lsb)={vbb} v(xmac.xrow.x7.wsb)={vdd} v(xmac.xrow.x7.rsb)={vdd} v(xmac.xrow.x7.rdrv)=0
.nodeset v(xmac.xrow.x8.lsx)={vbb+1.66} v(xmac.xrow.x8.lsy)={vbb} v(xmac.xrow.x8.lsb)={vbb} v(xmac.xrow.x8.wsb)={vdd} v(xmac.xrow.x8.rsb)={vdd} v(xmac.xrow.x8.rdrv)=0
.nodeset v(xmac.xrow.x9.lsx)={vbb+1.66} v(xmac.xrow.x9.lsy)={vbb} v(xmac.xrow.x9.lsb)={vbb} v(xmac.xrow.x9.wsb)={vdd} v(xmac.xrow.x9.rsb)={vdd} v(xmac.xrow.x9.rdrv)=0
.nodeset v(xmac.xrow.x10.lsx)={vbb+1.66} v(xmac.xrow.x10.lsy)={vbb} v(xmac.xrow.x10.lsb)={vbb} v(xmac.xrow.x10.wsb)={vdd} v(xmac.xrow.x10.rsb)={vdd} v(xmac.xrow.x10.rdrv)=0
.nodeset v(xmac.xrow.x11.lsx)={vbb+1.66} v(xmac.xrow.x11.lsy)={vbb} v(xmac.xrow.x11.lsb)={vbb} v(xmac.xrow.x11.wsb)={vdd} v(xmac.xrow.x11.rsb)={vdd} v(xmac.xrow.x11.rdrv)=0
.nodeset v(xmac.xrow.x12.lsx)={vbb+1.66} v(xmac.xrow.x12.lsy)={vbb} v(xmac.xrow.x12.lsb)={vbb} v(xmac.xrow.x12.wsb)={vdd} v(xmac.xrow.x12.rsb)={vdd} v(xmac.xrow.x12.rdrv)=0
.nodeset v(xmac.xrow.x13.lsx)={vbb+1.66} v(xmac.xrow.x13.lsy)={vbb} v(xmac.xrow.x13.lsb)={vbb} v(xmac.xrow.x13.wsb)={vdd} v(xmac.xrow.x13.rsb)={vdd} v(xmac.xrow.x13.rdrv)=0
.nodeset v(xmac.xrow.x14.lsx)={vbb+1.66} v(xmac.xrow.x14.lsy)={vbb} v(xmac.xrow.x14.lsb)={vbb} v(xmac.xrow.x14.wsb)={vdd} v(xmac.xrow.x14.rsb)={vdd} v(xmac.xrow.x14.rdrv)=0
.nodeset v(xmac.xrow.x15.lsx)={vbb+1.66} v(xmac.xrow.x15.lsy)={vbb} v(xmac.xrow.x15.lsb)={vbb} v(xmac.xrow.x15.wsb)={vdd} v(xmac.xrow.x15.rsb)={vdd} v(xmac.xrow.x15.rdrv)=0
.nodeset v(xmac.xsen.d1)={vdd} v(xmac.xsen.d2)=0 v(xmac.xsen.d3)={vdd} v(xmac.xsen.d4)=0 v(xmac.xsen.saeb)={vdd} v(xmac.xsen.sae)=0 v(xmac.xsen.rphb)={vdd}

* ------------------------------------------------------------------------------
* Run and compare
* ------------------------------------------------------------------------------

.control
set num_threads=1
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vpp
let tstop = first + 32*cycle + stop
tran 50p $&tstop 0 20n

let errors  = 0
let checked = 0
foreach n 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let tsample = first + $n*cycle + stop + 9.5e-9
  let row     = $n - 16*floor($n/16)
  let inverse = 0
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran qbit find v(q$c) at=$&tsample
    let x       = row + $c + inverse
    let expect  = x - 2*floor(x/2)
    let wrong   = (expect gt 0.5)*(qbit lt 0.8*vsup) + (expect lt 0.5)*(qbit gt 0.2*vsup)
    let errors  = errors + wrong
    let checked = checked + 1
  end
end

echo "errors = $&errors"
echo "bits_checked = $&checked"
.endc
.end
