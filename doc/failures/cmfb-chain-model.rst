Averaging chains broke the model's amplifier fit
================================================

The first cut of the satrel_cmfb layout drew each 2 MOhm averaging resistor as a chain of eleven
61.5 um rhigh units, and changed the schematic to the same chains so that LVS matched.

Cause
-----

With the chains in the schematic, the model bench stopped at four of five corners with "the
response has no two stable poles" (at tt, a = 1.34e-7 s and b = -2.23e-16 s^2), while every
transistor row was met (``signoff run signoff/satrel.toml`` on the merge of the drawn leaves).
Putting back the single 676.5 um devices and nothing else brought the fit back (107.4 kHz against
107.5 kHz at tt, code 0, ``signoff sim model --corner tt``); the error amplifier's finger split
made no difference. The chain adds ten pairs of heads (about 55 kOhm) and spreads the resistor's
own capacitance over ten inner nodes. Which of the two upsets the fitted pole pair was not found.

Fix
---

Not fixed yet. The schematic keeps the single devices, the layout script stays on its branch
(leaf-satrel_cmfb) and satrel_cmfb is listed in signoff/pending as not drawn.
