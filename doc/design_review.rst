=====================
HABIT design review
=====================

The plan was reviewed before design work began, by reviewers who had only the
specification and the plan. They worked concrete cases through it and reported
the faults that they could show. Findings R1 to R8 came from that review. A
second reading of the plan raised cases C1 to C5, each checked here against
the design as built. Each row gives the failing case, its severity, the fix
or the reason for none, and the bench or run that covers it.

1. Findings of the plan review
==============================

The table lists the findings in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Any read at ss_cold or ss_hot, 1.08 V. The clamp gate needs about
       1.3 V to hold RBL at 0.6 V, above VDD, and a diode load puts the sense
       node below the bitline.
     - high
     - The clamp replica is fed from VDD18 through an rppd resistor. The loads
       are gate-grounded PMOS devices switched on in the read phase. The clamp
       runs in weak inversion, so VCLAMP is about VRD + 0.37 V.
     - column bench (vclamp_over_vrd_mv, clamp_vds_mv, rbl_error_mv) and
       column_mismatch at ss_cold, ss_hot, ff_hot
   * - R2
     - A zero among fifteen ones at ss_hot, ss_cold and ff_hot. With an equal
       I_b in every column the trip point sits at (I_ref - I_b)/2.
     - high
     - The reference column sinks 2 I_b through two sinks, with two loads and
       two clamps, so the trip point is I_ref/2.
     - column bench margin; sense_trip bench at every corner (project row
       sense_trip, within 10 %)
   * - R3
     - A fresh one among ones at tt. A reference node held at VDD recovers
       from read coupling while a floating data one does not.
     - high
     - Reference cells are data cells written with their row through the
       row's WWL, so they float and couple as data ones do. The RWL edge
       coupling was then still 0.42 V, and a cap_cmim of about 6 fF was added
       to each storage node (design notes 1.1).
     - function_tt; column bench with the other columns at ones; hold_cell
       at ff_hot
   * - R4
     - Every corner and code. A five-transistor OTA on the pass gate puts a
       pole near crossover.
     - high
     - An hv PMOS source follower drives the pass gate. The hold capacitor
       sets the dominant pole.
     - loop bench at codes 0 and 7, idle and write-burst load, every corner;
       vpp_start; VPP droop printed by the pattern bench
   * - R5
     - ff_hot, VDD18 = 1.89 V, code 0. The OTA cannot raise the pass gate to
       cut-off.
     - high
     - The source follower adds one source-gate voltage of range.
     - vpp bench, all eight codes at every corner
   * - R6
     - ff_hot, code 7. The write PMOS gate sees 1.78 V to an n-well at VPP,
       and a reference gate held at VBB sees 1.62 V permanently.
     - medium
     - The write PMOS n-well is at VDD and reference gates follow the row WWL.
       A write of a one at 1.32 V still puts 1.62 V across the gate for the
       write pulse, which the specification's VDD and VBB set.
     - soa bench at ff_hot, trim code 7: every device against its model-card
       rating in the idle, read and write states of the whole macro (project
       rows soa_idle and soa_read). The held write state shows the 1.62 V of
       the write PMOS writing a one, and the level-shifter hv devices exceed
       the hv cards' 1.6 V drain-to-bulk value (design notes 2.5); both are
       printed and gate nothing.
   * - R7
     - tt, ones everywhere but one zero, that row read. Soft deselected RWLs
       droop and the unselected ones of the zero column conduct.
     - medium
     - The RWL pull-up PMOS has its n-well at VRD and is 36 um wide. The
       storage device is narrow and long (0.3 um / 1.0 um).
     - disturb bench at tt and ff_hot (project row disturb); column bench
       prints the RWL droop (project row rwl_droop)
   * - R8
     - The plan's CPU budget fills CI before extraction and the flow.
     - medium
     - Whole-macro benches start from an operating point with hints for the
       row drivers and sense timing. Every bench's CPU time is measured and
       recorded in the README.
     - the CPU time table of the README

2. Cases of the second reading
==============================

The table lists the cases in the order they were raised, with the state of
the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ff_hot. A zero held with its WBL at VDD, because WE stays registered
       when the clock stops after a write, or because other rows are written
       throughout the hold, leaks about 20 pA through its write PMOS.
     - high
     - The write-driver enable DEN is self-timed. It ends about 2 ns after the
       falling clock edge, so a stopped clock parks every WBL at VRD. The
       hold_cell bench holds each WBL at the value opposite to its stored one
       for the whole 20 us, as continuous writes to other rows would.
     - hold_cell (retention_mismatch); hold with the clock stopped. The model
       and the trim procedure must use the same opposite-bitline case; they
       are not built yet.
   * - C2
     - A write to row 3 followed by a write to row 4. WPH rises before the new
       address is decoded and overwrites row 3.
     - high
     - A, CE and WE are held in latches that are transparent while CLK is low,
       so the address is decoded before RPH or WPH rises.
     - ctrl bench (glitches and AL movement while CLK is high); pattern bench.
       The check of the routed netlist waits for the OpenROAD flow.
   * - C3
     - The column bench reads only a one among zeros, which has no sneak
       current and no word-line droop.
     - high
     - The column bench reads a one among fifteen zeros, a zero among fifteen
       ones and a one among fifteen ones in one access, with the thirteen
       other columns and the reference at ones, so the deselected RWLs carry
       the sneak current of every column.
     - column_mismatch counts all three cases; project rows disturb and
       rwl_droop
   * - C4
     - ff_hot hold. A reference cell with its WBL tied to VDD does not leak
       through its write PMOS as a data one does.
     - medium
     - WBLR is driven by a copy of the data write driver with its input tied
       high and the same park switch at VRD.
     - hold_cell; hold. The model is not built yet.
   * - C5
     - The vpp bench runs the regulator alone, and a code 40 mV low unloaded
       can be 70 mV low during writes.
     - medium
     - The vpp and loop benches measure each code and the phase margin both
       at idle and with the row drivers' write current, and print the worse.
     - vpp, loop
