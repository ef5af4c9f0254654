HABIT control logic phases, DEN hold and glitches
* ==============================================================================
* ctrl.sp  control logic phases, DEN hold and glitches
* ==============================================================================

.include cells/habit_sense.spice
.include cells/habit_wdrv.spice

.csparam vsup = {vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD    vdd    0  {vdd}
VDD18  vdd18  0  {vdd18}
VRD    vrd    0  {vrd}

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
* Ten cycles with rising edges from 10 ns to 100 ns. The clock then stops low, so
* the last write shows DEN releasing on its own.

VCLK  clk_in  0  pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n 10)
RCLK  clk_in  clk  50

VRST  rst_in  0  pwl(0 0  12n 0  12.1n {vdd})
RRST  rst_in  rst_n  1k

* ------------------------------------------------------------------------------
* Commands
* ------------------------------------------------------------------------------
* Inputs move 0.5 ns after each rising edge, while the latches are closed.
*
*   edge   10     20    30     40      50    60     70     80    90    100
*   op     write  idle  write  write   read  write  read   read  idle  write
*   A      15     0     3      12      3     5      12     5     5     10
*   D      FFFF   0000  5555   AAAA    0000  FFFF   0000   0000  0000  5555
*
* The first write falls inside the reset and must leave every output low.

VCE  ce_in  0  pwl(     0 0         0.5n 0         0.6n {vdd}    10.5n {vdd}
+                   10.6n 0        20.5n 0        20.6n {vdd}    80.5n {vdd}
+                   80.6n 0        90.5n 0        90.6n {vdd})
VWE  we_in  0  pwl(     0 0         0.5n 0         0.6n {vdd}    10.5n {vdd}
+                   10.6n 0        20.5n 0        20.6n {vdd}    40.5n {vdd}
+                   40.6n 0        50.5n 0        50.6n {vdd}    60.5n {vdd}
+                   60.6n 0        90.5n 0        90.6n {vdd})
RCE  ce_in  ce  1k
RWE  we_in  we  1k

VA0  a0_in  0  pwl(     0 0         0.5n 0         0.6n {vdd}    10.5n {vdd}
+                   10.6n 0        20.5n 0        20.6n {vdd}    30.5n {vdd}
+                   30.6n 0        40.5n 0        40.6n {vdd}    60.5n {vdd}
+                   60.6n 0        70.5n 0        70.6n {vdd}    90.5n {vdd}
+                   90.6n 0)
VA1  a1_in  0  pwl(     0 0         0.5n 0         0.6n {vdd}    10.5n {vdd}
+                   10.6n 0        20.5n 0        20.6n {vdd}    30.5n {vdd}
+                   30.6n 0        40.5n 0        40.6n {vdd}    50.5n {vdd}
+                   50.6n 0        90.5n 0        90.6n {vdd})
VA2  a2_in  0  pwl(     0 0         0.5n 0         0.6n {vdd}    10.5n {vdd}
+                   10.6n 0        30.5n 0        30.6n {vdd}    40.5n {vdd}
+                   40.6n 0        50.5n 0        50.6n {vdd}    90.5n {vdd}
+                   90.6n 0)
VA3  a3_in  0  pwl(     0 0         0.5n 0         0.6n {vdd}    10.5n {vdd}
+                   10.6n 0        30.5n 0        30.6n {vdd}    40.5n {vdd}
+                   40.6n 0        60.5n 0        60.6n {vdd}    70.5n {vdd}
+                   70.6n 0        90.5n 0        90.6n {vdd})
RA0  a0_in  a0  1k
RA1  a1_in  a1  1k
RA2  a2_in  a2  1k
RA3  a3_in  a3  1k

* data, even and odd bits
VDE  de_in  0  pwl(     0 0         0.5n 0         0.6n {vdd}    10.5n {vdd}
+                   10.6n 0        20.5n 0        20.6n {vdd}    30.5n {vdd}
+                   30.6n 0        50.5n 0        50.6n {vdd}    60.5n {vdd}
+                   60.6n 0        90.5n 0        90.6n {vdd})
VDO  do_in  0  pwl(     0 0         0.5n 0         0.6n {vdd}    10.5n {vdd}
+                   10.6n 0        30.5n 0        30.6n {vdd}    40.5n {vdd}
+                   40.6n 0        50.5n 0        50.6n {vdd}    60.5n {vdd}
+                   60.6n 0)
RD0   de_in  d0   1k
RD1   do_in  d1   1k
RD2   de_in  d2   1k
RD3   do_in  d3   1k
RD4   de_in  d4   1k
RD5   do_in  d5   1k
RD6   de_in  d6   1k
RD7   do_in  d7   1k
RD8   de_in  d8   1k
RD9   do_in  d9   1k
RD10  de_in  d10  1k
RD11  do_in  d11  1k
RD12  de_in  d12  1k
RD13  do_in  d13  1k
RD14  de_in  d14  1k
RD15  do_in  d15  1k

