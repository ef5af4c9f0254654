==========================
HABIT design notes
==========================

Each entry is a failure met while the first cut was built, with its cause and
the fix. Figures are from ngspice runs of the schematic at the corner named.

1. Array and sense amplifier
============================

1.1 Read coupling drained the stored one
----------------------------------------

With the storage gate alone on the node, a one fell from 1.20 V to 0.78 V when
its RWL fell from VRD to ground (tt), and sensed 12.8 uA among zeros. The
inverted channel makes the gate capacitance nearly all of the node, so the node
follows the word line. A 2 um x 2 um cap_cmim from the storage node to VSS
(about 6 fF) is placed over each cell. The drop is now 0.15 V and a one among
zeros senses 26 uA at tt.

1.2 Sneak current took most of a one among ones
-----------------------------------------------

With I_b = 4 uA and a 4 um clamp, a one among fifteen ones dropped its bitline
40 mV below VRD (tt), and the fifteen unselected ones fed the bitline from their
own word lines. The clamp then saw 9 uA of a 26 uA cell. A common-gate clamp
cannot hold the bitline closer than about n Ut ln(1 + I_cell/I_b), so I_b was
raised to 15 uA (30 uA for the reference) and the clamp widened to 12 um at
0.5 um length, in weak inversion. The dip of a one among ones is now about
28 mV at tt, and the clamp sees 60 % of the cell current.

1.3 Latch kickback flipped every decision
-----------------------------------------

Sixteen StrongARM latches share the reference sense node. When SAE rose, their
input devices pulled that node down by 0.5 V while each data node, with one
latch, moved far less, so a one among zeros was read as a zero (tt). Each latch
input now has a PMOS switch that opens with SAE, and the latch decides on the
sampled voltages. The input pair was reduced to 1.5 um / 0.3 um, which also
cuts the settling time of the reference node.

1.4 Ungated loads kept the bitlines busy in idle
------------------------------------------------

Gate-grounded loads that stayed on between reads let each clamp lift its
bitline to about 0.68 V, so the unselected ones conducted into their word
lines. The macro then drew about 170 uA in idle, and the next read started from
the wrong bitline level and misread a zero among zeros (tt). The load gates are
now driven by the complement of RPH, so they are grounded only in the read
phase and the bitlines rest at VRD in idle.

1.5 Sense enable too late
-------------------------

Four inverters of 1.5 um channel length delayed SAE by 3.3 ns after RPH at tt,
which left too little of the 4 ns access budget at ss_hot. The channel length
was reduced to 1.1 um. SAE now fires 2.15 ns after RPH at tt and 3.3 ns at
ss_hot.

1.6 Floating sense nodes stopped the operating point
----------------------------------------------------

With the loads off in idle, each sense node was held only by the subthreshold
currents of the load and the clamp. The whole macro's operating point then
failed in gmin and source stepping (singular matrix at the sense node), and
ngspice fell back to a transient start. A 0.3 um NMOS now parks each sense node
at VRD while RPH is low, where the clamp carries no current. The storage nodes
float in the same way, so every whole-macro bench starts them from .ic values,
opposite to the data first written.

1.7 Sampled latch inputs followed the tail
------------------------------------------

With the input switches of 1.3 open, each sampled gate was held only by its
own capacitance. When SAE turned the tail on, the tail node fell by about
0.5 V and took the gates with it, to about 0.4 V at ss_hot. The input pair
then barely conducted, the latch took 1.3 ns to regenerate, and read access
was 4.53 ns at ss_hot. MOS hold capacitors on the sampled gates brought it to
3.66 ns.

1.8 Switch feedthrough lifted the shared reference
--------------------------------------------------

The checkerboard through the whole macro then failed at tt with 178 of 512
bits wrong, mostly zeros read as ones. The cell currents were right (a zero
1.2 uA, a one 21.6 uA, the reference 22.5 uA), but when SAE opened the sixteen
input switches their charge lifted the reference sense node by 37 mV, against
a zero margin of about 20 mV. Half-size dummy switches on SAEB took back too
much charge too early and turned ones into zeros. One resistively loaded
preamplifier in front of each StrongARM latch still failed: the latch's
falling drains pulled its own faster input down through the gate-drain
capacitance and reversed decisions of 90 mV. Each column now has two static
NMOS stages with rppd loads (21 kohm on I_b, then 30 kohm on half of I_b),
which run from one delay stage after RPH, so nothing clocked loads the shared
reference node. A 10 fF MOS capacitor on each latch input keeps the kickback
of the StrongARM off the second stage. The column bench reads all three cases
at tt with a 5.6 uA margin, and read access is 3.55 ns at ss_hot.

1.9 The bias line moved at every read
-------------------------------------

The nineteen I_b sink drains jump from ground to the bitline level when a
read starts, and their gate-drain capacitance lifted VBN by 80 mV, from which
it took tens of nanoseconds to recover. I_b was therefore larger during reads
than its 16 uA design value and drifted from read to read. A 100 um2 MOS
capacitor now holds VBN, and the rppd of the bias branch was shortened so that
I_b is about 25 uA. The replica rppd was shortened with it, to keep its current
density near 0.85 of the column's.

1.10 Deselected word lines drooped at ss_cold
---------------------------------------------

With a 24 um RWL pull-up, the deselected word lines drooped 13.6 mV below VRD
at ss_cold while thirteen columns and the reference read ones, against 10 mV
allowed. The pull-up is now 36 um.

1.11 Wrong decisions from too long a time step
----------------------------------------------

With 1.8 in place, the checkerboard through the whole macro still read 105 of
512 bits wrong at tt, while the column bench read every case right. A short
run of eight cycles read 8 of 64 bits wrong with a 0.5 ns step limit and none
with 0.1 ns, at the same tolerance; with 0.5 ns the integrator stepped across
the StrongARM regeneration and kept the wrong side. The whole-macro benches
now run with a 0.1 ns step limit, which costs about 15 % more time.

1.12 Sense trip measured before the reference had settled
---------------------------------------------------------

The sense_trip bench read a 51 % trip error at ss_hot. Its current ramp
started 3 ns after RPH, when the reference bitline was still charging and
carried 5.2 uA of its settled 10.5 uA, so the sense nodes crossed during
settling. The ramp now starts 8 ns after RPH, and the error at ss_hot is 3.1 %.

1.13 Sense offset under mismatch
--------------------------------

Row column_mismatch is still missed; these are its attempts, each with 40
mismatch samples of the column bench.

1. A StrongARM latch sampling both sense nodes through switches: 13 of 40
   samples misread at ss_hot.
2. One resistively loaded preamplifier in front of the latch: 4 of 40.
3. Two static preamplifier stages (1.8): none of 40 at ss_cold, and 1 of 40
   at ss_hot and at ff_hot. Both misses are sample 12, a one among ones read
   as a zero with margins of 3.2 uA (ss_hot) and 5.3 uA (ff_hot).
4. A first-stage pair of 2 um2 in place of 0.5 um2: at ss_hot the sixteen
   larger gates slowed the shared reference node, and the fourteen ones among
   ones of the access bench read as zeros. Reverted.
5. Loads of 1 um in place of 2 um, for twice the transresistance: a one
   among zeros then pulled its sense node to 0.32 V at ss_hot, the clamps
   left saturation and every column bench case failed. Reverted.

The sense node moves only about 2.2 mV per uA (ff_hot), because the triode
load must leave headroom at 1.08 V, so the offset of the first pair refers to
several microamperes. The same offset misreads one of 40 samples of the
hold_cell bench at ff_hot (sample 29, a held one 5.1 uA above the trip point).
A higher transresistance at the sense node, or a reference buffered for each
group of columns, is the way left; neither is in the first cut.

1.14 Zeros among solid zeros read late
--------------------------------------

The disturb bench reads 9 of 512 bits wrong at tt and 144 at ff_hot. In the
half with solid zeros, the reference sense node overshoots by about 50 mV when
the loads turn on and is still settling when SAE rises, so a zero reaches the
StrongARM inputs with 10 to 20 mV at tt, against 60 mV half a nanosecond
later. Runs with a 50 ps step limit, a tighter tolerance or trtol = 1 moved the
ff_hot count between 144 and 225, which is what a decision taken on so small
a signal does. A later SAE would cost access time that ss_hot does not have
(3.55 ns against 4 ns), so the fix is a faster or better damped reference
node.

With the resistive front ends and the eighth-scale reference node, the
disturb bench reads all 512 bits right at tt and at ff_hot (extracted array,
0.2 ns step limit, reltol 2e-3 and then 1e-3 on the tree of commit 9c77561),
and read access is 3.47 ns at ss_hot.

1.15 Decisions repeated at ff_hot
---------------------------------

The checkerboard reads correctly at tt, ss_hot, ss_cold and fs_hot, and 415 of
512 bits wrong at ff_hot. A short run at ff_hot that writes rows 0 to 3 and
reads them back shows the cause: from the second read on, the StrongARM of a
column repeats its previous decision, although its inputs are 160 mV the other
way when SAE rises. The same latch alone at ff_hot, with inputs that turn over
1.6 ns into the cycle and the whole-macro time step, decides correctly in
every cycle, and so does the column bench reading rows 0, 1 and 0 in turn.
Inverters between the StrongARM outputs and a NOR output latch, which give both
outputs the same load, did not change the result. The hold bench reads the
same sixteen rows in a row at ff_hot, with its time points set by a pacing
source rather than by a 0.1 ns step limit, and reads all 256 bits right. This
points at the time step of the pattern bench rather than at the circuit, but
no run has shown it yet, and this is open.

1.16 Clock edges lost after the hold
------------------------------------

The hold bench stopped at ff_hot with a time step too small on CLK, 20.3 us
in. The bench inputs printed times with six significant digits, so after the
20 us stop every 0.1 ns clock edge collapsed into a step, and the points
20179.95 ns and 20180.05 ns became one. Times are now printed with ten
digits, and a unit test checks that every source's time points rise.

1.17 Sense nodes of zero columns left floating
----------------------------------------------

With trtol = 1, which resolves the StrongARM regeneration, the disturb bench
read 225 of 512 bits wrong at tt. In the half with solid zeros the first read
was right, and from the second read on every column that held only zeros read
a one. Column 9, which holds the lone one, read right in every row. The park
device of 1.6 connects each data sense node to VRD, but VRD was not a port of
habit_sense_column, so inside each column it was a local net that reached
nothing else. The sense node of every data column floated in idle.

