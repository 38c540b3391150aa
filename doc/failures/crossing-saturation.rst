INP device out of saturation at the fast and high-passive crossing
===================================================================

At code 3 with 2 uA of ambient the INP device's Vds is its Vgs less the drop across the code-3
network. The headroom bench keeps 124 mV of margin at slow and 38 mV at fast. The same bench,
run with signoff sim outside CI at a scratch corner of fast transistors, 1.32 V and 70 C with
the wcs resistor and capacitor corner, found the device 1.3 mV out of saturation, with 115 mV
at rest.

Cause
-----

That crossing pairs the lowest Vgs (fast transistors, hot) with high passives. The code-3
network is then about 70 kOhm instead of the 42 kOhm of the fast corner, so the drop grows from
about 84 mV to 140 mV. The review predicted this case. Settling at the crossing is still 1.6 us, because the device
is only at the edge of triode.

Fix
---

Not fixed yet, and listed in signoff/pending. A lower W/L raises Vgs but also raises REF at the
slow corner, where the PMOS cascodes that feed REF already have the least margin (28.6 mV), so
the two have to be moved together. A headroom element that tracks the tail's Vdsat instead of
rhigh would give that room.