* ------------------------------------------------------------------------------
* Control logic and its next stages
* ------------------------------------------------------------------------------

XCTRL clk rst_n ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ al0 al1 al2 al3 rph wph den
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ vdd 0 habit_ctrl

XDEC al0 al1 al2 al3 rph wph
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ vdd 0 habit_decoder

XWDRV dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 den
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblr
+ vrd vdd 0 habit_wdrv

* RPH also gates the sense amplifiers, whose read bitlines sit at VRD here
XSEN vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd vrd rph
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vrd vdd vdd18 0 habit_sense

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save clk rph wph den al0 al1 al2 al3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
tran 200p 115n

* delays
let mid = 0.5*vsup
meas tran rph_rise_s  trig v(clk) val=$&mid td=49n rise=1   targ v(rph) val=$&mid td=49n rise=1
meas tran wph_rise_s  trig v(clk) val=$&mid td=59n rise=1   targ v(wph) val=$&mid td=59n rise=1
meas tran den_rise_s  trig v(clk) val=$&mid td=59n rise=1   targ v(den) val=$&mid td=59n rise=1
meas tran den_hold_s  trig v(clk) val=$&mid td=64n fall=1   targ v(den) val=$&mid td=64n fall=1
meas tran den_stop_s  trig v(clk) val=$&mid td=104n fall=1  targ v(den) val=$&mid td=104n fall=1

* sample pairs
let n     = length(time)
let t     = time[1,n-1]
let low   = 0.2*vsup
let high  = 0.8*vsup
let clkhi = v(clk)[1,n-1] gt mid
let none  = t lt 0

* windows around the rising edges of each kind of cycle
let reads  = none
let writes = none
let edges  = none
foreach e 50 70 80
  let reads = reads or ((t ge $e*1n) and (t le ($e+1)*1n))
end
foreach e 30 40 60 100
  let writes = writes or ((t ge $e*1n) and (t le ($e+1)*1n))
end
foreach e 10 20 30 40 50 60 70 80 90 100
  let edges = edges or ((t ge $e*1n) and (t le ($e+1)*1n))
end
let readends  = none
let writeends = none
let denends   = none
foreach e 50 70 80
  let readends = readends or ((t ge ($e+5)*1n) and (t le ($e+6)*1n))
end
foreach e 30 40 60 100
  let writeends = writeends or ((t ge ($e+5)*1n) and (t le ($e+6)*1n))
  let denends   = denends or ((t ge ($e+5)*1n) and (t le ($e+10)*1n))
end

* glitches: phase edges outside their windows, AL moving under a high clock, DQ
* moving away from a rising edge
let glitches = 0
let up = (v(rph)[1,n-1] gt low) gt (v(rph)[0,n-2] gt low)
let dn = (v(rph)[1,n-1] lt high) gt (v(rph)[0,n-2] lt high)
let glitches = glitches + mean(up and not reads)*length(up) + mean(dn and not readends)*length(dn)
let up = (v(wph)[1,n-1] gt low) gt (v(wph)[0,n-2] gt low)
let dn = (v(wph)[1,n-1] lt high) gt (v(wph)[0,n-2] lt high)
let glitches = glitches + mean(up and not writes)*length(up) + mean(dn and not writeends)*length(dn)
let up = (v(den)[1,n-1] gt low) gt (v(den)[0,n-2] gt low)
let dn = (v(den)[1,n-1] lt high) gt (v(den)[0,n-2] lt high)
let glitches = glitches + mean(up and not writes)*length(up) + mean(dn and not denends)*length(dn)
foreach s al0 al1 al2 al3
  let flip     = (v($s)[1,n-1] gt mid) ne (v($s)[0,n-2] gt mid)
  let glitches = glitches + mean(flip and clkhi)*length(flip)
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let flip     = (v(dq$k)[1,n-1] gt mid) ne (v(dq$k)[0,n-2] gt mid)
  let glitches = glitches + mean(flip and not edges)*length(flip)