At the end of a read the sinks turn off before the loads, so the sense node of
a zero column rose to VDD and stayed there, and its clamp charged the bitline
to 0.79 V. A column with no conducting cell has nothing else on its bitline,
whereas the unselected one of column 9 holds its bitline near VRD. When the
next read started, fifteen sense nodes and bitlines fell together and pulled
the shared VCLAMP down through the clamp gates, and it was still 41 mV low
when SAE rose. The reference bitline then sat 45 mV below VRD instead of
22 mV, its fifteen unselected ones supplied part of the reference sink
current from their word lines, and the reference sense node rose by 62 mV.
The zero columns were left with 3 to 7 mV at the sense node, and their latch
inputs were 39 to 66 mV the wrong way. This is the reference overshoot of
1.14. The preamplifiers play no part, because CEN returns all four of their
outputs to within 1 mV of VDD between reads.

A short deck on the first cut's cells read rows 0, 1, 2 and 5 in back-to-back
cycles from solid zeros with a one in row 5 of column 9. It gave the following
levels at tt (schematic, trtol = 1, 20 ps step limit), for column 0 when SAE
rose and for the idle levels just before RPH rose, with the first cut as it
was and with VRD added as a port of habit_sense_column.

============================  ======  ======  ======  ======  ======  ======
Quantity                      Floating park           VRD port
----------------------------  ----------------------  ----------------------
Read                          1       2       3       1       2       3
============================  ======  ======  ======  ======  ======  ======
Idle sense node (mV)          568     1204    1211    600     713     714
Idle bitline (mV)             568     786     786     600     762     761
VCLAMP at SAE (mV)            975     934     936     974     966     966
Reference bitline - VRD (mV)  -22     -45     -42     -23     -25     -24
Reference sense node (mV)     980     1042    1045    982     1005    1010
Sense node - reference (mV)   58      3       7       55      43      45
Latch input B2 - B1 (mV)      380     -66     -39     370     240     243
Zero columns read wrong       0       15      15      0       0       0
============================  ======  ======  ======  ======  ======  ======

With the floating park 45 of 64 bits read wrong, and with the port none. A
10 ps step limit changed no level by more than 0.15 mV. With the port, the
bitline of a zero column still rested 160 mV above VRD after the 5 ns idle,
because the 0.3 um park brought the sense node back only to 0.71 V in that
time. A unit test now fails on any subcircuit that uses a supply name that is
not one of its ports, or that has a net with a single connection. The second
cut (section 5) keeps the park, with VRD as a port of its front end, and
releases it only with the sinks.

The table below gives the first cut's disturb bench with the port in place
(schematic, 64 cycles), against the figures before it.

===========  ==================  ====================  =====================
Corner       Numerics            Bits wrong, before    Bits wrong, VRD port
===========  ==================  ====================  =====================
tt           bench settings      9                     0
tt           trtol = 1           225                   0
ff_hot       bench settings      144                   31
ff_hot       trtol = 1           not run               0
===========  ==================  ====================  =====================

The 31 bits at ff_hot lie in the half with solid ones. In the reads of rows 1
and 15 every column that holds only ones read a zero, and the same reads
(rows 0, 1 and 15, 33 bits) failed before the change. With trtol = 1 these
reads are right, so the bench's own time step still crossed the StrongARM
regeneration at ff_hot, as in 1.11. Every macro bench now runs with
trtol = 1 (section 6).

2. Row decoder, row drivers and write drivers
=============================================

2.1 Write word line too slow to fall
------------------------------------

With the output inverter on the slowly rising node of the level shifter, WWL
fell in 1.26 ns at tt. The word line is now driven from the node that the
shifter NMOS pulls down fast, through two inverters, and falls in 0.63 ns at
tt and 0.86 ns at ss_hot.

2.2 Write word line too slow to return
--------------------------------------

With a 0.3/0.6 um shifter PMOS, WWL returned to VPP in 2.0 ns at ss_cold and
VPP = 1.20 V. A sizing sweep brought the worst case to 1.40 ns (ss_hot). A
shifter with a series PMOS gated by WSEL was tried and dropped, because the
stacked devices were slower with only 1.2 V of gate drive.

2.3 Write bitline rise at ss_cold
---------------------------------

WBL rose to within 10 % of VDD in 0.545 ns at ss_cold because the DEN buffers
and the NAND stack were too small. Enlarging them gave 0.437 ns.

2.4 Park switch at ss_cold
--------------------------

Both devices of the park switch sit near threshold once WBL is close to VRD,
and the PMOS also carries the tail of a released zero. A released WBL was
still 20 mV away from VRD after 3.47 ns at ss_cold. At 1.2 um / 1.2 um it is
7.2 mV away after 3 ns.

2.5 hv voltage ratings
----------------------

The kit's hv model cards give VGS_MAX, VGD_MAX, VGB_MAX and VDS_MAX of 3.0 V
but VDB_MAX = VSB_MAX = 1.6 V, the same values as the lv cards, and the PSP
model flags every hv device of the level shifter (drain-to-bulk up to 1.78 V
between VPP and VBB). The kit's process specification gives a junction
breakdown of 12 V and a BVDSS of 5.3 V or more for the hv devices, so the
1.6 V card values look carried over from the lv cards. The hv NMOS bulks sit
at VBB, so in layout these devices must be the process's isolated hv NMOS.

3. Control logic
================

3.1 DEN pulsed at a read after a write
--------------------------------------

With DEN = write flag and (CLK or delayed CLK), the flag of the finished write
stayed set for one clock-to-output delay after the read's rising edge, which
made a runt of about 150 ps. DEN is now WPH or (write flag and delayed CLK).
It still rises with the write phase and holds about 2 ns past the falling edge.

3.2 Reset latch lost in synthesis
---------------------------------

read_slang mapped the resettable address latch to a latch without reset, with
the reset folded into its enable and data logic. read_verilog -sv keeps the
reset latch, which maps to dllrq_1.

3.3 Phase gate drive
--------------------

An and2_1 gave about 0.6 ns delay and 0.7 ns transition at ss_hot into the
sense and decoder load. A nand2_1 and inv_4 pair gives 0.24 ns clock to RPH at
ss_hot.

3.4 Kit cell models under -gspecify
-----------------------------------

Icarus rejects the conditional edge paths of the kit's flip-flop and latch
models when specify delays are on, so the whole standard-cell file does not
compile. The logic bench copies only the cells that the RTL places (nand2_1,
inv_4, dlygate4sd3_1), which have plain paths.

3.5 Hold delays not annotated
-----------------------------

$sdf_annotate found neither a wildcard instance nor a path through the
generate block (g_hold[0].stage), and still let the run go on with zero delay.
The testbench now annotates each stage through its own scope handle, and the
DEN hold check (1 to 4 ns after WPH) fails whenever the delays are missing.

3.6 Unknown outputs that were known
-----------------------------------

Icarus 13 gave $isunknown = 1 for a known vector, which showed as an unknown
output at 1 ns. The bench and the model find unknown bits by reduction XOR.

3.7 Phase rules sampled on the clock edges
------------------------------------------

Rules sampled every 50 ps landed on the clock edges and caught RPH still high
in the same time step as the falling clock, 3,889 times. They are now judged
1 ps after each change, once the zero-delay cells have settled.

4. VPP regulator
================

4.1 Loop gain and accuracy
--------------------------

The pass stage alone has a DC gain of 25 to 35 (its transconductance times the
divider resistance), and the OTA output must move from 0.24 V at ss_cold to
0.92 V at ff_hot. The OTA therefore needs a DC gain of about 25 to keep every
code within 45 mV, which puts the loop gain near 1000, far above the planned
40 to 100. On 10 pF a plain OTA would then cross over near 100 MHz. A lag
network on the OTA output (90 kohm of rppd in series with 1.8 pF of cap_cmim)
keeps the full gain at DC and cuts the OTA gain to about 2 above 1 MHz, so the
loop crosses over at 2 to 6 MHz.

4.2 Slow load recovery
----------------------

A 4 um input pair at 0.5 uA per side sat in moderate inversion and gave
14 uS, so the crossover was 1.3 to 3.4 MHz and a 10 uA load step drooped VPP
by 44 mV. A 20 um pair at 1.2 uA per side, 90 kohm in the lag network and an
8 uA follower bring the droop to 25 to 34 mV.

4.3 Accuracy at ss_cold
-----------------------

After the pass device and follower were reduced, code 7 at ss_cold drifted
-28 mV at 10 uA of load and -60 mV at 40 uA. The OTA output had fallen to
0.18 V while its mirror balanced at 0.92 V. An 8 um / 2 um mirror (balance
about 0.55 V), a 40 um follower and a 160 um pass device bring the worst
error to 8 mV.

4.4 Power-up overshoot
----------------------

With a 1 us ramp of VDD18 and VDD, VPP followed VDD18 up to 1.79 V at tt and
1.89 V at ff_hot, so every write PMOS gate briefly saw more than its 1.6 V
rating. A 10 us ramp still overshot the target by 122 mV at tt and 177 mV at
ff_hot (code 7). There were two causes. In a fast ramp the OTA had to slew its
output at the ramp rate into the lag capacitor, which its 2.5 uA tail cannot
do, so the pass gate stayed low while VDD18 rose. In a slower ramp VPP sat at
the rail until VDD18 passed the target, with the OTA output pulled to ground,
and VPP overshot while the OTA recovered.

Two changes in habit_vpp_ota remove both. The lag capacitor now returns to
VDD18 instead of ground, which the loop cannot tell apart, so in a ramp the OTA
output rises with the rail and the pass device stays off until the OTA pulls it
on. A soft start keeps the loop out of dropout. A third input device beside the
reference input takes its gate from 0.37 of VDD18, so the OTA regulates FB to
the lower of VREF and that fraction, and VPP follows about 0.9 VDD18 at code 7
while the rail is low. A comparator of that fraction against VREF opens a
switch in the drain of the third input when VDD18 passes 1.62 V, 90 mV below the
lowest rail, so the soft start does nothing in operation. A 0.5 pF capacitor
from the comparator output to VDD18 engages the soft start from the first
millivolt and spreads the handover over 1 to 5 us. The divider of about
1 Mohm and the comparator draw 2.3 to 3.2 uA more from VDD18 (operating points
at the five corners).

Two earlier versions were dropped. A pull-up that held the OTA output, and so
the pass device, off until the comparator released it removed the overshoot,
but the 100 us ramp then stopped with a time step too small at the release in
some runs, even with a 0.5 us step cap. The third input fed from the divider
without the comparator kept conducting at 1.71 V and moved code 7 down by
11 mV at ss_hot and fs_hot.

