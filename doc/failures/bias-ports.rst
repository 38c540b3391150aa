Tail and replica currents not connected
=======================================

The first netlist of the amplifier and the common-mode block each had a separate port for the
current fed from the bias block (ITAIL, IREP) next to the node that the current was meant to
bias (NBIAS, REF). Nothing inside tied the two together.

Cause
-----

The first operating point showed 6 mV on NBIAS, so the tail carried nanoamperes, and only
0.11 uA in the replica, so REF sat at 0.24 V. Both copies from the bias block drove open ports.

Fix
---

The amplifier takes its tail current on NBIAS, whose diode is inside, and the common-mode block
takes its replica current on REF. The bias block's ITAIL and IREP outputs are wired to those nets
at the top level.