end

* misses: a phase that does not reach full swing in its window
let misses = 0
foreach e 50 70 80
  let win    = (t ge $e*1n) and (t le ($e+2)*1n)
  let misses = misses + (vecmax(win and (v(rph)[1,n-1] gt high)) lt 1)
end
foreach e 30 40 60 100
  let win    = (t ge $e*1n) and (t le ($e+2)*1n)
  let misses = misses + (vecmax(win and (v(wph)[1,n-1] gt high)) lt 1)
  let misses = misses + (vecmax(win and (v(den)[1,n-1] gt high)) lt 1)
end

* wrong values: AL through each access, DQ through each cycle
let wrong = 0
let ones  = none
let zeros = none
foreach e 30 50 60 80
  let ones = ones or ((t ge ($e+0.5)*1n) and (t le ($e+4.5)*1n))
end
foreach e 10 40 70 100
  let zeros = zeros or ((t ge ($e+0.5)*1n) and (t le ($e+4.5)*1n))
end
let wrong = wrong + vecmax(ones and (v(al0)[1,n-1] lt mid)) + vecmax(zeros and (v(al0)[1,n-1] gt mid))
let ones  = none
let zeros = none
foreach e 30 50 100
  let ones = ones or ((t ge ($e+0.5)*1n) and (t le ($e+4.5)*1n))
end
foreach e 10 40 60 70 80
  let zeros = zeros or ((t ge ($e+0.5)*1n) and (t le ($e+4.5)*1n))
end
let wrong = wrong + vecmax(ones and (v(al1)[1,n-1] lt mid)) + vecmax(zeros and (v(al1)[1,n-1] gt mid))
let ones  = none
let zeros = none
foreach e 40 60 70 80
  let ones = ones or ((t ge ($e+0.5)*1n) and (t le ($e+4.5)*1n))
end
foreach e 10 30 50 100
  let zeros = zeros or ((t ge ($e+0.5)*1n) and (t le ($e+4.5)*1n))
end
let wrong = wrong + vecmax(ones and (v(al2)[1,n-1] lt mid)) + vecmax(zeros and (v(al2)[1,n-1] gt mid))
let ones  = none
let zeros = none
foreach e 40 70 100
  let ones = ones or ((t ge ($e+0.5)*1n) and (t le ($e+4.5)*1n))
end
foreach e 10 30 50 60 80
  let zeros = zeros or ((t ge ($e+0.5)*1n) and (t le ($e+4.5)*1n))
end
let wrong = wrong + vecmax(ones and (v(al3)[1,n-1] lt mid)) + vecmax(zeros and (v(al3)[1,n-1] gt mid))

let ones  = none
let zeros = none
foreach e 30 60 100
  let ones = ones or ((t ge ($e+1)*1n) and (t le ($e+10)*1n))
end
foreach e 10 20 40 50 70 80 90
  let zeros = zeros or ((t ge ($e+1)*1n) and (t le ($e+10)*1n))
end
foreach k 0 2 4 6 8 10 12 14
  let wrong = wrong + vecmax(ones and (v(dq$k)[1,n-1] lt mid)) + vecmax(zeros and (v(dq$k)[1,n-1] gt mid))
end
let ones  = none
let zeros = none
foreach e 40 60
  let ones = ones or ((t ge ($e+1)*1n) and (t le ($e+10)*1n))
end
foreach e 10 20 30 50 70 80 90 100
  let zeros = zeros or ((t ge ($e+1)*1n) and (t le ($e+10)*1n))
end
foreach k 1 3 5 7 9 11 13 15
  let wrong = wrong + vecmax(ones and (v(dq$k)[1,n-1] lt mid)) + vecmax(zeros and (v(dq$k)[1,n-1] gt mid))
end

* figures
let clk_rph_ns  = rph_rise_s*1e9
let clk_wph_ns  = wph_rise_s*1e9
let clk_den_ns  = den_rise_s*1e9
let den_hold_ns = den_hold_s*1e9
let den_stop_ns = den_stop_s*1e9
echo "clk_rph_ns = $&clk_rph_ns"
echo "clk_wph_ns = $&clk_wph_ns"
echo "clk_den_ns = $&clk_den_ns"
echo "den_hold_ns = $&den_hold_ns"
echo "den_stop_ns = $&den_stop_ns"
echo "glitches = $&glitches"
echo "misses = $&misses"
echo "wrong_values = $&wrong"
.endc

.end
