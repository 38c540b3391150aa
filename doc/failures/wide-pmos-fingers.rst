Wide PMOS switch fingers read a wrong threshold
===============================================

The first cut of the gain switches used single PMOS fingers of up to 60 um, to reach under
2 kOhm at the slow corner, where the input common mode is 0.6 to 0.75 V and the NMOS half is
nearly off.

Cause
-----

The switch resistance came out three times the hand estimate. A single device sweep showed
the PMOS threshold at 0.75 V for a 60 um finger against 0.49 V for narrower ones. The kit's
PMOS model goes wrong above about 12 um per finger.

Fix
---

Every switch uses 4 um fingers (PMOS 32/0.5 um in eight fingers, NMOS 8/0.5 um in two). The
worst closed switch is then 1.09 kOhm at slow with a 0.6 V input common mode, against the 2 kOhm
budget (a block-level deck of the network alone). In the whole channel the ambient bench reads
at most 0.69% of the 82 kOhm branch. Layout must keep the fingers at 4 um.
