HABIT row decoder through all addresses into the row drivers
* ==============================================================================
* decoder.sp  row decoder, every address in both phases
* ==============================================================================

.include cells/habit_rowdrv.spice

.csparam vsup = {vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD   vdd_in  0  {vdd}
RDD   vdd_in  vdd  1
VRD   vrd     0  {vrd}
VPP   vpp     0  1.48
VBB   vbb     0  {vbb}

* ------------------------------------------------------------------------------
* Address and phases
* ------------------------------------------------------------------------------
* One 4 ns step per address, counting 0 to 15. The address moves at the start
* of each step, RPH is high from 0.5 ns to 1.6 ns and WPH from 2.2 ns to 3.3 ns.

VA0   a0_in   0  pulse(0 {vdd}  3.95n 100p 100p 3.9n  8n)
VA1   a1_in   0  pulse(0 {vdd}  7.95n 100p 100p 7.9n  16n)
VA2   a2_in   0  pulse(0 {vdd} 15.95n 100p 100p 15.9n 32n)
VA3   a3_in   0  pulse(0 {vdd} 31.95n 100p 100p 31.9n 64n)
VRPH  rph_in  0  pulse(0 {vdd}  0.45n 100p 100p 1n    4n)
VWPH  wph_in  0  pulse(0 {vdd}  2.15n 100p 100p 1n    4n)

RA0   a0_in   a0   1k
RA1   a1_in   a1   1k
RA2   a2_in   a2   1k
RA3   a3_in   a3   1k
RRPH  rph_in  rph  1k
RWPH  wph_in  wph  1k

* ------------------------------------------------------------------------------
* Decoder and row drivers
* ------------------------------------------------------------------------------

XDEC a0 a1 a2 a3 rph wph
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ vdd 0
+ habit_decoder

XDRV
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vpp vbb vrd vdd 0
+ habit_rowdrv

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* In step c only RSEL[c] may rise, only during RPH, and only WSEL[c] during WPH.
* An output counts as high above 3/4 VDD at mid-phase and as low below 1/4 VDD
* over its whole idle window.

.save v(rph) v(wph)
+ v(rsel0) v(rsel1) v(rsel2) v(rsel3) v(rsel4) v(rsel5) v(rsel6) v(rsel7)
+ v(rsel8) v(rsel9) v(rsel10) v(rsel11) v(rsel12) v(rsel13) v(rsel14) v(rsel15)
+ v(wsel0) v(wsel1) v(wsel2) v(wsel3) v(wsel4) v(wsel5) v(wsel6) v(wsel7)
+ v(wsel8) v(wsel9) v(wsel10) v(wsel11) v(wsel12) v(wsel13) v(wsel14) v(wsel15)

.control
set num_threads=1
tran 20p 64n

let vmid = vsup / 2
let vhigh = 0.75 * vsup
let vlow = 0.25 * vsup

* phase to select delays, first and last address
meas tran rsel0_on  trig v(rph) val=$&vmid rise=1  targ v(rsel0)  val=$&vmid rise=1
meas tran rsel0_off trig v(rph) val=$&vmid fall=1  targ v(rsel0)  val=$&vmid fall=1
meas tran rsel15_on trig v(rph) val=$&vmid rise=16 targ v(rsel15) val=$&vmid rise=1
meas tran wsel0_on  trig v(wph) val=$&vmid rise=1  targ v(wsel0)  val=$&vmid rise=1
meas tran wsel0_off trig v(wph) val=$&vmid fall=1  targ v(wsel0)  val=$&vmid fall=1
meas tran wsel15_on trig v(wph) val=$&vmid rise=16 targ v(wsel15) val=$&vmid rise=1
let rsel_on_ns = 1e9 * (rsel0_on + rsel15_on + abs(rsel0_on - rsel15_on)) / 2
let wsel_on_ns = 1e9 * (wsel0_on + wsel15_on + abs(wsel0_on - wsel15_on)) / 2
let rsel_off_ns = rsel0_off * 1e9
let wsel_off_ns = wsel0_off * 1e9

* every output in every step
let errors = 0
let idle_max = 0
let step = 0
while step < 16
  let t0 = step * 4e-9
  let t_end = t0 + 3.95e-9
  let t_ropen = t0 + 0.4e-9
  let t_read = t0 + 1.4e-9
  let t_rdone = t0 + 2.05e-9
  let t_wopen = t0 + 2.05e-9
  let t_write = t0 + 3.1e-9
  let t_wdone = t0 + 3.8e-9
  let row = 0
  while row < 16
    if row eq step
      meas tran hr find v(rsel$&row) at=$&t_read
      meas tran hw find v(wsel$&row) at=$&t_write
      meas tran lr1 max v(rsel$&row) from=$&t0 to=$&t_ropen
      meas tran lr2 max v(rsel$&row) from=$&t_rdone to=$&t_end
      meas tran lw1 max v(wsel$&row) from=$&t0 to=$&t_wopen
      meas tran lw2 max v(wsel$&row) from=$&t_wdone to=$&t_end
      let errors = errors + (hr lt vhigh) + (hw lt vhigh)
      let idle = (lr1 + lr2 + abs(lr1 - lr2)) / 2
      let idle = (idle + lw1 + abs(idle - lw1)) / 2
      let idle = (idle + lw2 + abs(idle - lw2)) / 2
    else
      meas tran lr max v(rsel$&row) from=$&t0 to=$&t_end
      meas tran lw max v(wsel$&row) from=$&t0 to=$&t_end
      let idle = (lr + lw + abs(lr - lw)) / 2
    end
    let errors = errors + (idle gt vlow)
    let idle_max = (idle_max + idle + abs(idle_max - idle)) / 2
    let row = row + 1
  end
  let step = step + 1
end
let idle_max_mv = idle_max * 1e3

echo "rsel_on_ns = $&rsel_on_ns"
echo "rsel_off_ns = $&rsel_off_ns"
echo "wsel_on_ns = $&wsel_on_ns"
echo "wsel_off_ns = $&wsel_off_ns"
echo "idle_max_mv = $&idle_max_mv"
echo "select_errors = $&errors"
.endc

.end
