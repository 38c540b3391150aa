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
own capacitance over ten inner nodes.

The amplifier's own table showed the cause. The chains' distributed capacitance raises the
amplifier's output conductance in the megahertz range (at tt, 5.86 uS at low frequency and
6.33 uS at 10 MHz), so the real part of K over Gm/Yo passes 1 inside the fitted range, between
the amplifier's first pole near 7 MHz and its second near 50 MHz, and the fitted b turns
negative. No two-pole form of Gm/Yo describes that amplifier.

Fix
---

The model script no longer fits two poles to the amplifier. It closes the loop on the measured
Gm and Yo at every frequency of the network's table (both block decks sweep the same points,
and a missing point stops the script), and it keeps the two-pole fit for the closed loop alone,
where it holds. With the chains in the schematic and satrel_cmfb extracted, ``signoff sim
signoff/satrel.toml model`` gives model_bw 1.34% at tt and 1.56% at slow (runs of this change on
3120797). The layout and the chains are merged.
