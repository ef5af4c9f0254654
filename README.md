# HABIT

HABIT is a 256-bit gain-cell eDRAM hard macro on IHP SG13G2, organised as 16
words of 16 bits, for the on-die scratch caches of an accelerator. Each bit is
an asymmetric 2T gain cell: an sg13_lv PMOS write device keeps a stored one
near VDD, and an sg13_lv NMOS storage device has its drain on the read bitline
and its source on the read word line, so the cell needs no read transistor.
The write word line idles at a trimmable boosted level VPP and writes at VBB
(-0.3 V), and the VPP trim balances the leakage of ones against that of zeros.
One access reads or writes a whole row per 10 ns clock cycle.

The macro is built in hand-written SPICE on the kit's devices, with the control
logic written in SystemVerilog and mapped by Yosys to the kit's standard cells.
This release is the first cut in schematic transistors. The drawn array, the
Python model, the trim procedure, the logic's own bench and flow, and the
datasheet are not built yet (section 6).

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
with the worst figure of the run that made it. Every figure comes from ngspice
on the schematic (transistors, with estimated wire loads); none comes from a
model or an extracted layout yet. The runs are these.

| Run | Command | Commit |
|---|---|---|
| A | `bash .ci/run` on a fresh clone, which runs `make test` and so `signoff run signoff/habit.toml` | df3b670 |
| B | `python3 -m habit.corner pattern CORNER`, inside run A | df3b670 |

Run B stands in for the checkerboard row at the corners other than typical,
which signoff cannot run for this design (`signoff/pending` says why).

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| function_tt | at most 0 bits | 0 | tt | A | met |
| checkerboard | at most 0 bits | 415 | ff_hot; 0 at tt, ss_hot, ss_cold, fs_hot | A, B | missed at ff_hot |
| read_access | at most 4.0 ns | 3.55 | ss_hot | A | met |
| retention_trimmed | at most 0 bits | 0 | ff_hot, middle code 4 | A | met at the middle code; the trim procedure is not built |
| retention_mismatch | at most 0 values | 1 | ff_hot, sample 29 of 40 | A | missed |
| retention_untrimmed | printed only | none | ff_hot | | not built |
| column_mismatch | at most 0 reads | 1 | ss_hot and ff_hot, sample 12 of 40; 0 at ss_cold | A | missed |
| vpp_step_min | at least 32 mV | 38.9 | ss_hot | A | met |
| vpp_step_max | at most 48 mV | 40.4 | ff_hot | A | met |
| vpp_code_error | at most 45 mV | 9.6 | ss_cold | A | met |
| vpp_phase_margin | at least 45 deg | 60.3 | ss_cold | A | met |
| vpp_startup | at most 20 us | 1.83 | ss_hot | A | met |
| power | at most 1.0 mW | 0.88 | tt | A | met |
| model_agreement, trimmed_yield | | none | | | not built |
| logic_bench, logic_reset | | none | | | not built |
| flow_violations, flow_setup_slack, flow_hold_slack | | none | | | not built |
| disturb (project) | at most 0 bits | 144 | ff_hot; 9 at tt | A | missed |
| sense_trip (project) | at most 10 % | 3.06 | ss_hot | A | met |
| rwl_droop (project) | at most 10 mV | 8.09 | ss_cold | A | met |
| soa_idle (project) | at most 0 devices | 0 | ff_hot, code 7 | A | met |
| soa_read (project) | at most 0 devices | 0 | ff_hot, code 7 | A | met |

The column bench margin is 3.8 uA at ss_hot and fs_hot and 5.6 uA at tt. The
soa bench also prints 51 devices over their card rating while a write is held,
which the specification's 1.62 V across the write PMOS accounts for. The
misses and their causes are in the design notes, sections 1.13 to 1.15.

## 3. Getting started

Two commands do the whole set-up on a fresh machine. `make demo` builds the
control-logic netlist and the bench inputs, and runs the checkerboard through
the whole macro at the typical corner. `make test` runs the unit tests, then
`signoff run signoff/habit.toml`, the project's sign-off, and beside it the
checkerboard at the four other corners in plain ngspice (`make corners`).

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench, with the kit's OSDI models |
| Yosys | maps rtl/habit_ctrl.sv to the kit's standard cells |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 | `make venv` installs numpy, scipy, pytest and matplotlib into `.venv` |

While the sign-off lists open items, its verdict is SIGNOFF OPEN, which is not
a sign-off. Every open item stands in `signoff/pending` with its reason, and
`make pending` prints the list.

## 4. Benches

Each bench is a plain ngspice deck in `benches/`, run at one corner by
`make BENCH CORNER=tt` (for example `make column CORNER=ss_cold`), which calls
`signoff sim signoff/habit.toml BENCH --corner CORNER`. The CPU time of one run
of each bench at tt was measured on this machine while other runs shared it,
so it is an upper estimate.

| Bench | Corner | Runs in `make test` | CPU time of one run |
|---|---|---|---|
| pattern | tt | 1, and 4 corner runs (run B) | 20.5 min |
| hold | ff_hot | 1 | 32 min |
| power | tt | 1 | 11 min |
| disturb | tt | 2 (tt, ff_hot) | 19.7 min |
| column | ss_hot | 123 (40 samples at three corners, and five nominal) | 0.8 min |
| hold_cell | ff_hot | 40 | 1.9 min |
| access | ss_hot | 1 | 1 min |
| sense_trip | tt | 5 | 1 min |
| vpp | tt | 5 | 1.8 min |
| loop | tt | 5 | 0.4 min |
| vpp_start | tt | 5 | 0.6 min |
| soa | ff_hot | 1 | 3 min |
| decoder, rowdrv, wdrv | tt | 0 (design benches) | 0.8 to 1.2 min |
| ctrl | tt | 0 (design bench) | 4.1 min |

Run A used 359 CPU minutes in 55 minutes of wall time on 8 cores. Its wall
time is set by the single whole-macro runs of 20 to 40 minutes, and by
signoff starting power and disturb only after the mismatch samples.

## 5. Pins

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

## 6. Open items

The open rows and the parts not built yet are in `signoff/pending`, which CI
prints. They are, in short: retention after trim (no trim procedure yet),
the model and its agreement and yield rows, the logic bench, reset test and
OpenROAD flow, the drawn array, the datasheet and the four planted faults,
and the rows that the first cut still misses at some corner.

## 7. Repository

| Path | Contents |
|---|---|
| cells/ | one SPICE file per block; habit_vpp and habit_macro are the parents |
| rtl/ | habit_ctrl.sv and its Yosys script |
| benches/ | ngspice decks, one per bench |
| habit/ | Python package: the netlist generator, the bench inputs, the overstress count |
| tests/ | unit tests, with inputs in tests/cases/ |
| signoff/ | habit.toml, the locked limits and the pending list |
| doc/ | design review and design notes |
