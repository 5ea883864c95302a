import pya

width = float(globals().get("w", "6"))
space = float(globals().get("s", "2.1"))
inner = float(globals().get("d", "131.8"))
turns = int(globals().get("turns", "2"))
path = globals().get("gds", "build/gds/spiral.gds")

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("spiral.py: the kit's SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

layout = pya.Layout()
layout.dbu = 0.001
pcell = library.layout().pcell_id("inductor2")
parameters = {"w": f"{width}u", "s": f"{space}u", "d": f"{inner}u", "nr_r": turns}
spiral = layout.cell(layout.add_pcell_variant(library, pcell, parameters))
layout.convert_cell_to_static(spiral.cell_index())

options = pya.SaveLayoutOptions()
options.write_context_info = False
options.gds2_write_timestamps = False
layout.write(path, options)
