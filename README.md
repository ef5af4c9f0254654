# HABIT

HABIT is a 256-bit gain-cell eDRAM hard macro on IHP SG13G2, organised as 16
words of 16 bits, for the on-die scratch caches of an accelerator. Each bit is
an asymmetric 2T gain cell: an sg13_lv PMOS write device keeps a stored one
near VDD, and an sg13_lv NMOS storage device has its drain on the read bitline
and its source on the read word line, so the cell needs no read transistor.
The write word line idles at a trimmable boosted level VPP and writes at VBB
(-0.3 V), and the VPP trim balances the leakage of ones against that of zeros.
One access reads or writes a whole row per 10 ns clock cycle.

Each column is read by a clamped current sense amplifier. The clamp holds the
read bitline near VRD, a resistive load from a switched VDD18 rail turns the
cell current into a sense voltage, and a static preamplifier and a StrongARM
latch compare it with a reference node. The reference node is an eighth-scale
image of a data column, fed by a reference column whose cells are four data
cells wide, so the trip point is half a one at every corner and age (design
notes, section 5).

The macro is built in hand-written SPICE on the kit's devices, with the control
logic written in SystemVerilog and mapped by Yosys to the kit's standard cells.
The array and its reference column are drawn (layout/habit_array.py) and every
bench that contains the array simulates its extracted netlist. The control
logic is placed and routed by the kit's stock OpenROAD flow (flow/), and its
routed netlist is simulated in Icarus with the delays of the routed layout.
A Python model of the cell and sense path (habit/model.py) takes its
parameters from short decks that the retention benches run at their own
corner, and the production trim procedure (habit/trim.py) runs on it to pick
the VPP code at which the extracted array is then held. The datasheet is
doc/datasheet.rst.

## 1. Block diagram

The blocks and the signals between them are shown below.

```
              CLK RST_N CE WE A[3:0] D[15:0]              TRIM[2:0]  VREF  VDD18
                          |                                   |        |      |
                  +---------------+                    +-------------------------+
                  |  habit_ctrl   |                    | habit_vpp               |
                  |  latches, RPH |                    | habit_vpp_ota           |
                  |  WPH, DEN     |                    | habit_vpp_stage         |
                  +---------------+                    +-------------------------+
          AL[3:0] RPH WPH |   | DQ[15:0] DEN                       | VPP
                  +---------------+   +-----------+                |
                  | habit_decoder |   | habit_wdrv|  WBL[15:0],WBLR|
                  +---------------+   +-----------+        |       |
         RSEL[15:0] WSEL[15:0]|                            |       |
                  +---------------+  RWL, WWL  +-------------------------+
      VRD, VBB -> | habit_rowdrv  |----------->| habit_array             |
                  +---------------+            | 16 x 16 cells and a     |
                                               | reference column        |
                                               +-------------------------+
                                                  | RBL[15:0], RBLR
                                               +-------------------------+
                                     RPH ----->| habit_sense             |---> Q[15:0]
                                               | clamps, loads, StrongARM|
                                               +-------------------------+
```


## 2. Results

The table gives each row of the specification, and the project's own rows,
with the worst figure of the run that made it. The circuit figures come from
ngspice on transistors: the periphery is simulated from its schematic (with
estimated wire loads), and the array from its extracted layout (capacitance
only) in every bench that contains it. The retention figures marked model come
from the Python model (habit/model.py), whose parameters the same bench
characterises at its own corner from the extracted array and the schematic
sense path. The runs are these.

| Run | Command | Commit |
|---|---|---|
| A | `bash .ci/run` on a fresh clone with an empty HOME, which runs `make test` and so `signoff run` on signoff/habit.toml and signoff/habit_array.toml | 9c77561 |
| B | the same on commit 89b0604, on a machine with no other runs; it exits 0 with the same verdicts | 89b0604 |
| C | the same on commit ede96c6, with the model, the trim procedure, the logic bench, the flow and the four planted faults; it exits 0 with SIGNOFF PASS on both configurations and gives the CPU table of section 5 | ede96c6 |
| D | the same on commit f5f1aa0, which changes only documents, plots, the plots target of the Makefile and a reason in signoff/pending; it exits 0 with SIGNOFF PASS on both configurations and every row's figure equal to run C's | f5f1aa0 |
| E | the same on commit 7708a16, pinned to two cores (`taskset -c 0,1`) with `env -i` and an empty HOME, on a machine with no other runs; it exits 0 with SIGNOFF PASS on both configurations, the figure of every row that run C has equal to run C's, and gives the CPU table of section 5 | 7708a16 |

