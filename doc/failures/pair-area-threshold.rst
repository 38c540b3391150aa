Doubled pair area at the same W/L lost the code-0 headroom
===========================================================

The plan for the stretch rows doubled the input fingers' area at the same W/L (3/2 um to
4.2/2.8 um), expecting the same Vgs and so the same headroom.

Cause
-----

The kit's threshold falls with L. A DC sweep of one sg13_lv_nmos finger at 2 uA (ff, 70 C,
0.19 V of source-body bias) gave Vgs - Vdsat of 102.6 mV at 3/2 um and 91.5 mV at 4.2/2.8 um.
At code 0 with TEST high the INP device keeps Vgs - Vdsat - I Rf, and the headroom bench
printed test_margin_mv = -4.3 at fast_wcs with the 8 uA tail and -1.8 with a 12 uA tail
(``signoff sim headroom --schematic`` on the uncommitted candidates), against 5.85 mV before.
Matching the replica to the longer fingers lowered the tail node, and the lost body effect
took a further few millivolts.

Fix
---

The fingers are 3.6/3.3 um: 11.9 um2, twice the old area, at W/L 1.09. At 3 uA a finger keeps
120.5 mV of Vgs - Vdsat in the same sweep. The replica is 1.2/3.3 um at 1 uA, the same density
and L, and its rhigh head is 180 kOhm. The row test_headroom is then 18.5 mV at fast_wcs on the
schematic; the design review gives the extracted figure.
