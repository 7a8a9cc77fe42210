# Adds EXTBlock (111/0) over Magic's rppd: klayout -b -r layout/extblock.py -rd gds=FILE
# Magic writes rppd without it, and without it the resistor is no device to
# the LVS extraction. As in the kit's PCell, it covers the resistor's pSD and
# SalBlock.
import pya

layout = pya.Layout()
layout.read(gds)  # noqa: F821  set by -rd
psd, salblock, polyres, extblock = (layout.layer(number, 0) for number in (14, 28, 128, 111))

for cell in layout.each_cell():
    if not cell.shapes(polyres).is_empty():
        cover = pya.Region(cell.shapes(psd)) + pya.Region(cell.shapes(salblock))
        cell.shapes(extblock).insert(cover.merged())

layout.write(gds)  # noqa: F821
