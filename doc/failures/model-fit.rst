First model fit missed the low codes, its noise and its PPG figure
==================================================================

The first cut of the Verilog-A model failed in four places before the model bench ran at tt.
Each was found on the tt corner with the three drawn blocks extracted.

Real poles at the low codes
---------------------------

The fit took each code's closed loop as two real poles. At codes 1 to 3 the loop closed from the
block simulations has a complex pair (q of 0.55 at code 1 and 0.69 at codes 2 and 3), so the fit
stopped. With the pair written as a natural frequency and q, and the fit weighted over the span
down to -6 dB, the fitted bandwidth lands within 2.2% of the transistor channel at every code.
Fitted down to a tenth of the level, the same form read 17 to 23% high at codes 2 and 3, because
the amplifier's own pole at about 4 MHz and the network's feed-forward zero bend the response
beyond the -3 dB point.

Feedback noise missing
----------------------

The model gave 26.7 pA at code 0 against 46.5 pA for the channel. Its two feedback resistors gave
nothing: OpenVAF dropped a white_noise source that was multiplied by zt inside a contribution.
Each noise source now sits on a node of its own with a unit conductance, and the node's voltage
is scaled instead. The model then gives 45.1 pA.

Timestep too small on the PPG record
------------------------------------

The first transient on the model stopped 10 ns in, on an implicit equation that OpenVAF had made
for a ddt multiplied by a pin-dependent coefficient. The coefficients now sit inside ddt, which
the static pins allow, and the derivative node carries tau d(level)/dt, so both state nodes hold
volt-sized values. The 8 s record then runs in about a second.

Pulse amplitude read from the wander
------------------------------------

Fitting the record against the pulse shape and a cubic baseline over three beats gave 11.6% with
the compression switched off, because 2% of wander with a value every second bends more than a
cubic follows. The bench now runs the same record without its pulse as well and fits the
difference, in which wander and the ambient step cancel. A linear model then gives zero, and the
figure is the compression alone.
