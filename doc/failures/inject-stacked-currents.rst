Test ratio read the channel's compression
=========================================

The inject bench raised TEST at code 0 and then applied its known 100 nA pulse on top of the test
current, so the channel carried 201 nA during the reference step. The code-0 ambient limit is
0.168 uA at fast and 0.111 uA at fast_wcs, so the INP device was in triode while the reference
was read. The bench printed +1.67% at fast where a sense source in series with the injector's INP
switch read -0.09% (slow: +0.44% against -0.03%), and the +1.76% mean at fast in the 300-sample
record of bada45e came from the same cause.

Cause
-----

The reference step was taken from a base that already held the test current, so the ratio of
the two steps compared a small-signal Zt with a compressed one. Nothing in the bench kept its
currents under the code's ambient limit.

Fix
---

TEST now falls again before the pulse, and both steps are taken from a resting output with TEST
low in the same sample, so the channel never carries more than 0.1 uA and the dark current at
code 0. The pulse goes into the input that TSEL selects. Row test_ratio_direct reads the same
current where it enters the input, beside the in-channel rows, and row test_headroom holds the
INP devices' margin at code 0 with TEST high at every corner. With no mismatch the bench now
gives -0.10% at tt and -0.17% at fast against -0.05% and -0.08% read directly (signoff sim
inject and direct, --samples 0, on the tree of 6d728ce with satrel_injsw as schematic).
