Macro straps landing off their ports
====================================

The first drawing of the macro passed the KLayout deck except for three spacing errors, but its
extraction never finished: Magic's ext2spice ran for more than 20 minutes on a netlist of 208
nodes. Once that was mended, LVS found TRIM, NBIAS, REF, TAIL and the loop's VDD open although
every strap was drawn.

Cause
-----

Magic stretches some GDS labels over the shape under them. The injector's IINJ label came back
as the whole bar from x = -0.55 to 2.85 um, and the script took the box's lower left corner as
the label point. The via meant for the bar's east leg landed 1.7 um west of it, 0.05 um from
another metal1 shape. Magic's sidewall capacitance for metal1 has an offset of -0.057 um, so
that gap gave an infinite coupling capacitance in the .ext file, and ext2spice stalls on it
with cthresh 0.

The opens came from the grid. A 0.2 um via painted at a label centre such as y = 92.1425 um is
rounded to 0.195 um in Magic's 5 nm grid, where no 0.19 um cut with its 5 nm border fits, and
Magic writes the pads without a cut. The KLayout deck has no rule against a lone pad, so DRC was
clean.

Fix
---

The script takes the centre of the label's box, and every via stack and strap is placed on a
10 nm grid. A via that must land beside a label is placed by an offset from the label in the
leaf's own frame. After these changes DRC is clean and LVS matches in about one second.