The vpp_start bench now runs ramps of 1 us and 100 us for codes 0 and 7, and
prints peak_v, the highest VPP of the four runs, which the project row
vpp_peak holds to 1.6 V. The table gives its figures and the phase margin of
the loop bench at each corner, from signoff sim on the schematic. The figures
before the change come from the same bench decks run in plain ngspice on the
previous cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - peak_v before (V)
     - peak_v (V)
     - settle_us (us)
     - Phase margin before (deg)
     - Phase margin (deg)
   * - tt
     - 1.795
     - 1.483
     - 1.55
     - 61.4
     - 61.1
   * - ss_hot
     - 1.706
     - 1.488
     - 1.80
     - 64.3
     - 64.1
   * - ss_cold
     - 1.701
     - 1.476
     - 2.15
     - 60.3
     - 59.9
   * - ff_hot
     - 1.886
     - 1.488
     - 1.12
     - 61.7
     - 61.4
   * - fs_hot
     - 1.706
     - 1.479
     - 1.57
     - 63.6
     - 63.3

The vpp bench reads the same steps and code errors as before within 0.01 mV
at every corner, and the soa bench at ff_hot the same counts (0 devices idle
and read, 51 while a write is held, 68 hv bulk cards). Ramps of 3, 10 and
30 us, run outside sign-off on the same cells, peak at 1.489 V (ff_hot, 3 us),
and no ramp from 1 to 100 us takes VPP more than 12 mV above its settled value.
A run of the bench with its step caps tightened from 0.1 us to 5 ns and from
0.5 us to 0.1 us gives 1.807 us and 1.4875 V at ss_hot against 1.804 us and
1.4881 V. With a 2 us cap on the slow ramp, one run in ten stopped with a time
step too small at the handover, so the bench keeps 0.5 us.

5. Read path, second cut
========================

5.1 Scheme
----------

The first cut's gate-grounded PMOS loads gave the sense node about 6 mV per uA
of margin (measured SD - SR at SAE, 34 to 141 mV over the column bench's cases
and corners), and the reference node carried two loads and sixteen latch
inputs, so it settled differently from a data node. The second cut keeps each
column's clamp, the shared diode-connected replica, the StrongARM latch and
the comparison with the reference column, and changes what lies between the
clamp and the latch.

Each column front end has four parts. The clamp (12 um / 0.5 um) holds RBL near
VRD. A resistive sink (about 24 kohm of rppd and an NMOS switch) draws I_b,
about 25 uA at VRD, so that no bias line is switched at the start of a read.
The load is a 26 kohm rppd from a rail VL to the sense node SD. VL is VDD18
through one lv PMOS rail switch whose gate is bootstrapped one VDD swing below
VDD18 during the read, which gives the load about 1.6 V of headroom at ss and
keeps every device within VDD18 - VDD + 0.6 V. In idle an NMOS park ties SD to
VRD, the clamp carries no current and RBL rests at VRD. The sinks and parks
follow RPH two gates later, once VL is up.

The reference node SR carries eight identical front ends: four on the
reference bitline, whose cells are four data cells wide (every device in four
fingers of the data width, four times the storage capacitor), and four on a
bitline with no cells. The reference bitline then carries four times the
current of a data one among ones, with the same bitline dip, sneak current,
read coupling and decay, and SR is an exact eighth-scale image of a data
column whose cell draws half a one among ones of the same age. The trip point
is therefore half a one among ones at every corner and at any time of the
decision, as long as SR carries eight times SD's capacitance. The sixteen
preamplifier inputs on SR are two for each of its eight front ends, so the
ratio holds within about 9 % without trimming, and the two nodes settle alike.

A static NMOS preamplifier per column (pair 1.2 um / 0.5 um, 50 kohm rppd
loads) compares SD with SR and keeps the StrongARM kickback off SR. It replaces
the two preamplifier stages of 1.8.

5.2 Figures
-----------

The table gives the column bench at the five corners, nominal devices, with
the extracted array and trtol = 1 (runs of benches/column.sp). Margins are
clamp currents against an eighth of the reference clamp current, the sense
signal is SD - SR and the latch signal is the difference at the StrongARM
inputs, all at the SAE edge and positive for a right decision. The last line
gives the first cut's sense signal for the same cases (scratch runs of its
column bench with SD - SR measured at SAE).

==============================  ======  ======  =======  ======  ======
Figure                          tt      ss_hot  ss_cold  ff_hot  fs_hot
==============================  ======  ======  =======  ======  ======
One among zeros (uA)            19.4    9.8     11.8     21.2    13.6
Zero among ones (uA)            6.3     4.6     6.4      5.1     4.9
Solid ones (uA)                 5.5     4.4     6.1      5.9     4.5
Solid zeros (uA)                6.5     4.7     6.6      6.5     4.6
Sense, one among zeros (mV)     415     268     313      417     320
Sense, zero among ones (mV)     154     130     179      113     123
Sense, solid ones (mV)          126     120     162      115     108
Sense, solid zeros (mV)         160     134     185      138     118
Latch, smallest (mV)            326     264     396      257     227
SR short of its level (mV)      7.3     3.7     3.7      11.1    5.4
Zero column RBL - VRD (mV)      -3.1    -0.6    -0.8     3.3     -3.9
First cut, sense (mV)           34-104  35-83   40-81    36-91   36-141
==============================  ======  ======  =======  ======  ======

The smallest sense signal is 108 to 162 mV, 2.0 to 4.6 times the first cut's
for the same case. The aim of five times was not reached. The load drops
I_b + I_cell across one resistor, so the signal of a margin dI is at most the
load's headroom (about 1 V) times dI/(I_b + I_cell), about 150 mV; five times
the first cut at fs_hot would need 300 mV for a zero among ones. A current
source for I_b from VDD18 would lift that bound, but every switched current
source tried here kicked its bias line at the start of a read (5.3). In the
table, SR is short of its final level by at most a tenth of the smallest
signal (ff_hot, 11.1 mV against 113 mV). With the longer restore device of
the sense rail (5.3) the clean-clone run of the README gives 11.9 mV against
112.9 mV at ff_hot, 10.5 %, just over the aim of a tenth; the other four
corners stay within it.

Over 40 mismatch samples at each mismatch corner (``signoff sim`` of the
column bench, extracted array) no read was wrong. The worst margin of each
sample and its worst sense signal are summarised below. The ss_hot run was
made before the restore device of the sense rail was lengthened (5.3), the
other two on the tree of commit da5c8e3.

=======  ======================  =====================
Corner   Worst margin (uA)       Worst sense (mV)
=======  ======================  =====================
ss_hot   4.31 +- 0.18 (23 sd)    118 +- 6.1 (19 sd)
ss_cold  5.92 +- 0.30 (19.7 sd)  158 +- 9.7 (16.3 sd)
ff_hot   5.00 +- 0.27 (18.7 sd)  106 +- 7.1 (14.9 sd)
=======  ======================  =====================

5.3 Failures met on the way
---------------------------

The first prototype drew I_b through NMOS mirrors on a shared VBN line, as the
first cut did, with a PMOS current source from VDD supplying I_b at each sense
node. Both kinds switched on at every read, and the change of their channel
charge moved VBN by 86 mV (tt), so I_b rose by about 40 % during the read and
every sense node fell below VRD. The sinks are now rppd resistors, which have
no bias line to kick.

A resistive load from VDD alone, without the rail, left only about 0.4 V at
1.08 V for I_b and the signal, so the sense node moved about 10 mV per uA and
the first preamplifier's offset referred to 0.7 uA. The VDD18 rail moved the
load's headroom to 1 V.

A first reference node with two front ends carried the sixteen preamplifier
inputs on twice a data node's load, and settled 1.05 ns against 0.6 ns for a
data node (tt), so it was 50 mV short of its level at SAE. Eight front ends
put two preamplifier inputs on each, and the reference cells four data cells
wide supply the current that four of them need.

An hv level shifter of the row driver's kind switched the rail 1.5 ns after
RPH at ss_cold, later than the read needs. The rail switch is an lv PMOS with
a bootstrapped gate instead. A version with two cross-coupled bootstrap nodes
left the second node near ground after power-up, with 1.6 to 1.9 V across two
restore devices until the first read, and let it drift during a stopped clock
(design review R9, R10). A single restore PMOS with its gate at VDD clamps the
bootstrap node to VDD18 from above and only trickles into it during a read.

At the start of a read the sense nodes of every column rise from VRD, and the
clamp gates coupled VCLAMP up by about 60 mV at ff_hot, from which the replica
took several nanoseconds to recover (R11). VCLAMP now carries 12 pF of MOS
capacitance.

The replica current follows (VDD18 - VCLAMP)/R while a sink follows VRD/R, so a
zero column sits between 15 mV below VRD at ss and a few millivolts above it at
ff_hot (R12). A replica fed from a quarter-size copy of a zero column's front
end through an hv mirror was tried: the 3 um replica needed 33 mV more gate
voltage than the 12 um clamp at the same current density, and a full-width
copy would draw 48 uA from VDD18 at all times. The replica is therefore an rppd
from VDD18 at about 0.6 of the column's density, centred on ff_hot.

The sense_trip bench holds a read for 90 ns. At the crossing of ss devices at
0 C with VDD at 1.08 V and VDD18 at 1.89 V (doc/crossings.rst), the reference
current reversed after about 45 ns and the trip point could not be measured.
The restore PMOS (0.3 um / 0.5 um) sees 0.81 V of gate drive there and had
charged the bootstrap node back up by half a volt, so the rail switch opened
and the rail sagged. A 5 um long restore device holds the rail through the
whole 90 ns, and the trip error at that crossing is 0.05 %.

6. Numerics and simulation time
===============================

6.1 Time step through the latch
-------------------------------

The StrongARM regenerates in about 230 ps at ff_hot, from SAE at 10 % of VDD to
outputs 90 % of VDD apart. An 8-cycle deck of the whole macro at ff_hot
(writes of rows 0 to 3, then reads of them, scratch runs) read every bit right
with reltol 2e-3 and the default trtol, but 8 of 64 bits wrong with
trapezoidal integration and 24 with reltol 5e-3, so the macro's reads are not
safe under loose numerics. With trtol = 1 the integrator put 7 to 9 time points
through each regeneration; with trtol = 1 and reltol 1e-3 it put 12 in that
deck and 11 in the whole 64-cycle pattern run at ff_hot (regen_points). Every
whole-macro bench therefore runs with trtol = 1, reltol 1e-3 and a 200 ps step
limit (the hold benches with paced time points instead, 6.6), and the pattern
bench prints the fewest time points it found through a regeneration of column
0. The slice benches use the same tolerances.

Each bench below was run once more with reltol 1e-4 and a 20 ps step limit
(``signoff sim`` on a copy with only those two settings changed, tree of
commit da5c8e3). The figures agree as listed, at 1.7 to 3.5 times the CPU
time.

