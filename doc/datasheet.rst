=============================================
HABIT 256-bit gain-cell eDRAM macro datasheet
=============================================

1. Description
==============

HABIT is a 256-bit gain-cell eDRAM hard macro on IHP SG13G2, organised as 16
words of 16 bits. One row is read or written in each 10 ns clock cycle. Each
bit is an asymmetric 2T gain cell. An sg13_lv PMOS write device keeps a
stored one near VDD, and an sg13_lv NMOS storage device has its drain on the
read bitline (RBL) and its source on the read word line (RWL), so the cell
needs no read transistor. A 2 um x 2 um cap_cmim on each storage node holds
the level against read word-line coupling.

The write word line (WWL) idles at the boosted level VPP and falls to VBB
(-0.3 V) to write. VPP comes from an on-macro regulator with a 3-bit trim
code. A higher code turns the write device further off, so a stored zero
keeps its level longer. In the model runs of section 5.2 the zeros set the
retention at every code and corner, and the ones hold through the longest hold
of the trim procedure from the middle code up. At ff_hot the retention still
rises at the top code, so every die picks code 7. At tt and ss_hot it peaks
inside the range (code 5 at tt) or is flat within 1 % from code 3 up (ss_hot).
Each column is read by a clamped current sense amplifier that compares
the cell current with a reference column. The reference column's cells are
four data cells wide and feed an eighth-scale image of a data column, so the
trip point is half a one at every corner and age.

1.1 Block diagram
-----------------

The blocks and the signals between them are shown below.

::

      CLK RST_N CE WE A[3:0] D[15:0]                TRIM[2:0] VREF VDD18
                  |                                       |
          +---------------+                    +---------------------+
          | habit_ctrl    |                    | habit_vpp           |
          | latches,      |                    | OTA, pass device,   |
          | RPH, WPH, DEN |                    | trim divider        |
          +---------------+                    +---------------------+
      AL[3:0] RPH WPH |  | DQ[15:0] DEN                   | VPP
          +---------------+  +------------+                |
          | habit_decoder |  | habit_wdrv |                |
          +---------------+  +------------+                |
   RSEL[15:0] WSEL[15:0] |          | WBL[15:0], WBLR      |
          +---------------+  RWL,   +---------------------------+
   VRD -->| habit_rowdrv  |  WWL    | habit_array               |
   VBB -->|               |-------->| 16 x 16 cells and a       |
          +---------------+         | reference column          |
                                    +---------------------------+
                                          | RBL[15:0], RBLR
                                    +---------------------------+
                            RPH --->| habit_sense               |---> Q[15:0]
                                    | clamps, loads, StrongARM  |
                                    +---------------------------+

2. Pins
=======

The pins of habit_macro are listed below in the order of its subcircuit.

=========  =========  ===========  ===================================================
Pin        Direction  Domain       Description
=========  =========  ===========  ===================================================
CLK        in         VDD          Clock, 100 MHz. The high phase is the access phase.
RST_N      in         VDD          Asynchronous reset of the control logic, active low
CE         in         VDD          Access enable, latched while CLK is low
WE         in         VDD          Write enable, latched while CLK is low
A[3:0]     in         VDD          Row address, latched while CLK is low
D[15:0]    in         VDD          Write data, registered at the rising edge of CLK
TRIM[2:0]  in         VDD          Static VPP trim code
Q[15:0]    out        VDD          Read data, held until the next read
VPP        out        1.20-1.49 V  Regulator output, for observation only
VREF       in         0.6 V        Regulator reference
VRD        in         0.6 V        RWL idle level and bitline clamp target
VBB        in         -0.3 V       WWL level during a write
VDD        supply     1.08-1.32 V  Core supply
VDD18      supply     1.71-1.89 V  Regulator, clamp replica and sense-load rail
VSS        supply     0 V          Ground
=========  =========  ===========  ===================================================

3. Operation
============

3.1 Access cycles
-----------------

CE, WE and A are latched while CLK is low, so the row is decoded before the
access phase and cannot move during it, and D is registered at the rising
edge. With CE high the rising edge starts a write (WE high) or a read (WE
low), which ends when CLK falls. With CE low no word line moves.

