Redrawn bias block left open in the macro
=========================================

The macro was first drawn around the old satrel_bias. Once the redrawn block (its copies as
twenty units, its ports moved to the cell's edge) dropped in with make layout, the macro failed
LVS, with part of the bias block's n-well and four dummy transistors on a net of their own
instead of VDD, and DRC found three Metal2 spacing errors at the bias block's south edge.

Cause
-----

The macro script read the new port places from the GDS, as it should, but it still drew each
strap from a fixed metal. The VDD strap ran on Metal1 to a label that now sits on a Metal2 stub,
so the two never met. The drops to IINJ, IREP and ITAIL started with a Metal2 pad, where the
ports are now on Metal3, and each pad landed 0.2 um from the block's own IBIAS track on Metal2.
The bias block's VSS strap on Metal1 left a 0.18 um notch against the block's tie.

Fix
---

The script takes the metal level from each port's label and starts every strap to the bias
block there: a via stack from Metal1 up to the VDD stub, drops to IINJ, IREP and ITAIL from
Metal3, and the VSS strap on the label's own Metal2. The macro then passed DRC, LVS and the LEF
check (signoff run signoff/satrel_macro.toml --only drc,lvs,lef on db860e8).
