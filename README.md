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
model or an extracted layout yet. Run A is `signoff run signoff/habit.toml` at
commit RUN_COMMIT, which is also what `make test` runs. Run B is
`python3 -m habit.corner pattern CORNER` in the same `make test`, which stands
in for the checkerboard row at the corners other than typical (signoff cannot
run that row for this design, as `signoff/pending` says). Run C is the disturb
bench at ff_hot repeated with other time steps while its misses were studied.

RESULTS_TABLE

## 3. Getting started

Two commands do the whole set-up on a fresh machine. `make demo` builds the
control-logic netlist and the bench inputs, and runs the checkerboard through
the whole macro at the typical corner. `make test` runs the unit tests and then
`signoff run signoff/habit.toml`, the project's sign-off.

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

CPU_TABLE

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