==========  =======  ==============================  ===========  ===========
Bench       Corner   Figure                          reltol 1e-3  reltol 1e-4
==========  =======  ==============================  ===========  ===========
column      tt       worst margin (uA)               5.550        5.554
column      tt       smallest sense signal (mV)      125.6        125.5
column      tt       SR short of its level (mV)      8.0          7.7
sense_trip  tt       trip error (%)                  0.115        0.115
access      ss_hot   read access (ns)                3.472        3.469
soa         ff_hot   devices over rating, idle/read  0 / 0        0 / 0
==========  =======  ==============================  ===========  ===========

The hold_cell bench at ff_hot gives every figure within 0.6 mV and 0.01 uA of
a run at reltol 1e-4 (6.6).

The whole-macro benches pattern, disturb, power and hold take 25 to 45 CPU
minutes each at reltol 1e-3. A tighter run of the pattern bench at ff_hot is
recorded in 6.7; disturb, power and hold were not run at a tighter setting.

6.2 Operating point
-------------------

A column bench run spent two thirds of its time in the operating point, which
ngspice reached only by gmin stepping (about 530 iterations at roughly five
times the cost of a transient one). The kit's rppd has a thermal node held by a
tiny conductance, which made the first Newton matrix singular, and the trim
decode and the write drivers started far from their levels. The bench states
now set every rppd thermal node, the write drivers, the trim decode and the
regulator's main levels, and the operating point converges in 34 to 43
iterations at tt, ss_hot and ss_cold. At ff_hot and fs_hot it still needs
gmin stepping; the cause is in 6.8.

The loop bench has no bench state, and the vpp bench had none until 6.12. In
the clean-clone run of the README, signoff notes that their operating points
converged only by ngspice's transient fallback. The vpp bench takes its idle levels from those
operating points and its write figures from transients that start at them,
and both benches meet their rows.

The nodes that stop the plain operating point of the vpp bench were found
later in hand runs of its deck at code 0 (scratch copies of the tree of commit
76565dd), but no cheaper start came of them. At ss_cold they are the 272
storage nodes: each reaches its cap_cmim through the kit's 55 mohm series
resistor and has only leakage to hold it, estimated at about 1e-17 S (not
measured), far below the rounding of about 4e-15 S that the 18 S branch
leaves in the matrix solve. Newton, gmin stepping and source stepping all
fail, and the transient fallback leaves the nodes near 0.08 V. A diagnostic
1e13 ohm from each storage node to ground, in a scratch copy only, converged
in 20 iterations. At tt the Newton iteration from the zero start ends in NaN
at the write word lines, and a hint on them alone
converges in 99 iterations. Hints did not save time. The .nodeset rows raised
the fill-in of the factored matrix from about 10,500 to 90,400 entries, so
99 hinted iterations took 9.5 s against 4.5 s for 685 unhinted ones. Hints that
suit every code fell back to gmin stepping at codes 0 and 7, and the bench
changes the code with alter inside one circuit. At ss_cold the idle VPP of
code 0 from the fallback, 1.19645887 V, lies 0.7 uV from two solved
operating points, about one unit of the last printed digit. The vpp bench
therefore still takes the fallback, at 239 CPU seconds (tt) and 295 CPU
seconds (ss_cold) for eight codes. Section 6.12 has the start that replaced it.

6.3 Operating points of the slice and macro benches
---------------------------------------------------

Every slice bench of the macro started with a singular matrix at a decoder
output and dynamic gmin stepping, about 470 Newton iterations, which took
38 s of the 86 s sense_trip run at tt. The hints of the bench states covered
only the row drivers and the sense timing chain. They now also set the idle
levels of the decoder, the word lines, the write bitlines, the preamplifier
and latch nodes, and the regulator settled at its trim code. The operating
point then converges directly, and sense_trip takes 51 s with the same
figures. The whole-macro benches also needed gmin stepping, about 515
iterations and 50 s at ff_hot, until the control logic got hints for its reset
state (latches and flags cleared, both phases low).

The regulator hints of the whole macro (every node of the loop, the divider
taps and VPP itself) then sent the column bench at ss_cold back into gmin
stepping, 857 iterations of the operating point against 202, which made each
of its 40 mismatch samples 1.7 CPU-minutes long. The slices now get only the
regulator's main levels and the trim decode. The column bench at the five
corners gives the same margins and sense signals to the last digit printed,
access at ss_hot the same read access, and sense_trip a trip error within
0.0001 of a percentage point.

6.4 Storage states rejected inside the macro
--------------------------------------------

With the array drawn, every whole-macro bench stopped with '.ic syntax error'
on its first storage node. signoff gives the extracted array the schematic's
net names with the hierarchy flattened (xr0/xc0/sn becomes xr0_xc0_sn), and
maps a deck's schematic paths to them only for instances at the deck's top
level. Inside habit_macro, which the deck includes itself, the path stayed
xmac.xarr.xr0.xc0.sn. The bench states now write the flat names there.

6.5 Sense trip read on a moving sense node
------------------------------------------

With the eighth-scale reference, the sense node of column 0 lags the current
ramp by about 0.6 ns (26 kohm on the node), and a rising ramp of 0.4 uA/ns
crossed the reference 3.7 % late. The ramp now rises and falls back at the
same rate, and the trip point is the mean of the two crossings, each against
the reference current of its own instant. The reference current itself falls
by 6 % over the 50 ns that the bench holds the read, so a single ratio of
averages was wrong by 0.1 %.

6.6 Hold without a step limit
-----------------------------

The hold benches took the 20 us hold at a fixed step limit (1 ns in hold,
32 to 42 CPU minutes at ff_hot). They now run with no step limit, and a
pacing source puts time points every 0.2 ns (hold_cell) or 0.5 ns (hold) over
the write, the release of the bitlines and the reads. ngspice cuts the step
after each such point to a tenth of the spacing, so the steps there stay under
0.4 of the spacing. Without pacing, hold_cell at ff_hot wrote its zero 8.6 mV
low and read the sense signal 0.7 mV high; with it, every figure is within
0.6 mV and 0.01 uA of a run at reltol = 1e-4 with 20 ps pacing. Both of those
runs crossed the hold itself in steps of up to 4.7 us and shared an error of
about 1 mV in the held levels, which hold_cell now avoids with a bounded step
in the hold (6.11).

6.7 Pattern bench at a tighter setting
--------------------------------------

The pattern bench at ff_hot was run once with reltol 1e-4 in place of 1e-3
(``signoff sim`` on a copy of the tree of commit da5c8e3 with that one setting
changed). It read 0 of 512 bits wrong, as the bench does at 1e-3 in run A of
the README, put at least 30 time points through each regeneration against 11,
and gave a VPP droop during writes of 30.62 mV against 30.67 mV. It took
123 minutes on a machine shared with other runs, about twice the time of the
run at 1e-3 beside it.

6.8 Operating point at the fast corners and under mismatch
----------------------------------------------------------

The slice benches still reached their operating points only by gmin stepping
at ff_hot and fs_hot, nominal and mismatch samples alike, and in some mismatch
samples at ss_hot and ss_cold: 420 to 780 Newton iterations and 29 to 52 CPU
seconds for each deck, with a singular matrix reported at nodes that changed
from run to run (an hv PMOS of a level shifter, a read bitline, the capacitor
of the load rail). With plain Newton alone, column ff_hot sample 1 did not
converge in 1000 iterations. Two parts of the regulator had no hints.

The OTA output. The slice hints hold FB at VREF and the tail and mirror diode
of the OTA at fixed levels, which opens the loop, and the free output settles
where those levels balance. At ff and fs the mirror diode sits near 0.55 V,
under its 0.6 V hint: with every hint held by a source, the output of column
ff_hot sample 1 sits at 1.13 V, against 0.91 V in the solution. The output
lies between 0.31 V (ss_cold) and 0.91 V (ff_hot). At ss_cold, hints of 0.55 V
and 0.6 V failed and 0.2 V to 0.45 V converged; at ff_hot, 1.1 V failed and
0.3 V to 0.75 V converged; 0 V failed at every corner but ss_cold. The output
is now hinted at VDD18 - 1.4 V, two slow hv source-gate voltages under VDD18
(pass device and follower), which is at or below its level at every corner.

The soft start. At VDD18 = 1.71 V the comparator's inputs are 33 mV apart, and
with its nodes free the held-hint phase of column ss_cold sample 1 needed gmin
stepping by itself. Its idle levels are now hinted: SCMP low, SDIV at 0.37 of
VDD18, the comparator tail and mirror, and the open switch node at the OTA
tail level.

==================  ===========================  ==========================
Deck                Before: iterations, CPU s    After: iterations, CPU s
==================  ===========================  ==========================
column ff_hot 1     552, 31.6                    25, 2.7
column ff_hot 2     440, 28.7                    23, 2.4
column ss_cold 1    749, 45.6                    40, 4.3
hold_cell ff_hot 2  422, 31.7                    23, 2.8
sense_trip ff_hot   568, 38.9                    37, 5.2
==================  ===========================  ==========================

The operating point now converges directly in 22 to 47 iterations in all 39
decks tried: column nominal at the five corners and 23 mismatch samples at
ff_hot, fs_hot, ss_hot and ss_cold; hold_cell ff_hot samples 1 to 6;
sense_trip nominal at the five corners. A run of the column bench at ff_hot
(nominal, samples 1 and 2) meets its rows with the same figures to five
digits. In the sixth, nine printed values moved by one unit, because gmin
stepping and plain Newton stop at operating points 0.22 mV apart at the OTA
output and 10 uV apart at VPP, inside the Newton tolerance. The sense_trip
bench at ff_hot gives a trip error of 0.44151 % against 0.44152 %.

6.9 Read pacing in the pattern and disturb benches
--------------------------------------------------

With trtol = 1 the integrator tightened its step everywhere, although only
the StrongARM decisions need it, and the pattern bench took about 30 CPU
minutes at ff_hot. A 20-cycle cut of the bench at ff_hot (16 writes and 4
reads, scratch runs on the tree of commit 76565dd) put 8,239 time points and
29,737 iterations into 220 ns with trtol = 1, and 3,816 points with the
default trtol, but then only 4 points through a regeneration. A pacing source
with corners every 40 ps from 1.8 ns to 3.8 ns after each read edge restored
26 points there at 4,611 points in all, and read every bit right.