In a write WPH is high for the high phase of CLK, and the selected WWL falls
from VPP to VBB, which opens the write devices of the row. DEN enables the
write drivers, which drive each write bitline (WBL) to VDD for a one or to
ground for a zero. DEN is held about 2 ns after CLK falls, so the data stay
on the bitlines until WWL is back at VPP, and the drivers then park the
bitlines at VRD.

In a read RPH is high and the selected RWL falls from VRD to ground. Each
clamp holds its RBL near VRD, the cell current develops a voltage across the
column load, and a static preamplifier and a StrongARM latch compare it with
the reference node. The decision sets the SR latch that drives Q. Deselected
word lines stay at VRD, so their cells carry no current.

RST_N low clears the latches, the registered data and the write flag, so no
phase rises and a write inside the reset writes nothing. The cells and Q are
not reset, and Q keeps the last read through a reset.

3.2 Timing diagram
------------------

The diagram shows a write of 5555 (hex) to row 3 and a read of row 3 at
100 MHz. One character is 0.5 ns. WWL3 moves between VPP and VBB and RWL3
between VRD and ground. The edges are placed by the figures of sections 3.3
and 4.3, not taken from a simulated waveform.

::

   ns            0         5         10        15        20
                      write                read
                  _________           _________           __
   CLK      _____|         |_________|         |_________|
            ________________________________________________
   CE
            ______
   WE             |_________________________________________
   A        ============ 3 ==========>xxxxxxxxxxxxxxxxxxxxxx
   D         5555 xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
                  _________
   WPH      _____|         |________________________________
                  _____________
   DEN      _____|             |____________________________
            ______            ______________________________
   WWL3           |__________|                                VPP, VBB
                                      _________
   RPH      _________________________|         |____________
            __________________________           ___________
   RWL3                               |_________|             VRD, ground
   Q        =========== last read =========><==== row 3 ====

3.3 Timing figures
------------------

The timing figures below are the worst of the run named in each line (section
4.1).

================================================  ==========  ==========  ===  =========
Figure (ns)                                       Limit       Value       Run  Source
================================================  ==========  ==========  ===  =========
Input change after a rising CLK edge              0.5 to 3.0  met         C    routed
CLK to WPH, slow and fast Liberty corners                     0.48, 0.22  C    routed
DEN held after CLK falls, slow and fast                       3.60, 1.54  C    routed
DEN fall after WPH, typical hold-cell delays      1 to 4      1.80        C    RTL
================================================  ==========  ==========  ===  =========

The input window is the one that the flow run times. Read access, from the
RWL edge to the latched Q, is in section 4.3.

3.4 Read waveform
-----------------

The read of row 0 in the access bench at ss_hot, the slowest corner for read
access, is plotted below (run C, extracted array). RPH rises at 1 ns, RWL0
falls and the sense nodes part, SAE rises, and Q0 (a one) latches while Q1
(a zero) stays low. The slower output latches 3.47 ns after the RWL edge.

.. figure:: read_ss_hot.png

   Read of row 0 at ss_hot, run C (extracted array): phases and outputs
   above, the reference node SR and the sense nodes of a one and a zero
   below.

4. Electrical characteristics
=============================

4.1 Runs
--------

Every figure in this datasheet names the run that made it. The runs are
listed below.

===  ==============================================================  ========
Run  Command                                                         Commit
===  ==============================================================  ========
C    ``bash .ci/run`` on a clean clone with an empty HOME, which      ede96c6
     runs ``make test`` and so ``signoff run`` on both sign-off
     configurations, the logic bench and the flow included
===  ==============================================================  ========

The source column says what was simulated. Extracted means ngspice on the
schematic periphery with the extracted array (capacitance only), schematic
means ngspice on schematic transistors with estimated wire loads, model means
the Python model characterised in the same run from the extracted array,
routed means the placed and routed control logic, and RTL means the control
logic in Icarus inside a behavioural model of the macro.

4.2 Corners
-----------

The five corners of the sign-off are listed below.

=======  =======  =======  ===========  =========  ====================
Corner   Devices  VDD (V)  Temp (C)     VDD18 (V)  Resistors, capacitors
=======  =======  =======  ===========  =========  ====================
tt       tt       1.20     27           1.80       typical
ss_hot   ss       1.08     85           1.71       worst case
ss_cold  ss       1.08     0            1.71       worst case
ff_hot   ff       1.32     85           1.89       best case
fs_hot   fs       1.08     85           1.71       typical
=======  =======  =======  ===========  =========  ====================

