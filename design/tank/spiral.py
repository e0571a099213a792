# Spiral cell: inductor3 with a substrate tie, run by `klayout -zz -r` with KLAYOUT_PATH at the kit's klayout folder
import tomllib

import pya

params_path = globals().get("params", "design/tank/params.toml")
out_path = globals().get("out", "build/tank/spiral.gds")
with open(params_path, "rb") as handle:
    spiral = tomllib.load(handle)["spiral"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("spiral")
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise RuntimeError("SG13_dev library not found: is KLAYOUT_PATH the kit's klayout folder?")


def place(name, values, x=0.0, y=0.0):
    declaration = library.layout().pcell_declaration(name)
    variant = layout.add_pcell_variant(library, declaration.id(), values)
    top.insert(pya.DCellInstArray(variant, pya.DTrans(x, y)))
    return layout.cell(variant)


def label(text, layer, x, y):
    top.shapes(layout.layer(layer, 25)).insert(pya.DText(text, x, y))


# inductor, pins at y = 0
width = spiral["width_um"]
spacing = spiral["spacing_um"]
inductor = place("inductor3", {
    "w": f"{width}u",
    "s": f"{spacing}u",
    "d": f"{spiral['inner_um']}u",
    "nr_r": spiral["turns"],
})
keepout = inductor.dbbox()

# substrate tie below the pins, clear of the keep-out
tie = place("ptap1", {"w": "2u", "l": "2u"}, 0.0, keepout.bottom - 12.0)
tie_box = tie.dbbox().moved(0.0, keepout.bottom - 12.0)

label("la", 126, -(width + spacing), 0.0)
label("lb", 126, width + spacing, 0.0)
label("lc", 134, 0.0, 0.0)
label("vss", 8, tie_box.center().x, tie_box.center().y)

layout.write(out_path)