The rows and their worst figures in run C are listed below.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt | at most 0 bits | 0 | tt | extracted | met |
| checkerboard | at most 0 bits | 0 | every corner | extracted | met |
| read_access | at most 4.0 ns | 3.47 | ss_hot | extracted | met |
| retention_trimmed | at most 0 bits | 0 of 256, at the picked code 7 | ff_hot | extracted | met |
| retention_mismatch | at most 0 values | 0 of 80 | ff_hot, 40 samples | extracted | met |
| retention_untrimmed | printed only | 86.5 us, worst cell of model die 1 at code 4 | ff_hot | model | printed |
| column_mismatch | at most 0 reads | 0 of 480 | ss_cold, ss_hot, ff_hot, 40 samples each | extracted | met |
| vpp_step_min | at least 32 mV | 38.9 | ss_hot | schematic | met |
| vpp_step_max | at most 48 mV | 40.4 | ff_hot | schematic | met |
| vpp_code_error | at most 45 mV | 10.6 | ss_cold | schematic | met |
| vpp_phase_margin | at least 45 deg | 60.1 | ss_cold | schematic | met |
| vpp_startup | at most 20 us | 2.15 | ss_cold | schematic | met |
| power | at most 1.0 mW | 0.762 | tt | extracted | met |
| model_agreement | at most 25 % | 15.4 | tt | model and extracted | met |
| trimmed_yield | at least 999 dies (stretch, printed) | 1000 at 40 us, 1000 at 20 us | ff_hot, 1000 dies | model | met |
| logic_bench | at most 0 checks | 0 | RTL in Icarus (section 5.1) | RTL | met |
| logic_reset | at most 0 outputs | 0 | RTL in Icarus | RTL | met |
| flow_violations | at most 0 violations | 0 | flow run | routed | met |
| flow_setup_slack | at least 0 ns | 0.6077 | slow Liberty corner | routed | met |
| flow_hold_slack | at least 0 ns | 0.1117 | fast Liberty corner | routed | met |
| disturb (project) | at most 0 bits | 0 | tt and ff_hot | extracted | met |
| sense_trip (project) | at most 10 % | 0.44 | ff_hot | extracted | met |
| rwl_droop (project) | at most 10 mV | 4.2 | tt | extracted | met |
| vpp_peak (project) | at most 1.6 V | 1.489 | ff_hot, 1 us and 100 us ramps, VDD and VDD18 together | schematic | met |
| soa_idle (project) | at most 0 devices | 0 | ff_hot, code 7, settled idle; edges and writes not counted | extracted | met |
| soa_read (project) | at most 0 devices | 0 | ff_hot, code 7, settled held read; edges and writes not counted | extracted | met |
| trimmed_yield_held (project) | at least 999 dies | 1000 | ff_hot, 1000 dies | model | met |
| model_agreement_ff_hot (project, run E) | at most 25 % | 5.43 | ff_hot | model and extracted | met |
| flow_false_selects (project) | at most 0 events | 0 | flow run, slow and fast | routed | met |
| flow_missed_phases (project) | at most 0 cycles | 0 | flow run, slow and fast | routed | met |