4.3 Results
-----------

The table gives the rows of the array, the sense path and retention, with
the worst figure over the corners named. The regulator rows are in section 6,
power in section 7, and the logic and flow rows in section 9.

========================  ===========  =============  ==================  ===  ===================
Row                       Limit        Value          Corner              Run  Source
========================  ===========  =============  ==================  ===  ===================
function_tt (bits)        0            0              tt                  C    extracted
checkerboard (bits)       0            0              all five            C    extracted
read_access (ns)          <= 4.0       3.47           ss_hot              C    extracted
retention_trimmed (bits)  0            0 at code 7    ff_hot              C    extracted
retention_mismatch        0 values     0 of 80        ff_hot, 40 samples  C    extracted
retention_untrimmed (us)  printed      86.5           ff_hot, code 4      C    model
column_mismatch           0 reads      0 of 480       three, 40 samples   C    extracted
model_agreement (%)       <= 25        15.4           tt                  C    model and extracted
trimmed_yield (dies)      >= 999       1000           ff_hot              C    model
trimmed_yield_held        >= 999       1000           ff_hot              C    model
disturb (bits)            0            0              tt, ff_hot          C    extracted
sense_trip (%)            <= 10        0.44           ff_hot              C    extracted
rwl_droop (mV)            <= 10        4.2            tt                  C    extracted
soa_idle (devices)        0            0              ff_hot, code 7      C    extracted
soa_read (devices)        0            0              ff_hot, code 7      C    extracted
========================  ===========  =============  ==================  ===  ===================

The column_mismatch corners are ss_cold, ss_hot and ff_hot. retention_trimmed
is the checkerboard held for 20 us on the extracted array at the code that
the trim procedure picked on the model of the same run. trimmed_yield is a
stretch row and trimmed_yield_held the project's gate on the same figure.
soa_idle and soa_read count the devices over their model-card rating in the
settled states of an idle macro and of a held read; edges are not counted. A
write at VDD = 1.32 V puts 1.62 V across the gate of each write device of the
selected row, over the lv card's 1.6 V, as the specification's VDD and VBB set.

5. Retention and trim
=====================

5.1 Trim procedure
------------------

The trim sets one code for the whole die. At each code it writes all ones,
holds and reads back, then does the same with all zeros. The hold starts at
1 us and doubles until a read fails or it reaches 0.1 s, and is then narrowed
by geometric bisection to 1 %, with at most 32 reads per data value. The code
whose worse data value holds longest is picked. Codes within two resolution
steps of the best are taken as tied, and the middle of the longest run of
tied codes wins (the lower middle for an even run, to keep the boost low). A
unit test runs the procedure on dies whose best code is known.

5.2 Retention against code
--------------------------

The table gives the retention of the nominal model die at ff_hot for each
code (run C, model). The procedure picked code 7.

====  =======  ==========  ==========  ==========
Code  VPP (V)  Ones (us)   Zeros (us)  Worse (us)
====  =======  ==========  ==========  ==========
0     1.2042   346.7       3.6         3.6
1     1.2445   370.0       9.5         9.5
2     1.2848   405.6       24.3        24.3
3     1.3250   464.4       61.6        61.6
4     1.3653   724.1       146.6       146.6
5     1.4056   3596.8      317.9       317.9
6     1.4459   > 100000    653.3       653.3
7     1.4863   > 100000    1198.1      1198.1
====  =======  ==========  ==========  ==========

A figure of > 100000 us means the cells held through the longest hold of the
procedure, 0.1 s. VPP is the regulator output of the same run (schematic).
At ff_hot the zeros set the retention at every code. Both data values hold
longer as the code rises, because a higher VPP turns the write device further
off. The retention has no peak inside the code range, so the trim picks the
highest code, as it did on every die of the yield bench (section 5.3).

At lower temperatures the zeros' retention has a peak inside the range. The
table below gives the nominal model die at tt and ss_hot, from ``make codes``
at each corner on commit 0d5cf48 (model, characterised at that corner). The
ones held through 0.1 s at every code at both corners.

====  ===============  ===============  ================
Code  Zeros, tt (us)   Zeros, ss_hot    Picked
                       (us)
