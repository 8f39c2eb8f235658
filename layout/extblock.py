"""Adds EXTBlock (111/0) over every rppd resistor of the GDS that Magic writes.

Magic's IHP output gives rppd without EXTBlock, which the kit's DRC and LVS decks need
to recognise the resistor (signoff help drawn). The kit's PCell draws EXTBlock over the
resistor's pSD; this takes each pSD shape that touches a PolyRes (128/0) body, merged,
into the top cell.

    python3 layout/extblock.py build/layout/dco_magic.gds build/layout/dco.gds
"""
import sys

import klayout.db as db

PSD, POLYRES, EXTBLOCK = (14, 0), (128, 0), (111, 0)


def main(src, dst):
    ly = db.Layout()
    ly.read(src)
    top = ly.top_cell()
    psd = db.Region(top.begin_shapes_rec(ly.layer(*PSD))).merged()
    res = db.Region(top.begin_shapes_rec(ly.layer(*POLYRES))).merged()
    ext = psd.interacting(res)
    top.shapes(ly.layer(*EXTBLOCK)).insert(ext)
    ly.write(dst)
    print(f"{dst}: {ext.count()} EXTBlock shapes over {res.count()} rppd bodies")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