Extracted means that the bench contains the array as its extracted netlist
(each run folder's cells.spice holds the subcircuit that Magic extracted), and
schematic that it contains no array. The drawn array alone passes DRC, LVS and
its three read-current rows in run C (signoff/habit_array.toml). Of the
0.762 mW of power, 0.296 mW comes from VDD and 0.450 mW from VDD18, which feeds
the regulator, the clamp replica, the preamplifier bias and the sense rail.

The four planted faults are caught in run C, as listed below.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/reference_front_stray.patch | a reference front end on a stray net | sense_trip, 10.3 to 11.1 % at the five corners |
| tests/faults/array_cap_open.patch | a storage capacitor left unconnected in the layout script | LVS of the drawn array |
| tests/faults/word_line_at_vdd.patch | the idle write word line at VDD in place of VPP | trimmed_yield_held, 0 dies |
| tests/faults/latch_open_high.patch | the address and command latches open while CLK is high | logic_bench, 9,985 checks |

The retention rows come from three command benches (section 5.2). At ff_hot
the trim procedure ran on the nominal model die and picked code 7, and the
extracted array then held its checkerboard for 20 us at code 7 and read all
256 bits right. The model gives the trimmed array 1201 us. At tt the model
gives the nominal cell 69.8 ms at code 4, and hold_cell read right after
69.8 ms and 78.0 ms and wrong after 87.2 ms, so the transistors hold 82.5 ms,
within an 11.8 % bracket, and the model is 15.4 % short. The 1000 seeded
model dies of the yield bench each picked code 7, and the worst retains
619 us.

The five flow rows and the two project flow rows come from the flow bench,
which is the only source of figures that are not from ngspice or the model.
The control logic is placed and routed by the stock flow, and OpenSTA times
the routed netlist with the parasitics that OpenRCX extracted, at the kit's
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 %
derate, one corner at a time. The worst setup slack is the release of DEN
before the next rising edge at the slow corner, and the worst hold slack is
the latched read enable against the falling clock at its gate at the fast
corner. Icarus then simulates the routed netlist with the SDF of each corner
through writes to rows 3 and 4, reads after writes, and a stopped clock. The
delays come out as 0.48 ns (slow) and 0.22 ns (fast) from CLK to WPH, and DEN
holds 3.60 ns and 1.54 ns after CLK falls.

Run C also gives the column bench at the five corners without mismatch (the
worst of its four cases): the margin is 5.55 uA at tt, 4.39 at ss_hot, 6.06 at
ss_cold, 5.11 at ff_hot and 4.51 at fs_hot, and the smallest sense signal is
108 to 162 mV. The pattern bench prints 15 (ff_hot) to 30 (ss_hot) time points
through each StrongARM decision, which its read pacing sets (design notes,
section 6.9), and a VPP droop during writes of 27 to 38 mV. The operating
points of the slice benches converge without gmin stepping at every corner and
in every mismatch sample (design notes, section 6.8).

## 3. Margins under mismatch

The column bench reads one row of four cases (a one among zeros, a zero among
ones, solid ones and solid zeros) and prints the margin of each in uA, against
an eighth of the reference clamp current, and the signal at the latch inputs
in mV. The table gives the mean and standard deviation of each sample's worst
margin and worst sense signal over the 40 mismatch samples of run C. They are
the same as in run A to the digits given.

| Bench | Corner | Wrong | Worst margin, mean and sd | Worst sense signal, mean and sd |
|---|---|---|---|---|
| column | ss_cold | 0 of 160 reads | 5.92 uA, 0.30 uA (19.7 sd) | 158 mV, 9.7 mV (16.3 sd) |
| column | ss_hot | 0 of 160 reads | 4.26 uA, 0.22 uA (19.0 sd) | 116 mV, 7.1 mV (16.3 sd) |
| column | ff_hot | 0 of 160 reads | 5.00 uA, 0.27 uA (18.7 sd) | 106 mV, 7.1 mV (14.9 sd) |
| hold_cell | ff_hot | 0 of 80 values | 5.13 uA, 0.29 uA (17.5 sd) | 109 mV, 7.0 mV (15.7 sd) |

The smallest single margin is 3.69 uA (column, ss_hot).

## 4. Getting started

Two commands do the whole set-up on a fresh machine. `make demo` builds the
control-logic netlist, the bench inputs and the array layout, and runs the
checkerboard through the whole macro at the typical corner. `make test` runs
the unit tests, then `signoff run` on signoff/habit.toml (the macro) and on
signoff/habit_array.toml (the drawn array alone: DRC, LVS and its read
currents), and prints signoff/pending. `make layout` redraws the array and its
picture, and `make crossings` runs each block's shortest bench at the corner
crossings outside CI (doc/crossings.rst).

The project needs these tools on the machine.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench, with the kit's OSDI models |
| Yosys | maps rtl/habit_ctrl.sv to the kit's standard cells |
| OpenROAD flow scripts | place and route of the control logic (`$FLOW_HOME`), with OpenSTA for slack and SDF |
| KLayout | draws the array (layout/habit_array.py) and its picture |
| Magic, netgen | extraction and LVS of the array, called by `signoff` |
| Icarus Verilog 13 | the logic bench and reset test (verif/), and the routed control logic with the kit's cell models and SDF |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 | `make venv` installs numpy, scipy, pytest and matplotlib into `.venv` |

While a row that signoff judges is open, its verdict is SIGNOFF OPEN, which
is not a sign-off. Every open item stands in `signoff/pending` with its
reason, the project's own rows too, which signoff does not judge, and
`make pending` prints the list.

## 5. Benches and CPU time

Each bench is a plain ngspice deck in `benches/`, run at one corner by
`make BENCH CORNER=tt` (for example `make column CORNER=ss_cold`), which calls
`signoff sim signoff/habit.toml BENCH --corner CORNER`. The command benches
(hold, agreement, yield, logic and flow) run the same way. The pattern,
disturb and hold benches run the control logic with its flip-flops and
latches as XSPICE models, and its clock gates, delay chain and every gate
that drives another block as kit cells (build/habit_ctrl_mixed.spice, written
by habit/mixed.py). This takes about a fifth off each of their runs, with the
same figures (design notes, section 6.10). The power bench keeps the
transistor logic, whose own power its figure includes. The table gives the
time of each bench in run E, pinned to two cores. Every run is
single-threaded, and the time of one run is the time from its deck or command
to its last output in the run folder, read from the run folders' file times.

| Bench | Runs in `make test` | Time of the runs | Longest run |
|---|---|---|---|
| pattern | 5 | 106.3 min | 22.3 min (tt) |
| column | 125 (40 samples at three corners, and five nominal) | 39.1 min | 0.4 min |
| hold_cell | 40 | 24.6 min | 0.7 min |
| power | 1 | 18.2 min | 18.2 min |
| disturb | 2 (tt, ff_hot) | 24.3 min | 12.6 min (ff_hot) |
| hold (characterisation, trim, held checkerboard) | 1 | 17.9 min | 17.9 min |
| vpp | 5 | 6.5 min | 1.5 min (ff_hot) |
| agreement (characterisation, model and hold_cell runs) | 2 (tt, ff_hot) | 4.5 min | 2.3 min |
| loop | 5 | 3.9 min | 1.4 min (ss_cold) |
| flow | 1 | 3.7 min (two threads) | 3.7 min |
| yield (1000 model dies) | 1 | 3.3 min | 3.3 min |
| vpp_start | 5 | 3.0 min | 0.7 min (ss_cold) |
| sense_trip | 5 | 2.2 min | 0.5 min (ff_hot) |
| soa | 1 | 1.9 min | 1.9 min |
| access | 1 | 0.4 min | 0.4 min |
| logic (Icarus) | 1 | under 0.1 min | |
| planted faults of habit.toml | sense_trip at five corners, yield, logic | 3.1 min of wall time | |
| array (habit_array.toml), with its LVS fault | 3 | 1.1 min of wall time | |
| decoder, rowdrv, wdrv, ctrl, codes | 0 (design benches) | | 1 to 4 min each |

`/usr/bin/time` measured 267 CPU minutes (15,910 s of user and 100 s of
system time) for the whole of run E, in 2 hours 15 minutes of wall time on
two cores; signoff's spec stage on habit.toml took 131 minutes of it. Run E
ran on a slower machine than the runs of design notes section 6.10: its
pattern run at tt took 1,340 s, where the same deck, with the same figures,
took 867 CPU seconds there on a machine shared with other runs. CPU figures
compare only between runs on the same machine. Run C took 280 CPU minutes in
49 minutes of wall time on 8 cores, run D 307 CPU minutes in 52 minutes, run B
477 CPU minutes in 1 hour 24 minutes, and run A, on a shared machine,
616 CPU minutes in 2 hours 2 minutes.

The budget is a clean-clone CI run pinned to two cores in at most
85 minutes of wall time. Run E took 135 minutes, and the pattern, power and
hold runs are each longer than 15 minutes. Besides the XSPICE logic above,
the cuts since run C are the loading columns and rows of the slice benches as
one instance each (design notes 6.11 and 6.13, 13 to 29 % off each run),
disturb from the bench state (6.12, about a third off each run) and one row
driver for alike rows or selects from the bench in the vpp, sense_trip and
hold_cell benches (6.15 and 6.16, about 30 % off each run); each section gives
its before-and-after runs and how far each figure moved. Earlier cuts are the
operating-point hints and pacing of the hold benches (sections 6.2, 6.3 and
6.6), read pacing in place of trtol = 1 in the pattern and disturb benches
(section 6.9) and hints that let the mismatch samples of the slice benches
converge without gmin stepping (section 6.8). The rest is set by what the
specification fixes: 64 cycles of the whole macro at five corners, the disturb
reads at two corners, 160 mismatch samples of a column slice, and PSP
evaluation of every device at every iteration. The open row stands in
signoff/pending. `.ci/run` prints its own CPU time at the end, for the record,
and gates nothing on it.

### 5.1 Logic bench

The logic bench (`make logic`) runs rtl/habit_ctrl.sv in Icarus inside a
behavioural model of the macro (verif/habit_macro_model.sv). The model stores
DQ in row AL when WPH closes with DEN still high, returns the row on Q when
RPH falls and holds Q until the next read. Neither the cells nor Q are reset,
so Q keeps the last read through a reset. The hand-placed gates are the kit's
Verilog models. They run at zero delay except the five hold cells, which get
the kit's typical Liberty delay (verif/habit_ctrl_hold.sdf), so the bench
checks the order of events and the DEN hold but not the race of AL against
the falling phases. That race is the ctrl bench's.

The testbench drives about 4,300 cycles at 100 MHz from a fixed seed. Directed
sequences come first: a write inside the power-up reset, every row and its
inverse, back-to-back writes to rows 3 and 4, reads straight after writes, CE
low, a reset between accesses and one during a write, and the clock stopped
low after a write. Random traffic with an occasional reset follows. The
checks that add up to logic.failures are listed below.

| Check | Rule |
|---|---|
| scoreboard | Q at the end of every cycle equals the last row read, wherever that row is known |
| access | RPH, WPH and DEN 1 ns after each edge match the command, AL matches the address and DQ the data (both 0 in reset) |
| phase rules | never RPH and WPH together, AL still while either is high, DEN high through every WPH, DEN never during RPH nor rising without WPH, no phase while CLK is low, no unknown output out of reset |
| DEN hold | DEN falls 1 to 4 ns after WPH (1.80 ns with the typical delays), and stays low with the clock stopped |
| coverage | at least 1,000 reads compared and 100 holds measured |

The reset test (verif/habit_reset_tb.sv) holds RST_N low with every input
unknown, then with the clock running on unknown and on random inputs, and
releases it with the clock and CE low. It counts the unknown bits of AL, RPH,
WPH, DEN, DQ and Q at 42 points as logic.unknown_after_reset. On commit
81405a0 both figures are 0, with 2,039 reads compared, in 1.7 CPU seconds
for the whole `signoff sim` run. The planted fault tests/faults/latch_open_high.patch
opens the address and command latches while CLK is high, and the same bench
then counts 9,985 failures.

### 5.2 Model, trim and retention benches

The three retention benches are commands (`python -m habit.retention BENCH`)
that characterise their own corner before anything else. Short decks run
through the run's header and netlist: the regulator with its row drivers at
every code, one data cell and one reference cell taken from the extracted
array and swept in DC and AC, a transient for the written levels and the read
coupling, and, with the kit's mismatch sections, device copies for the
threshold spreads and the sense amplifier for its offsets (design notes,
section 7.1). The model (habit/model.py) is built from these alone, so every
model figure belongs to the corner and commit of its run. The benches are
listed below.

| Bench | Corner | Steps | Figures |
|---|---|---|---|
| hold | ff_hot | trim on the nominal model die, then the checkerboard held for 20 us in transistors (benches/hold.sp, extracted array, control logic with XSPICE flip-flops and latches) at the picked code | code, errors, retention_mid_us (model), model_retention_trimmed_us |
| agreement | tt | the model's retention of the nominal cell at code 4, then hold_cell with its hold stepped by a factor 1.25 from that figure until a read fails, and bisected once | model_retention_us, transistor_retention_us, bracket_pct, retention_error_pct |
| yield | ff_hot | 1000 model dies with seeds 1 to 1000, each trimmed by the procedure | dies_retaining_40us, dies_retaining_20us, worst_die_retention_us |

retention_mid_us is the worst of the 256 cells of model die 1 at the middle
code, and the bench says in its log that it is a model figure. The trim
procedure (habit/trim.py) writes all ones and then all zeros at every code,
doubles the hold from 1 us until a read fails, narrows it to 1 %, and picks
the code whose worse data value holds longest. Its unit tests build dies whose
best code is known, at each code from 0 to 7, with a flat optimum and with
the worse value changing with the code, and model dies with a known optimum
(tests/test_trim.py, tests/test_model.py).

## 6. Layout

The array is drawn by layout/habit_array.py, a klayout.db script that places
the kit's PCells, and `make layout` writes build/habit_array.gds and the
picture doc/habit_array.png. The areas below are those of the drawn layout.

| Item | Size | Area |
|---|---|---|
| data cell | 3.28 x 5.42 um | 17.78 um2 |
| reference cell (four data cells wide) | 7.28 x 5.42 um | 39.46 um2 |
| cell grid, 16 rows of 16 data cells and a reference cell | 66.32 x 86.72 um | 5751 um2 |
| drawn extent, with a dummy column at each edge | 68.72 x 86.72 um | 5959 um2 |

The cell width is set by the storage node's TopMetal1 plate and its spacing.
The array passes the kit's DRC with no violation and matches its schematic in
LVS (912 devices) in run C.

![array layout](doc/habit_array.png)

## 7. Pins

The pins of habit_macro are listed below, in the order of its subcircuit.

| Pin | Direction | Level | Function |
|---|---|---|---|
| CLK | in | VDD | 100 MHz clock, high phase is the access phase |
| RST_N | in | VDD | asynchronous reset of the control logic, active low |
| CE, WE | in | VDD | access and write enable, latched while CLK is low |
| A[3:0] | in | VDD | row address, latched while CLK is low |
| D[15:0] | in | VDD | write data, registered at the rising edge |
| TRIM[2:0] | in | VDD | static VPP code, VPP = 1.20 V + 40 mV x code |
| Q[15:0] | out | VDD | read data, held until the next read |
| VPP | out | 1.20 to 1.48 V | regulator output, for observation |
| VREF | in | 0.6 V | regulator reference, bench level |
| VRD | in | 0.6 V | read word-line idle level and bitline clamp target |
| VBB | in | -0.3 V | write word-line active level |
| VDD | supply | 1.08 to 1.32 V | core supply |
| VDD18 | supply | 1.71 to 1.89 V | regulator and clamp-replica rail |
| VSS | supply | 0 V | ground |


## 8. Open items

Every row, cell and fault of the specification is built, and runs C and E
sign off both configurations. The one open row in `signoff/pending`, which CI
prints, is the project's own: the wall time of a clean-clone CI run pinned to
two cores. Beside it, these aims of the second cut are missed.

| Aim | Figure |
|---|---|
| a clean-clone CI run pinned to two cores in at most 85 minutes | 135 minutes in run E (section 5) |
| no single run over 15 minutes | pattern, power and hold runs take 17.9 to 22.3 minutes in run E |
| each column case reaches the latch with five times the first cut's signal | 2.0 to 4.6 times (design notes, section 5.2) |
| the reference node within a tenth of the smallest signal when SAE rises | within a tenth at tt, ss_hot, ss_cold and fs_hot; 11.9 mV against 112.9 mV (10.5 %) at ff_hot, and about a seventh at one corner crossing (doc/crossings.rst) |

## 9. Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | one SPICE file per block; habit_rowdrv, habit_sense, habit_wdrv, habit_vpp and habit_macro are the parents |
| rtl/ | habit_ctrl.sv and its Yosys script |
| flow/ | OpenROAD flow settings, constraints, timing script and the routed false-select testbench |
| verif/ | the macro model, the logic testbench, the reset test and the script that runs them in Icarus |
| layout/ | habit_array.py, the array layout script |
| benches/ | ngspice decks, one per bench |
| habit/ | Python package: the gate netlist writer and its mixed version with XSPICE flip-flops and latches, bench inputs and states, the overstress count, the netlist reader, the characterisation decks, the cell model, the trim procedure and the retention benches |
| tests/ | unit tests, with inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | habit.toml, habit_array.toml, the locked limits and the pending list |
| sweeps/ | crossings.toml, the corner crossings that `make crossings` runs outside CI |
| doc/ | datasheet and its plots (doc/plots.py writes them), design review, design notes, corner crossings, the layout picture |
