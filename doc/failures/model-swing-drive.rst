Model swing fitted from a drive that no photodiode makes
========================================================

The model took each code's compression from a DC sweep of the loaded amplifier with its inputs
driven apart symmetrically. At fast, code 1, with 2 uA into INP the transistors gave 216 mV and
a small-signal Zt of 33 kOhm, the model 278 mV and 132 kOhm. Over the PPG record's ambient step
the transistors lost about 74% of the pulse and the model 5.3%, and the record ran code 1 at fast
and slow_bcs past that code's ambient limit (0.69 and 1.39 uA against about 2 uA).

Cause
-----

A symmetric drive splits the network drop between both input devices, where a photocurrent puts
all of it on the INP device. The fit also ran to the point where the pair's Vgs is used up (0.33 V
at tt, code 0), which is reached only in triode.

Fix
---

The swing is fitted from a DC sweep of current into INP alone on the amplifier and network
blocks, and the sweep ends at the code's ambient limit, the first current at which any amplifier
transistor leaves saturation, found as the ambient_limit bench finds it (0.2047 against
0.2056 uA at tt, code 0, and 5.028 against 5.030 uA at code 3). A cubic could not follow codes 2
and 3 at slow_bcs, which lose up to 44% of their Zt before the limit, so the model's swing is a
sixth-order odd polynomial of the output over that span. The PPG record picks the highest code
whose limit holds its largest current (2.07 uA), which is code 2 at every corner. Figures from
signoff sim model ppg at each corner on c8065b1.
