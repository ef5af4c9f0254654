==========================
HABIT crossings of corners
==========================

1. Corners
==========

The locked corners move supply, temperature and all device models together.
The specification's ranges also allow them to cross, and each block's shortest
bench was run once at four such crossings, outside CI, by ``make crossings``
(sweeps/crossings.toml, ``signoff sim`` of each bench at each crossing). The
crossings are listed below.

======================  =======  =====  ====  ======  ===================
Crossing                Devices  VDD    Temp  VDD18   Resistors and caps
======================  =======  =====  ====  ======  ===================
ss_cold_rail_high       ss       1.08   0     1.89    wcs
ff_hot_low_supply       ff       1.08   85    1.71    bcs
ss_hot_fast_passives    ss       1.08   85    1.71    bcs
ff_hot_slow_passives    ff       1.32   85    1.89    wcs
======================  =======  =====  ====  ======  ===================

Every run uses the schematic of its blocks and, where a bench contains the
array, the extracted array.

2. Results
==========

The table gives the main figures of each bench at the four crossings, with the
row limit where one applies. Run P is ``make crossings`` at commit 152a73b and
run Q is ``make crossings CROSS_BENCHES="ctrl access sense_trip wdrv column"``
on the tree of commit da5c8e3. The regulator, decoder and row-driver circuits
did not change between the two.

====================================  =======  =======  =======  =======  ===  ========
Figure                                ss_cold  ff_hot   ss_hot   ff_hot   Run  Limit
                                      rail     low      fast     slow
                                      high     supply   pass.    pass.
====================================  =======  =======  =======  =======  ===  ========
vpp: smallest code step (mV)          39.4     40.0     39.9     39.1     P    >= 32
vpp: largest code step (mV)           39.8     40.3     40.2     39.8     P    <= 48
vpp: largest code error (mV)          7.9      5.0      5.9      8.9      P    <= 45
vpp: missed writes                    0        0        0        0        P
loop: phase margin (deg)              58.4     61.5     61.2     63.9     P    >= 45
loop: lowest DC gain (dB)             64.4     61.7     61.1     57.1     P
vpp_start: settling (us)              1.81     1.25     1.54     1.24     P    <= 20
vpp_start: peak VPP (V)               1.476    1.506    1.494    1.484    P    <= 1.6
decoder: select errors                0        0        0        0        P
decoder: RSEL on (ns)                 0.19     0.13     0.19     0.10     P
decoder: idle select level (mV)       19       25       21       28       P
rowdrv: write errors                  0        0        0        0        P
rowdrv: WWL rise (ns)                 1.41     1.10     1.55     1.11     P
rowdrv: RWL droop (mV)                3.2      1.7      2.1      2.9      P    <= 10
ctrl: glitches, misses, wrong values  0        0        0        0        Q
ctrl: CLK to RPH (ns)                 0.23     0.16     0.23     0.12     Q
wdrv: write errors                    0        0        0        0        Q
column: read errors                   0        0        0        0        Q    0
column: worst margin (uA)             6.13     4.61     4.60     4.70     Q
column: smallest sense signal (mV)    180      100      105      122      Q
column: SR short of its level (mV)    14.1     7.9      3.0      17.5     Q
sense_trip: trip error (%)            0.05     0.003    0.02     0.48     Q    <= 10
access: read errors                   0        0        0        0        Q
access: read access (ns)              2.93     2.68     3.48     2.09     Q    <= 4.0
====================================  =======  =======  =======  =======  ===  ========

3. Findings
===========

Every block works at every crossing and meets every row that applies to it.
One failure was found and mended on the way. The sense_trip bench holds a read
for 90 ns, and at ss_cold_rail_high the reference current reversed after about
45 ns, because the restore device of the sense rail switch's bootstrapped gate
sees 0.81 V of gate drive there and recharged the gate within the read. The
restore device is now 5 um long (design notes, section 5.3). The sense_trip,
access, column and wdrv runs of Q were made after that change; the first ctrl
run (ss_cold_rail_high) may have started just before it.

The reference sense node settles more slowly than a data node where slow
resistors meet fast devices. At ff_hot_slow_passives it is 17.5 mV short of
its level at SAE against a smallest sense signal of 122 mV, about a seventh.
At the locked corners it is within a tenth, except at ff_hot with 10.5 %
(design notes, section 5.2). The reads at the crossing are still right with
4.7 uA of margin.
