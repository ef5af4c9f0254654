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
