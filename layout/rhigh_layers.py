import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Magic writes rhigh with pSD alone. The kit's decks recognise it by pSD, nSD and EXTBlock
# together, so nSD and EXTBlock get the shape of every pSD piece that covers a resistor.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)

for cell in layout.each_cell():
    psd = db.Region(cell.shapes(layout.layer(*PSD)))
    resistors = db.Region(cell.shapes(layout.layer(*POLYRES)))
    bodies = psd.interacting(resistors)
    for target in (NSD, EXTBLOCK):
        cell.shapes(layout.layer(*target)).insert(bodies)

layout.write(path)