The stimulus of the pattern and disturb benches now carries such a source,
with corners every 60 ps from 1.9 ns to 4.3 ns after the edge of every read.
That window holds the SAE edge and the decision at every corner, from 2.08 ns
and 2.34 ns at ff_hot to 3.46 ns and 3.92 ns at ss_hot. The two benches run at
the default trtol with reltol 1e-3 and the 0.2 ns step limit. The pattern
bench (``signoff sim`` at each corner on the tree of commit 3cc5378) reads
all 512 bits right at the five corners and puts 15 (ff_hot) to 30 (ss_hot)
time points through each regeneration. It takes 18.9 to 21.6 CPU minutes a
corner, 101 minutes in all, against 174 minutes in run B of the README. The
VPP droop during writes reads 30.80 mV at ff_hot, against 30.67 mV with
trtol = 1 and 30.62 mV at reltol 1e-4 (6.7). The disturb bench reads all
512 bits right at ff_hot in 17.8 CPU minutes, against 34 minutes in run B.

The power bench keeps trtol = 1, because at the default trtol its average
moved from 0.7617 mW to 0.7594 mW on the same tree; the cause was not looked
for. The hold benches keep it too, because the held levels moved: hold_cell at
ff_hot (sample 2) lost 129.9 mV of its one at the default trtol against
126.8 mV with trtol = 1, the setting that 6.6 compared with reltol 1e-4. The
whole-macro hold bench was not run at the default trtol.

6.10 Control logic in XSPICE
-----------------------------

The control logic's kit cells were a quarter of the macro's transistors and
of each whole-macro run. The pattern, disturb and hold benches now include
habit_macro_mixed, a copy of the macro that habit.mixed writes with XCTRL on
habit_ctrl_mixed, so every inner path of the macro stays as it was. The
mixed logic is written from the same Yosys netlist as habit_ctrl. Its 17
flip-flops and 6 latches are XSPICE d_dff and d_dlatch models, and so is the
and2 that forms the write flag's D, whose only load is a flip-flop. The clock
gates, the delay chain, the DEN gate and the gates that form the read and
write enables stay kit cells. Each replaced cell's Q leaves through a
dac_bridge into a kit sg13g2_inv_1, the output inverter of both cells, so
the decoder, the write drivers and the enable gates see a kit cell's edge and
drive. Each input that fed a replaced pin keeps that pin's load as a kit
capacitor (cparasitic) of its typical Liberty capacitance, 60 fF on CLK and
104 fF on RST_N, and an adc_bridge reads it at VDD/2. The power bench keeps
the transistor logic, because its figure includes the logic's own power, and
the logic's own timing is shown by the flow and its routed netlist.

==================  ===========  ===========
Transistors         habit_ctrl   mixed
==================  ===========  ===========
control logic       742          166
whole macro         2,842        2,266
==================  ===========  ===========

Every model starts cleared (ic = 0) and takes no hint, so the bench states
hint only the analog side of the logic. Each delay is the mean of the rise and
fall of the typical Liberty arc at 18.6 ps slew and 1 fF, less 27 ps for the
bridge ramp and the output inverter, and scales by 1.55 at 1.08 V and 0.68 at
1.32 V, the kit's slow and fast Liberty CLK to Q against the typical. Scratch
copies of the ctrl bench, with its stimulus and its decoder, write driver and
sense loads, gave the delays below (ps), with no glitch, miss or wrong value
in any run.

==========  ===========  ===============  ===============  =====  =====  =====
Corner      Logic        DQ rise / fall   AL rise / fall   RPH    WPH    DEN
==========  ===========  ===============  ===============  =====  =====  =====
tt          transistors  184.5 / 175.4    241.1 / 192.1    153.4  124.4  218.3
tt          mixed        187.6 / 177.7    211.3 / 205.4    151.5  122.6  215.8
ss_hot      transistors  279.9 / 267.0    368.7 / 290.7    227.8  185.7  332.6
ss_hot      mixed        278.9 / 267.5    316.9 / 309.8    225.1  182.7  328.0
ff_hot      transistors  131.4 / 129.5    173.1 / 139.8    118.6  96.1   165.0
ff_hot      mixed        131.0 / 127.0    160.5 / 150.4    117.3  94.4   163.4
==========  ===========  ===============  ===============  =====  =====  =====

AL is timed from the falling CLK, the rest from the rising CLK. The phases come
1 % to 1.4 % early, because a linear capacitor does not hold CLK back at
mid-swing as the flip-flops' clock inverters do.

ngspice sets trtol to 1 in any circuit with XSPICE devices, the setting that
read pacing replaced in 6.9, so the pattern and disturb benches set
xtrtol = 7, the default that they ran at. The hold bench keeps its trtol = 1.
Each distinct digital edge is a breakpoint, after which ngspice restarts at a
short step, so every arc has one delay for both directions. A 12-cycle cut
of the pattern bench at ff_hot (scratch runs) took 1,807 time points and
9,372 iterations with the transistor logic. With the same models, it took
2,065 points and 10,411 iterations with kit inverters as the input stages,
and 1,955 points and 9,435 iterations with the capacitors, which the logic
now uses.

A short scratch deck showed first that ``signoff sim`` runs XSPICE devices
in a subcircuit that a deck includes, and that it supplies every kit cell
that such a subcircuit uses, sg13g2_inv_1 too. The hold bench's deck
includes the mixed logic itself, and signoff gives a command bench the kit
cells of its listed blocks only. habit.retention therefore adds the kit
cells that the included netlists use from the kit's cell file, and
habit_ctrl has left the bench's list.

Each bench was run with ``signoff sim`` on the tree of commit 25fcd08
(before) and of commit d75bca0 (after; the pattern run at ff_hot on c1b0a9b,
whose generator writes the same netlist), each pair at once, on a machine
shared with other runs. CPU time is user and system time from
``/usr/bin/time``.

========  =======  ========================  ==============  ==============
Bench     Corner   Figure                    Before          After
========  =======  ========================  ==============  ==============
pattern   ff_hot   errors, regen_points      0, 15           0, 15
pattern   ff_hot   vpp_write_droop_mv        30.795          30.803
pattern   ff_hot   CPU seconds               1,088           880
pattern   ss_hot   errors, regen_points      0, 30           0, 30
pattern   ss_hot   vpp_write_droop_mv        37.558          37.397
pattern   ss_hot   CPU seconds               990             799
disturb   tt       errors, bits_checked      0, 512          0, 512
disturb   tt       CPU seconds               1,079           866
hold      ff_hot   code, errors              7, 0            7, 0
hold      ff_hot   retention_mid_us          86.481          86.481
hold      ff_hot   model retention trimmed   1201 us         1201 us
hold      ff_hot   CPU seconds               929             744
========  =======  ========================  ==============  ==============

The four runs take 4,086 CPU seconds before and 3,289 after, a fifth less.
On the tree of commit 7d0925c the pattern bench also reads all 512 bits
right at the other three corners, with these figures, and the disturb bench
reads all 512 bits right at ff_hot in 825 CPU seconds.

==========  ============  ==================  ===========
Corner      regen_points  vpp_write_droop_mv  CPU seconds
==========  ============  ==================  ===========
tt          20            27.457              867
ss_cold     30            28.944              864
fs_hot      24            35.219              856
==========  ============  ==================  ===========

The droop at ss_hot differs by 0.16 mV. A 20-cycle cut of the bench at
ss_hot (scratch copies of both run decks), which holds the deepest droop
(cycle 8), gives 37.558 mV and
37.397 mV at reltol 1e-3, and 37.179 mV and 37.177 mV at reltol 1e-4, so
the difference lies well within the 0.38 mV that the tighter setting moves
the figure. At reltol 1e-3, the latches with their Liberty rise and fall, or
kit inverters as the load of CLK, moved the cut to 37.29 mV and 37.28 mV.

6.11 Slice benches with fewer periphery instances
-------------------------------------------------

The column, access, sense_trip and hold_cell benches held the whole periphery
beside the extracted array, although most of its columns only load the word
lines. The sense amplifier is now habit_sense_bias (clamp replica and its
capacitor, preamplifier tail mirror, the eight reference front ends, load rail
switch, RPH delays and the SAE and CEN timing) and sixteen habit_sense_column,
and the write drivers are habit_wdrv_enable and seventeen habit_wdrv_col, with
exactly the devices and nets they had. habit_sense_front is a cell of its own,
because the data column and the shared part both hold it. These leaves are
the listed cells, and habit_sense and habit_wdrv are parents that the decks
include, as habit_vpp is. SAE, VCLAMP and SR stay nets of habit_sense itself
and the columns keep their names, so the whole-macro probes keep their paths.

Each slice deck keeps the columns under test, their neighbours, column 15
beside the reference and the reference column, each with its own sense and
write column. The other columns share one habit_sense_column and one
habit_wdrv_col with m set to their number, on their read and write bitlines
tied together at the array's ports. The extracted array, the row drivers, the
regulator and the shared part stay whole. An m instance counts once below.

==========  ======================  ========  ==========  =========
Bench       Own columns             Shared    MOS before  MOS after
==========  ======================  ========  ==========  =========
column      0 to 4, 15, reference   5 to 14   1,848       1,452
access      0 to 4, 15, reference   5 to 14   2,100       1,704
sense_trip  0, 1, 15, reference     2 to 14   2,100       1,572
hold_cell   0 to 2, 15, reference   3 to 14   2,100       1,616
==========  ======================  ========  ==========  =========

ngspice's m was first tried in small decks with the kit's models. Ten
habit_sense_column instances and one with m=10, from the netlist that signoff
writes, reach the same operating point to nine digits in the supply currents
and the bitline level, and their transients differ only by the step control.
Three details of ngspice 45 shaped the cells.

* An instance's m reaches a subcircuit only through a rewrite of it, and
  ngspice rewrites only the subcircuits that some instance line calls with m.
  habit_sense_column with m=4 first stopped with 'Mismatch: 0 formal but 1
  actual params' at its front end and latch. The kit's cparasitic, which has
  no m of its own, stayed a single capacitor without a message. The column
  now calls its latch with m=1.
* signoff writes habit_sense_front once for each listed cell that holds it,
  and the rewrite fails in the same way on a subcircuit defined twice.
  habit_sense_front therefore declares m and hands it to each element itself.
* In a rewritten subcircuit an element's own m is replaced by the instance's
  rather than multiplied, so m=2 inside and m=3 outside gave 3. No cell has
  such an element.

The copies of an m instance share one mismatch draw, which suits loads.