====  ===============  ===============  ================
0     5341             9795
1     13927            10856
2     31379            11399
3     55109            11585
4     69548            11648
5     74295            11648            tt and ss_hot
6     72359            11648
7     66847            11585
====  ===============  ===============  ================

Above code 5 the zeros lose retention again at tt, because the characterised
leakage into a held zero is smallest at code 5 and grows above it (66 fA at
code 5 against 76 fA at code 7, storage node at 0.33 V). Which device term
grows was not separated. At ss_hot codes 3 to 7 lie within the procedure's
two resolution steps, and the middle of that run, code 5, is picked.

.. figure:: retention_ff_hot.png

   Retention of ones and zeros against the VPP code, nominal model die,
   ff_hot, run C (model). The dashed line marks the specification's 20 us hold.

The plots of this datasheet are written by doc/plots.py from the folders of
the hold and access benches of run C (``make plots RUN=folder READ=file``).

5.3 Mismatch and yield
----------------------

The model draws a threshold shift for every storage device, write device and
reference cell, and an offset for every sense column. The spreads below were
characterised at ff_hot in run C, from the extracted array and the schematic
sense path.

==========================================  =============
Parameter                                   Value
==========================================  =============
Storage NMOS threshold sigma                9.8 mV
Write PMOS threshold sigma                  7.3 mV
Reference cell storage threshold sigma      4.4 mV
Sense offset, mean                          0.10 uA
Sense offset, sigma                         0.07 uA
Trip current (an eighth of the reference)   17.3 uA
Reference current                           138.6 uA
==========================================  =============

The untrimmed retention of section 4.3 is the worst of the 256 cells of
seeded die 1 at the middle code 4. In the yield bench 1000 model dies were
trimmed one by one, and every die picked code 7. All 1000 retain 40 us and
20 us at their picked code, and the worst die retains 619 us (run C, ff_hot,
model). The nominal die, trimmed to code 7, retains 1201 us.

5.4 Model against transistors
-----------------------------

At tt the model gives the nominal cell a retention of 69.8 ms at code 4,
limited by zeros (run C, model). The agreement bench then holds one cell of
each data value on the extracted array with its column load and schematic
sense amplifier, with the hold stepped up by a factor of 1.25 and bisected
once. The holds and their results are listed below.

=========  ==========  ==================
Hold (ms)  Read        Worst margin (uA)
=========  ==========  ==================
69.8       right       +0.42
78.0       right       -0.23
87.2       wrong       -0.89
=========  ==========  ==================

The transistors therefore hold 82.5 ms (the geometric middle of the last right
and the first wrong hold, within an 11.8 % bracket), and the model is 15.4 %
short of them, against the limit of 25 %. The worst margin is the zero's
clamp current against an eighth of the reference current. The read at
78.0 ms is right with a negative margin because the latch, which the model
leaves out, still decides for the zero there.

6. VPP regulator
================

The regulator is a PMOS-input sg13_hv five-transistor OTA that drives a
160 um PMOS pass device from VDD18 through an hv source follower. An 80 kohm
rppd divider has eight taps, and the trim code selects the tap that the OTA
compares with VREF, so VPP is 1.20 V + 40 mV x code. A 10 pF cap_cmim on VPP
sets the dominant pole, and a lag network on the OTA output (90 kohm rppd and
1.8 pF) keeps the full gain at DC. While VDD18 ramps, a soft start keeps VPP
near 0.9 of the rail at code 7, and it lets go when VDD18 passes 1.62 V.

The output at ff_hot is plotted below (run C, schematic) and listed by code
in section 5.2. Its steps are 40.2 to 40.4 mV.

.. figure:: vpp_ff_hot.png

   VPP against the trim code at ff_hot, run C (schematic), with the nominal
   line 1.20 V + 40 mV x code.

The regulator figures over the five corners are listed below.

