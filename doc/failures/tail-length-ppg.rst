A short tail moved the code-2 gain with the ambient light
==========================================================

With the 12 uA tail built from 4/1 um units the whole signoff run passed, but the PPG record's
stretch row read 1.068% at fast against 1% (0.62% before the change).

Cause
-----

Current into INP lifts the input common mode by I R / 2, and the tail follows through its
output resistance. At fast, code 2, an operating point with 0, 1 and 2 uA of ambient gave a tail
current of 12.67, 12.99 and 13.31 uA, and the small-signal Zt at 1 kHz rose 1.06% from 1 to
2 uA, which is the step of the PPG record (1 uA of light plus a 1 uA ambient step). The old
channel rose 0.62% over the same step. Cf back at 1.2 pF and more load resistance (7, 8 or 9
units) left it at 1.07 to 1.10%; the old 3/2 um pair with the same tail gave 0.96%, with half
the gate area that the noise needs (``signoff sim ppg --schematic --corner fast`` on each candidate).

Fix
---

The tail mirror, the tail copy of the error amplifier and the tail diode use 4/2 um units. The
tail then rises 3.9% over 0 to 2 uA, and the record reads 0.60% at fast on the schematic. Units of
6/1.5 um gave 0.85%, and 8/2 or 12/2 um put the tail diode's Vds - Vdsat below zero at fast.