One m=10 latch carries ten devices' charge against the charge tolerance
(chgtol) of one device, and the step control is tighter wherever the shared
latch moves. In a deck of ten small transistors against one with m=10, the
extra points followed chgtol and not abstol. The column deck at tt took 275
accepted and 97 rejected time points against 224 and 70. A scratch copy with ten separate column instances
on the tied bitlines gave every figure of the old deck to the last printed
digit, with the same 224 points, and so did a copy with only the write
columns under m. The figures that move below therefore move with the step
sequence. At reltol 1e-3 each moves by less than the largest change that
reltol 1e-4 makes to a figure of its kind (latch signals 8.8 mV against
9.7 mV, sense signals 0.35 mV against 0.71 mV, currents 0.011 uA against
0.015 uA, rwl_droop_mv 0.013 mV against 0.031 mV, sr_settle_mv 0.52 mV
against 0.66 mV). With both trees at reltol 1e-4 and a 20 ps step limit (the
setting of 6.1) they agree within 0.85 mV in the latch signals, 0.05 mV in the
sense signals, 0.0014 uA in the currents and 0.1 mV in sr_settle_mv, and
rwl_droop_mv and errors are equal. Every row figure holds: errors 0 and
rwl_droop_mv within 0.013 mV at every corner. At reltol 1e-3 the new decks
mostly sit nearer the reltol 1e-4 values, as their steps are finer.

The runs below are ``signoff sim -j 1 --samples 0`` on the tree of commit
25fcd08 (before) and on commits fc03da6 and 234dac2, which differ only in
hold_cell's step (after). The reltol 1e-4 runs are scratch copies with reltol
and the step limit changed. Each before and after pair ran at the same time on
a machine shared with other runs, and the CPU seconds are the user and system
time of ``signoff sim`` from /usr/bin/time.

The column bench at the five corners, nominal, with the reltol 1e-4 runs at
tt, ff_hot and fs_hot:

========================  =========  =========  =========  =========  =========  =========  ===========  ===========
Corner                           tt         tt    tt 1e-4    tt 1e-4     ff_hot     ff_hot  ff_hot 1e-4  ff_hot 1e-4
Figure                       before      after     before      after     before      after       before        after
========================  =========  =========  =========  =========  =========  =========  ===========  ===========
one_among_zeros_ua           19.376    19.3827    19.3843    19.3856    21.1771     21.188      21.1919       21.192
one_among_zeros_sense_mv    415.515    415.623    414.893    414.929    417.056    417.407      416.346      416.366
one_among_zeros_latch_mv    551.744    554.942    555.603     555.65    568.482    577.256      578.203       579.05
zero_among_ones_ua          6.30698     6.3048     6.3059    6.30538    5.10706    5.10561      5.10715       5.1073
zero_among_ones_sense_mv    154.559    154.665    154.512    154.539    112.941    112.956      112.902      112.898
zero_among_ones_latch_mv    385.788    387.798    387.465    387.581    265.784    269.885      270.075      270.775
solid_ones_ua               5.54996     5.5517    5.55412    5.55438    5.90177    5.90248      5.90474      5.90612
solid_ones_sense_mv         125.586    125.668    125.476    125.502    114.605    114.761      114.459       114.46
solid_ones_latch_mv         325.042    325.963    325.034    325.011    257.315    260.972      260.359      260.983
solid_zeros_ua              6.51222    6.51172    6.51149     6.5113    6.46521     6.4669      6.46458      6.46489
solid_zeros_sense_mv        159.859    159.965    159.886    159.916    138.438    138.467      138.357      138.353
solid_zeros_latch_mv        398.647     400.74    400.533    400.661    302.587    307.607      308.423      309.217
errors                            0          0          0          0          0          0            0            0
sr_settle_mv                 8.0012     7.6888     7.6968     7.6333     11.852     11.366       11.604       11.561
margin_ua                   5.54996     5.5517    5.55412    5.55438    5.10706    5.10561      5.10715       5.1073
sense_mv                    125.586    125.668    125.476    125.502    112.941    112.956      112.902      112.898
latch_mv                    325.042    325.963    325.034    325.011    257.315    260.972      260.359      260.983
vclamp_over_vrd_mv          344.458    344.462    344.464    344.465    281.004    281.008      281.009       281.01
zero_rbl_mv                 -3.0722    -3.0671    -3.0702    -3.0693     3.3567     3.3683       3.3507        3.352
rbl_error_mv               -37.5784   -37.5734   -37.5667    -37.566   -30.3411   -30.3347     -30.3335     -30.3326
clamp_vds_mv                312.084    312.312    312.469    312.506    377.355    377.681      377.731      377.771
rwl_droop_mv                  4.205     4.2047     4.2041     4.2041     2.8195     2.8069       2.7885       2.7885
sd_high_v                   1.16804    1.16804    1.16787    1.16787    1.21231    1.21232        1.212        1.212
CPU seconds                    23.9       19.5       33.5       28.1       22.7       19.0         36.1         30.4
========================  =========  =========  =========  =========  =========  =========  ===========  ===========

========================  =========  =========  =========  =========  =========  =========  ===========  ===========
Corner                       ss_hot     ss_hot    ss_cold    ss_cold     fs_hot     fs_hot  fs_hot 1e-4  fs_hot 1e-4
Figure                       before      after     before      after     before      after       before        after
========================  =========  =========  =========  =========  =========  =========  ===========  ===========
one_among_zeros_ua            9.841    9.84085    11.7525    11.7528    13.5505    13.5559      13.5548      13.5552
one_among_zeros_sense_mv    268.406    268.483    312.636    312.798    320.124     320.32      319.733       319.78
one_among_zeros_latch_mv    478.302    478.743     500.02    500.743    511.444    518.682      518.084      518.824
zero_among_ones_ua          4.56403    4.56299    6.39761     6.3952    4.88181    4.88018      4.88025      4.87988
zero_among_ones_sense_mv    129.682    129.718    178.637    178.825    123.422    123.426      123.342      123.345
zero_among_ones_latch_mv     263.76    264.187    395.319    396.235    229.473    232.797      233.036      233.259
solid_ones_ua               4.39469    4.39509    6.05888    6.06018    4.51431    4.51623      4.51742      4.51752
solid_ones_sense_mv         119.782    119.895    161.671    161.839    108.132    108.335      108.221      108.273
solid_ones_latch_mv         279.151    279.158    402.587    402.708    254.393    257.365      256.846      256.952
solid_zeros_ua              4.70122    4.70084    6.59958    6.59841    4.62253    4.62317      4.62328      4.62334
solid_zeros_sense_mv        134.395    134.441    185.157    185.353    118.399    118.393      118.413      118.416
solid_zeros_latch_mv        269.932    270.398    401.932    402.877    226.574    229.822      230.274      230.492
errors                            0          0          0          0          0          0            0            0
sr_settle_mv                  4.354      4.109     4.6618     4.2781     6.5268     6.0053       5.8689       5.7735
margin_ua                   4.39469    4.39509    6.05888    6.06018    4.51431    4.51623      4.51742      4.51752
sense_mv                    119.782    119.895    161.671    161.839    108.132    108.335      108.221      108.273
latch_mv                     263.76    264.187    395.319    396.235    226.574    229.822      230.274      230.492
vclamp_over_vrd_mv          344.182    344.185     393.89    393.894    284.489    284.494      284.497      284.498
zero_rbl_mv                 -0.5488    -0.5446    -0.7999    -0.7937    -3.8718    -3.8633      -3.8633      -3.8617
rbl_error_mv               -37.3274   -37.3237   -42.0916   -42.0861   -36.9669   -36.9612     -36.9528     -36.9517
clamp_vds_mv                332.136    332.267    273.493    273.707    290.249    290.555      290.694      290.737
rwl_droop_mv                 2.1601     2.1599      3.205      3.206     2.8832     2.8833       2.8826       2.8826
sd_high_v                   1.16317    1.16216    1.18301    1.18304    1.10527    1.10418      1.10261      1.10259
CPU seconds                    26.6       22.4       21.2       18.0       25.5       21.5         37.5         31.9
========================  =========  =========  =========  =========  =========  =========  ===========  ===========

The hold of hold_cell needed a fix of its own. It had no step limit (6.6), and
ngspice crossed the 20 us hold in 18 steps of up to 4.7 us, so the held levels
depended on where those steps fell. At ff_hot the one lost 122.01 mV in the
old deck and 123.07 mV in the new one, whose steps differ only around the
read, and the reference cell lost 94.81 and 95.68 mV. At reltol 1e-4, still
unbounded, the losses were 122.06 and 122.19 mV, and 94.02 and 94.10 mV. With
the step in the hold bounded to 1 us, both decks give 120.92 mV and 92.80 mV,
with 0.5 us 120.92 mV and 92.75 mV, and at reltol 1e-4 with the 1 us bound
120.86 mV and 92.73 mV. Every unbounded run was thus 1.1 to 2.2 mV off in the
one and 1.2 to 2.9 mV off in the reference cell, the reltol 1e-4 runs of 6.6
included. hold_cell now takes the hold in steps of at most a twentieth of its
length (1 us at 20 us), which adds 15 time points to the 728 of the run, and
the agreement bench's longer holds get a bound in proportion. hold_cell at
ff_hot, nominal, both decks with the bound (the old deck with that one line
changed):

=================  =========  =========  ===========  ===========
Corner                ff_hot     ff_hot  ff_hot 1e-4  ff_hot 1e-4
Figure                before      after       before        after
=================  =========  =========  ===========  ===========
errors                     0          0            0            0
margin_ua            5.11015    5.10864      5.10854      5.10872
sense_mv             112.821    112.853      112.852       112.85
one_margin_ua        5.99921    6.00078      6.00103       6.0017
zero_margin_ua       5.11015    5.10864      5.10854      5.10872
one_sense_mv          116.49      116.6      116.564      116.564
zero_sense_mv        112.821    112.853      112.852       112.85
one_loss_mv          120.919     120.92      120.856      120.856
zero_rise_mv         76.8781     76.878      76.8872      76.8871
reference_loss_mv       92.8       92.8        92.73        92.73
CPU seconds             41.4       34.4        139.7        110.7
=================  =========  =========  ===========  ===========

sense_trip at tt and ff_hot:

===================  =========  =========  =========  =========
Corner                      tt         tt     ff_hot     ff_hot
Figure                  before      after     before      after
===================  =========  =========  =========  =========
trip_ua                6.74642    6.74639     7.2426    7.24236
reference_eighth_ua    6.73426    6.73424    7.20568    7.20545
trip_ratio             1.00115    1.00115    1.00442    1.00441
trip_error_pct        0.115097   0.115096    0.44151   0.441475
ramp_lag_pct           3.58763    3.58759    3.06131     3.0614
CPU seconds               42.4       31.8       44.6       31.6
===================  =========  =========  =========  =========