================================  ======  ========  ========  ===  =========
Figure                            Limit   Value     Corner    Run  Source
================================  ======  ========  ========  ===  =========
Smallest step between codes (mV)  >= 32   38.9      ss_hot    C    schematic
Largest step between codes (mV)   <= 48   40.4      ff_hot    C    schematic
Largest code error (mV)           <= 45   10.6      ss_cold   C    schematic
Phase margin, worst code (deg)    >= 45   60.1      ss_cold   C    schematic
Start-up to within 45 mV (us)     <= 20   2.15      ss_cold   C    schematic
Peak VPP, codes 0 and 7 (V)       <= 1.6  1.489     ff_hot    C    schematic
Droop during writes (mV)                  27 to 38  all five  C    extracted
================================  ======  ========  ========  ===  =========

Start-up and peak are taken over rail ramps of 1 us and 100 us, with VDD and
VDD18 ramping together. The droop
comes from the pattern bench at code 4.

7. Power
========

The power is the average from every supply and bench level while the macro
alternates writes and reads of a checkerboard at 100 MHz. The split in run C
at tt (extracted) is given below.

===================================  ==========
Source                               Power (mW)
===================================  ==========
VDD                                  0.296
VDD18                                0.450
Bench levels, by difference          0.016
Total (limit 1.0)                    0.762
===================================  ==========

VDD18 feeds the regulator, the clamp replica, the preamplifier bias and the
sense rail.

8. Area and layout
==================

The array and its reference column are drawn by layout/habit_array.py, which
places the kit's PCells. The areas of the drawn layout are listed below.

=========================================================  ==============  ========
Item                                                       Size (um)       Area
=========================================================  ==============  ========
Data cell                                                  3.28 x 5.42     17.78
Reference cell, four data cells wide                       7.28 x 5.42     39.46
Cell grid, 16 rows of 16 data cells and a reference cell   66.32 x 86.72   5751
Drawn extent, with a dummy column at each edge             68.72 x 86.72   5959
=========================================================  ==============  ========

Areas are in square micrometres. The cell width is set by the TopMetal1
plate of the storage capacitor and its spacing. The drawn array passes the
kit's DRC with no violation and matches its schematic in LVS (912 devices)
in run C. The periphery is not drawn except the control logic, which is
placed and routed by the stock OpenROAD flow.

.. figure:: habit_array.png

   Array layout, written by ``make layout``.

9. Control logic
================

The control logic (rtl/habit_ctrl.sv) is mapped by Yosys to the kit's
standard cells, with the clock gates of RPH and WPH and the five delay cells
of DEN placed by hand. The logic bench runs about 4,300 cycles from a fixed
seed around a behavioural model of the macro, and the reset test counts
unknown outputs at 42 points after a reset with unknown inputs. The flow times
the routed netlist at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with a 5 % derate and simulates it with the SDF of each. The
figures are listed below.

========================================  =========  =======  ===  ========
Figure                                    Limit      Value    Run  Source
========================================  =========  =======  ===  ========
Logic bench failures                      0          0        C    RTL
Reads compared                            >= 1000    2039     C    RTL
Unknown outputs after reset               0          0        C    RTL
Routing violations                        0          0        C    routed
Worst setup slack, slow corner (ns)       >= 0       0.6077   C    routed
Worst hold slack, fast corner (ns)        >= 0       0.1117   C    routed
False selects, slow and fast              0          0        C    routed
Missed phases, slow and fast              0          0        C    routed
========================================  =========  =======  ===  ========

The worst setup path is the release of DEN before the next rising edge, and
the worst hold path is the latched read enable against the falling clock at
its gate. The planted fault that opens the latches while CLK is high makes
the logic bench count 9,985 failures.

10. Open items
==============

Every row of the specification is met or printed in run C, and both sign-off
configurations end with SIGNOFF PASS. The items that remain open are listed
below.

=========================================  ===================================================
Item                                       State
=========================================  ===================================================
CPU time of a clean-clone run              280 CPU minutes in run C, and 307 in a repeat on
                                           commit f5f1aa0, against 200 allowed. It stands
                                           in signoff/pending.
Single runs over 15 minutes                pattern, disturb, hold and power, 15.5 to 20.4
                                           minutes each.
Sense signal five times the first cut's    2.0 to 4.6 times (HABIT design notes, section 5.2).
Reference node within a tenth of the       10.5 % at ff_hot (11.9 mV against 112.9 mV) in
smallest signal at SAE                     run C, and about a seventh at one corner crossing.
=========================================  ===================================================

At the corner crossing the reads are still right with 4.7 uA of margin
(HABIT crossings of corners, section 3).
