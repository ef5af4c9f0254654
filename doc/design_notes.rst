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
--------------------------------------------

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
0.2 ns step limit), and read access is 3.47 ns at ss_hot.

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

4.4 Power-up overshoot (open)
-----------------------------

The OTA regulates only once VDD18 reaches about 1.5 V. With a 1 us supply
ramp VPP follows VDD18 up to 1.79 V at tt and 1.88 V at ff_hot for 0.3 to
0.4 us, so every write PMOS gate briefly sees more than its 1.6 V rating; a
10 us ramp still overshoots by about 120 mV at code 7. The vpp_start row
passes. A soft start, or a supply ramp rate in the datasheet, is still needed.

5. Benches
==========

5.1 Operating points by gmin stepping
-------------------------------------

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

5.2 Storage states rejected inside the macro
--------------------------------------------

With the array drawn, every whole-macro bench stopped with '.ic syntax error'
on its first storage node. signoff gives the extracted array the schematic's
net names with the hierarchy flattened (xr0/xc0/sn becomes xr0_xc0_sn), and
maps a deck's schematic paths to them only for instances at the deck's top
level. Inside habit_macro, which the deck includes itself, the path stayed
xmac.xarr.xr0.xc0.sn. The bench states now write the flat names there.

5.3 Sense trip read on a moving sense node
------------------------------------------

With the eighth-scale reference, the sense node of column 0 lags the current
ramp by about 0.6 ns (26 kohm on the node), and a rising ramp of 0.4 uA/ns
crossed the reference 3.7 % late. The ramp now rises and falls back at the
same rate, and the trip point is the mean of the two crossings, each against
the reference current of its own instant. The reference current itself falls
by 6 % over the 50 ns that the bench holds the read, so a single ratio of
averages was wrong by 0.1 %.

5.4 Hold without a step limit
-----------------------------

The hold benches took the 20 us hold at a fixed step limit (1 ns in hold,
32 to 42 CPU minutes at ff_hot). They now run with no step limit, and a
pacing source puts time points every 0.2 ns (hold_cell) or 0.5 ns (hold) over
the write, the release of the bitlines and the reads. ngspice cuts the step
after each such point to a tenth of the spacing, so the steps there stay under
0.4 of the spacing. Without pacing, hold_cell at ff_hot wrote its zero 8.6 mV
low and read the sense signal 0.7 mV high; with it, every figure is within
0.6 mV and 0.01 uA of a run at reltol = 1e-4 with 20 ps pacing.