access at ss_hot read 3.47177 ns before and 3.46999 ns after, and 3.46941 ns
and 3.47042 ns at reltol 1e-4 with a 20 ps step limit. Errors were 0 in all
four, and rwl_fall_ns read 0.047552, 0.046966, 0.045329 and 0.045231 ns. The
runs took 24.4 and 20.9 CPU seconds at reltol 1e-3. The shared output carries
ten outputs' load (100 fF) and counts ten times in errors.

Mismatch samples draw afresh when the device list changes, so the column
bench at ss_hot was compared over its 40 samples (``--samples 40``, the two
trees at the same time):

==================  ======================  ======================
Figure, 40 samples  Before: mean, sd        After: mean, sd
==================  ======================  ======================
margin_ua           4.257, 0.224            4.313, 0.200
sense_mv            116.07, 7.13            117.74, 7.16
latch_mv            256.26, 10.83           257.81, 9.54
sr_settle_mv        4.468, 0.209            4.147, 0.155
rwl_droop_mv        2.195, 0.059            2.181, 0.053
errors              0 in 40                 0 in 40
==================  ======================  ======================

The worst margins lay between 3.692 and 4.784 uA before and 3.939 and
4.694 uA after. The means differ by about one standard error of their
difference, and sr_settle_mv moves as in the nominal runs. The 40 samples and
the nominal run took 731.7 CPU seconds before and 590.4 after.

The agreement bench (``signoff sim ... agreement --corner tt``, the old tree
with the hold_cell step bound) gave the same characterisation to every digit
and the same model retention of 69.76 ms. Both trees read both values right
after 69.76 ms (margin 0.451 uA before, 0.457 uA after) and 78.00 ms (-0.231
and -0.215 uA) and the zero wrong after 87.20 ms (-0.725 and -0.775 uA), so
the transistors hold 82.47 ms and the model is 15.41 % short, as in run C of
the README. It took 148.3 and 129.8 CPU seconds. The planted
fault reference_front_stray, now a patch of habit_sense_bias, gives a trip
error of 10.381 % at tt on both trees. The ctrl, wdrv and soa benches, which
hold the whole blocks, print the same figures on both trees, and the pattern
bench reached its transient.

Each run of the four benches takes 14 to 29 % less CPU time. column saves
16 % over its five nominal corners (119.9 against 100.4 s) and 19 % over its
samples, hold_cell 17 %, sense_trip 25 % at tt and 29 % at ff_hot, and access
14 %. A clean-clone CI run of commit 25fcd08 on two cores spent 34.9 CPU
minutes in column's 125 runs and 24.4 in hold_cell's 40, of 229 in all, so
the change saves about 6 minutes there, 4 in hold_cell and 1 in sense_trip.
The machine was shared with other runs throughout, and single figures scatter
by about a tenth.

6.12 Disturb from the bench state, vpp operating point, power window
--------------------------------------------------------------------

**Disturb.** The bench wrote solid ones with a zero at row 5, column 9 in
16 cycles, read the 16 rows, wrote the inverse and read again, 64 cycles in
one transient. The two patterns now come from the bench state. The deck
parameter inverse picks the pattern of the state include, alterparam and
reset start the second transient, and each transient reads the 16 rows in
16 cycles with the read pacing of 6.9. Every output starts opposite to the
first value of its pattern, so a read that does not happen still counts as
an error. The writes themselves are still checked by the pattern bench at
every corner.

The state levels follow what the writes left. A scratch copy of the old
deck with its 32 write cycles alone (tree of commit 25fcd08, code 4) left the
levels below, 0.5 ns before the first read of each pattern. The state holds
ones at VDD + 30 mV and zeros at 0.33 V, and the reference cells at the level
of a one.

============================  ===========  ===========  ===========  ===========
Storage node (V)              tt, first    tt, inverse  ff_hot,      ff_hot,
                                                        first        inverse
============================  ===========  ===========  ===========  ===========
row 5, column 9 (lone cell)   0.331        1.221        0.271        1.342
row 5, column 8               1.239        0.302        1.363        0.234
row 4, column 9               1.222        0.320        1.343        0.257
row 0, column 0               1.238        0.300        1.361        0.231
row 15, column 15             1.230        0.312        1.355        0.247
reference, rows 0, 5 and 15   1.236-1.244  1.237        1.361-1.367  1.360-1.364
state, lone cell              0.33         1.23         0.33         1.35
state, other data cells       1.23         0.33         1.35         0.33
state, reference cells        1.23         1.23         1.35         1.35
============================  ===========  ===========  ===========  ===========

The runs used ``signoff sim`` from two worktrees, on a machine shared with
other runs, and CPU seconds are user time from ``/usr/bin/time``. At tt both
runs started together. At ff_hot the new run started 8 minutes after the old
one, which it overlapped for 10 of its 12 minutes, and another simulation ran
beside it after that.

======  =============================  ===============  ===============
Corner  errors, bits_checked            before, CPU s    after, CPU s
        (before and after)              (25fcd08)        (8f403c5)
======  =============================  ===============  ===============
tt      0 of 512, 0 of 512              1007             647
ff_hot  0 of 512, 0 of 512              1115             734
======  =============================  ===============  ===============

The saving is the 32 write cycles, about a third of the run, and the 32 read
cycles keep their cost.

**vpp.** The plain operating point of the vpp bench failed for two reasons,
seen in hand runs of its deck at every corner (scratch copies of the tree of
commit 25fcd08). The 272 storage nodes make the matrix singular at ss_cold
(6.2), and with them held the regulator alone still needs gmin stepping
unless its trim decode and pass gate start near their levels. The fixes are
bench-side only.

* The new vpp state include holds every storage node at VRD with .ic, the
  level that the bench's write bitlines leave. A plain ``op`` does not apply
  .ic, so the idle level of each code is now the operating point of a
  0.2 ns transient, and the burst keeps its own. With ``rshunt`` in place of
  the held nodes, 1e13 ohm still left one storage node at tt swinging between
  0.23 V and 0.25 V from one iteration to the next, the rounding noise of 6.2.
* The rows, the regulator and its trim decode are hinted at the code of the
  deck parameter code, as expressions of it. Each code is set by alterparam
  and reset. Without the trim decode hints, every code needed gmin stepping.
* The pass gate is hinted 0.7 V under VDD18 in place of the 0.6 V of the
  slices. The pass device's source-gate voltage is 0.46 V (ff_hot) to 0.68 V
  (ss_cold), and at ss_cold with the 9 uA of IPRE drawn the 0.6 V hint sent
  the burst's operating point into gmin stepping.
* The bench uses KLU, which halves the analysis time of the default solver
  here.

Every one of the 80 operating points (five corners, eight codes, idle and
burst) then converged without gmin stepping or the fallback. An idle
transient takes 145 to 162 Newton iterations in all, of which 38 were the
operating point at ff_hot, code 7. The old deck at ss_cold reached 11 of its
16 operating points through the transient fallback and the other 5 by gmin
stepping, and at ff_hot all 16 by gmin stepping.

At the bench's reltol = 1e-4 the figures of the two decks differ by up to
15 uV. A run of each deck at reltol = 1e-5 (scratch copies of the run decks
with that one setting changed) moves them by 15 to 25 uV and brings the two
within 1 uV of each other. The idle levels of the new deck lie 10 to 11 uV
below the old ones at ss_cold and within 0.2 uV at ff_hot, and at
reltol = 1e-5 within 1 uV at both corners. The README gives these rows to
0.1 mV.

=======  =============================  ===========  ===========  ============  ============
Corner   Figure                         before       after        before, 1e-5  after, 1e-5
=======  =============================  ===========  ===========  ============  ============
ss_cold  step_min_mv                    39.3         39.3         39.301        39.301
ss_cold  step_max_mv                    39.7174      39.7171      39.7174       39.7174
ss_cold  error_max_mv                   10.582       10.593       10.567        10.568
ff_hot   step_min_mv                    40.058       40.055       40.056        40.055
ff_hot   step_max_mv                    40.3916      40.3916      40.3916       40.3916
ff_hot   error_max_mv                   7.620        7.635        7.643         7.643
both     nonmonotonic_steps, missed     0, 0         0, 0         0, 0          0, 0
ss_cold  CPU s (signoff sim, together)  284          65
ff_hot   CPU s (signoff sim, together)  78           68
=======  =============================  ===========  ===========  ============  ============

The new deck also took 70 s at tt, 67 s at ss_hot and 78 s at fs_hot, and it
ran at the four corners of sweeps/crossings.toml, all with no stepping. The burst figures depend on the time step at the level of these
differences: in a scratch copy of the new deck at ff_hot, a 20 ps step limit
in place of 0.2 ns raised the burst averages by up to 36 uV. The cause was
not looked for.

**Power.** A shorter window does not hold the figure, so the power bench
keeps its 32 cycles and trtol = 1. A scratch copy of the deck at tt (tree of commit
25fcd08, with measures added after the transient) printed the average of every
write and read pair. VPP falls 11 mV over the first four pairs and is back at
its idle level only at the end of the run, but the power does not follow it.
It falls from 0.766 mW in the first four pairs to 0.756 mW in the last four,
because each write replaces a row of the bench state, whose ones sit at VDD,
by written ones about 30 mV higher. The deselected ones then pass more sneak
current from the idle RWL level into the read bitlines, so VRD delivers more
and the clamps draw less from VDD18. A second copy with the state's ones at
VDD + 30 mV, zeros at 0.31 V and the reference cells at a one drew 13 uW from
VRD from the first pair on.

==========================  ===========  ===========  ===========  ===========
Pairs (write and read)      0 to 3       4 to 7       8 to 11      12 to 15
==========================  ===========  ===========  ===========  ===========
total (mW)                  0.7662       0.7652       0.7614       0.7560
VDD18 (mW)                  0.4566       0.4526       0.4470       0.4435
VRD (uW)                    6.52         9.42         11.37        12.81
VPP at the start (V)        1.3593       1.3495       1.3545       1.3576
total, written levels (mW)  0.7550       0.7577
==========================  ===========  ===========  ===========  ===========

The last pair reads 0.751 mW, low because no input changes for a following
cycle fall inside the window. Eight pairs from the written levels average
0.7558 mW (0.7563 mW at reltol = 1e-4) in 415 CPU seconds against 854 s for
the bench, but that is 0.8 % under the bench's 0.7617 mW, while a run of the
bench at reltol = 1e-4 moves its average by 0.03 %, to 0.7619 mW (VDD
0.2962 to 0.2968 mW, VDD18 0.4496 to 0.4495 mW, 1870 CPU seconds). The
bench's figure includes the rewriting of the state's levels, which no short
window keeps.

