Input pair Vgs too low for the code-3 drop
==========================================

The plan sized the input devices for weak to moderate inversion at L of 0.5 um or more, with
W x L of at least 40 um2, and expected Vgs of 0.3 V (fast) to 0.45 V (slow). The INP device's
Vds is its Vgs less the drop across the network, and at code 3 with 2 uA that drop is about
75 mV at fast and 170 mV at slow.

Cause
-----

A DC sweep of sg13_lv_nmos at 4 uA with 0.2 V of source-body bias gave much lower values. At
40/1 um Vgs is 0.14 V at typical, 0.22 V at slow and 0.06 V at fast, and at 40/0.5 um it is lower
still. The kit's threshold falls with L faster than the plan assumed, so a large device in weak
inversion leaves no room for the drop and the INP device goes into triode at code 3.

Fix
---

Each input device is now 6/2 um, drawn as two 3/2 um fingers. W/L of 1.5 at 4 uA gives a Vgs
of about 0.33 V at typical and runs at 15 to 18 S/A. A first try at 5/0.5 um had the right Vgs
but only 2.5 um2 of gate, and its 1/f noise put the fast corner at 79.2 pA against the 80 pA
limit in the first whole signoff run. The longer device holds the same Vgs with almost five
times the area. The replica follows at the same density (1.5/2 um at 1 uA). The least margins at code 3 with 2 uA come from the
headroom bench.
