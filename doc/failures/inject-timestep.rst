Inject bench stopped on the TEST edge
=====================================

Once the injector switches ran extracted, one of the 30 mismatch samples at slow (sample 12)
stopped with 'timestep too small' at 40.0001 us, a tenth of a nanosecond into the 1 ns TEST edge,
with trouble at INP. The row then had no value at that corner.

Cause
-----

The run is a numerical failure, not a circuit one. The same deck finished with the same figure
(-0.0204%) when any one of these was changed: a 50 ns step limit, a 10 ns TEST edge, a gmin of
1e-15 or trapezoidal integration. The edge and the pin's 1 kOhm source stay as the fixture gives
them.

Fix
---

The inject and testmode benches run their transient with a 50 ns step limit. The 30 samples at
slow then all finish, and a run of the inject bench takes about 15 s for 30 samples on eight
cores.