trtol = 1 stays too. At the default trtol the same copy gave 0.7597 mW, as in
6.9, and its input power fell by a quarter, as if the current spikes of the
input edges were integrated between too few time points. A third copy
integrated the power of each source in a 1 nF capacitor, which the simulator
integrates with its own formula, beside the averages of the deck. It gave
0.7635 mW at trtol = 1, where the deck's averages gave 0.7617 mW, and
0.7659 mW at the default trtol with the read pacing of 6.9, where they gave
0.7595 mW. So the figure moves by 0.2 to 0.5 % with the time step and the way
the currents are summed, ten times what reltol = 1e-4 moves it. The cause
was not looked for further, and the figure is what the deck prints with
trtol = 1.

6.13 Column slice with two row drivers
--------------------------------------

The column bench drives its selects from the bench, and rows 1 to 15 hold the
same data and stay deselected through the read. The row drivers are now the
leaf cell habit_rowdrv_row, with habit_rowdrv a parent that the decks include.
The column deck keeps rows 0 and 1 (the read row and its neighbour) and drives
rows 2 to 15 from one habit_rowdrv_row with m=14 on word lines tied at the
array's ports, which takes 224 of its 1,452 MOS away. The bench state refuses
a deck whose tied rows hold different data. The droop is read on RWL1 and on
the tied lines. The other slices hold the decoder, whose outputs cannot be
tied, and keep all sixteen rows.

The deck ran at the five corners, nominal, beside the deck before the change
(``signoff sim -j 1 --samples 0``, commits d86267a and the commit of this
change, pairs run at the same time on a shared machine). Every margin, sense
signal, latch signal, bias level and error count printed the same digits, and
rwl_droop_mv moved by at most 0.0006 mV (4.2047 against 4.2044 at tt, 3.2060
against 3.2054 at ss_cold). The CPU time fell from 15.9 to 17.5 s to 13.6 to
15.4 s a run, 13 % in all.

6.14 A longer step limit in the pattern bench
---------------------------------------------

The pattern bench limits its step to 0.2 ns. A copy with a 1 ns limit (the
tree of commit 25fcd08, ff_hot, run beside the unchanged deck) read all
512 bits right with 15 points through each regeneration and a write droop of
30.789 mV against 30.795 mV, in 993 CPU seconds against 1033. The limit binds
on few steps, so the change was not kept.

6.15 Regulator benches with one row driver, model decay
-------------------------------------------------------

The vpp and vpp_start benches load the regulator with the row drivers and the
extracted array, with every bitline at VRD, so their rows are alike but for
row 15, which vpp writes. vpp_start now drives its sixteen word lines, tied at
the array's ports, from one habit_rowdrv_row with m=16, and vpp drives rows 0
to 14 from one with m=15 and row 15 from its own. The runs below are
``signoff sim -j 1`` on commit b663b81 (before) and on the commit of this
change (after), each pair at the same time on a shared machine.

==========  =======  ===========================================  ======  =====
Bench       Corner   Figures, before and after                    CPU s   CPU s
                                                                  before  after
==========  =======  ===========================================  ======  =====
vpp         ss_cold  every printed figure equal (step_min 39.3,   66.1    47.2
                     step_max 39.717, error_max 10.593 mV)
vpp         ff_hot   every printed figure equal but one wlow in   73.1    49.3
                     the fifth digit (step_min 40.055, error_max
                     7.635 mV)
vpp_start   ss_cold  settle 2.1502 against 2.1515 us, peak        37.8    29.2
                     1.4764 against 1.4768 V
vpp_start   ff_hot   settle 1.1239 against 1.1255 us, peak        31.0    22.5
                     1.4888 against 1.4889 V
==========  =======  ===========================================  ======  =====

The vpp_start figures move by less than the step limit moves them (4.4). The
loop bench was tried the same way. Its figures were equal, but at ff_hot each
of its four operating points then needed gmin stepping (64 CPU seconds
against 21), so it keeps its sixteen rows.

The model's decay integrated each of the 256 cells of a die with its own
interpolation of the leakage. The rate of a cell is the sum of a term common
to every cell and a channel term scaled by its write-device draw, so both are
now interpolated once for all cells, and the first failure of every cell is
found at once. Ten seeded dies and the nominal die at tt pick the same codes
with retentions equal to within 1e-15, and a die takes a fifth less time.

6.16 Selects from the bench in sense_trip and hold_cell
------------------------------------------------------

sense_trip and hold_cell held the row decoder only to select row 0, and its
outputs cannot be tied, so they kept all sixteen row drivers. They now drive
RSEL0 and WSEL0 from the bench through 200 ohm, with 100 ps edges 150 ps after
the phase edges, as the column bench does, and keep rows 0 and 1 with rows 2
to 15 on one row driver with m=14 (6.13). Each slice loses the decoder's
252 MOS and 224 of the row drivers'. The runs below are ``signoff sim -j 1
--samples 0`` on commit 2ad570d (before) and on the commit of this change
(after), each pair at the same time on a shared machine.

==========  =======  ==============================================  ======  =====
Bench       Corner   Figures, before and after                       CPU s   CPU s
                                                                     before  after
==========  =======  ==============================================  ======  =====
sense_trip  tt       trip error 0.1151 against 0.11511 %             27.5    19.3
sense_trip  ff_hot   trip error 0.44148 against 0.44149 %            27.4    19.9
hold_cell   tt       errors 0 and 0, margin 5.7732 against 5.774 uA,  35.3    25.0
                     written zero 0.33157 against 0.33178 V
hold_cell   ff_hot   errors 0 and 0, margin 5.1086 against 5.1078     32.6    22.4
                     uA, sense 112.85 against 112.66 mV, written
                     zero 0.27204 against 0.27248 V, one lost
                     120.92 against 120.77 mV
==========  =======  ==============================================  ======  =====

The held levels move by under 0.5 mV, less than reltol 1e-4 moves them
(6.11), and every count and margin holds.

7. Model, trim and retention
============================

7.1 Model
---------

The model in habit/model.py integrates the storage-node balance
C_SN(V) dV/dt = -(I_other(V) + k I_channel(V)) for a one, a zero and the
reference cell, each from its written level. I_channel is the write device's
current into its bitline, and k = exp(dVp/S) carries the write device's
threshold draw dVp over its subthreshold swing S. I_other holds the rest
(storage-gate leakage into the read lines and the junctions). A cell reads as
a one while its read current, taken after the RWL coupling step and shifted by
the storage device's threshold draw, exceeds an eighth of its row's reference
current plus its column's sense offset. During a hold every bitline stands at
the opposite data level and the reference bitline at VDD, the case that
continuous writes to other rows leave (case C1 of the design review).

Every parameter comes from short decks that the retention benches run at
their own corner through the run's header and netlist (habit/characterise.py,
about 25 s):

* the regulator with its row drivers, one operating point per code, for VPP
  and for the idle word-line level that the cells see,
* one data cell and one reference cell taken from the extracted array (all
  devices and wire capacitors on their storage nodes), swept in DC at every
  code and at bitline levels 0, VRD and VDD, with C_SN from a 1 MHz AC point,
* a transient for the written levels at every code and the RWL coupling step,
* with the kit's mismatch sections, 64 storage devices, 64 write devices and
  32 four-finger reference devices (threshold spread at a fixed current, and
  the write device's swing from their median), and the sense amplifier with
  its sixteen columns ramped through the trip point against one reference
  current.

The sense offset spread comes from the sixteen columns of one drawn sense
amplifier, so the reference front end's own offset, common to all columns,
is not in it. The latch decision is not simulated there: the offset is that
of the preamplifier crossing.

7.2 Both data values gain from a higher code at ff_hot
------------------------------------------------------

At ff_hot the nominal model gives a zero 3.3 us at code 0 and 1041 us at
code 7, and a one over 300 us at every code. A higher word-line level holds
off the write device of a zero (its source is the bitline at VDD) and of a
one (its source is the storage node) alike, so the trim does not balance two
slopes of opposite sign at this corner, and the procedure picks code 7, the
top of the range. The soa rows already hold code 7. The one is limited by the
storage-gate leakage, which does not depend on the code.

7.3 Model against transistors at tt
-----------------------------------

At tt and code 4 the model gives the nominal cell 69.8 ms, limited by the
zero; its one never falls below the trip point, because the reference cell
decays with it. hold_cell, with the hold stepped from that figure, read both
values right after 69.8 ms and 78.0 ms and read the zero wrong after
87.2 ms, so the transistors hold 82.5 ms (geometric middle of the last
bracket, 11.8 % wide), and the model is 15.4 % short. The clamp-current
margin of the zero crosses zero between 69.8 ms (+0.42 uA) and 78.0 ms
(-0.23 uA), closer to the model, so most of the difference is the decision
itself: the latch still reads the zero right with the zero's current
0.2 uA above an eighth of the reference. The model takes the preamplifier's
crossing as the trip point and leaves the latch out (section 7.1). The
figures are those of the agreement bench in run C of the README (clean-clone
CI on commit ede96c6, 3.0 minutes). On the tree of commit 83e85c4 the same
bench gave +0.49 uA at 69.8 ms and the same holds and reads; the cause of
that difference was not looked for.

7.4 Failures met on the way
---------------------------

* Leakage of the data cell came out as the sum of both cells, with a storage
  capacitance of 41 fF. The sweep source feeds the data cell and, through a
  zero-volt source, the reference cell. The data cell's current is now the
  difference, giving 9.4 fF at 0 V and 12.5 fF at a one.
* A written one sits above VDD (1.36 V at ff_hot), because the word line's
  return to VPP couples it up. The sweeps stopped at VDD, so the decay started
  off the grid. They now run to VDD + 0.2 V.
* The cells were first swept with their gate at the regulator's VPP. They
  see the row driver's idle word line, which is now taken from the regulator
  deck, so that a row driver that does not reach VPP shows in the model. The
  planted fault word_line_at_vdd does exactly that.
* The written zero came out 0.378 V at tt against 0.332 V in hold_cell. The
  zero passes the write device with a slow tail, and the characterisation's
  word-line pulse was 2.85 ns long against about 4.4 ns in a write at
  100 MHz. The pulse is now 4.35 ns.
* At tt the model's retention is 62 ms, and hold_cell at that hold ended
  before its read. The control block wrote the stop time and the measure
  times with six digits, 18 ns short of the read. The stop time is now a
  .tran card, where parameters keep their full precision, and the held levels
  and outputs are taken at the RPH edges. A measure at a time held in a
  vector (at=tsae) lost the same digits and read the clamp currents 4 ns
  before the read, so the margins are now taken at the SAE edge itself. At
  20 us and ff_hot the margin moves from 5.1021 uA to 5.1003 uA, and the
  decisions and held levels do not change.
