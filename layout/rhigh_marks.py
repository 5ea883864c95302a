import klayout.db as db

path = globals().get("gds", "build/gds/pair.gds")
layout = db.Layout()
layout.read(path)

psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extension_block = layout.layer(111, 0)
resistor_poly = layout.layer(128, 0)
salicide_block = layout.layer(28, 0)

# Magic writes an rhigh with its pSD and SalBlock only; the kit sees a resistor
# where nSD and EXTBlock cover the same ground, so copy pSD to both.
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    body = db.Region(cell.shapes(resistor_poly)) & db.Region(cell.shapes(salicide_block))
    if body.is_empty():
        continue
    implant = db.Region(cell.shapes(psd)).interacting(body)
    cell.shapes(nsd).insert(implant)
    cell.shapes(extension_block).insert(implant)

options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(path, options)
