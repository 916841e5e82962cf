# ----------------------------------------------------------------------------
# tracing.py : nets of a drawn cell traced through its vias
# ----------------------------------------------------------------------------
import klayout.db as kdb

from nonoverlap_forge.pdk import sky130


def traced(cell, labelled=("met1", "met2", "met3", "met4")):
    """li to met4 and the MIM top plates of a drawn cell joined through their
    contacts and vias, nets named by the labels on the labelled metals. A
    via3 on a top plate joins it to met4, elsewhere met3 to met4. Returns the
    extractor, its layers by name and the cell's circuit."""
    layout, top = cell.layout, cell.cell
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    chain = ["li", "mcon", "met1", "via", "met2", "via2", "met3"]
    layers = {name: extractor.make_layer(layout.layer(*sky130.layer(name)), name)
              for name in chain + ["via3", "met4", "capm"]}
    on_plate = layers["via3"] & layers["capm"]
    off_plate = layers["via3"] - layers["capm"]
    extractor.register(on_plate, "via3_capm")
    extractor.register(off_plate, "via3_met3")
    for name in chain + ["met4", "capm"]:
        extractor.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(layers[lower], layers[upper])
    for via, lower in ((on_plate, "capm"), (off_plate, "met3")):
        extractor.connect(via)
        extractor.connect(via, layers[lower])
        extractor.connect(via, layers["met4"])
    for metal in labelled:
        text = extractor.make_text_layer(layout.layer(*sky130.layer(f"{metal}.label")),
                                         f"{metal}_text")
        extractor.connect(layers[metal], text)
    extractor.extract_netlist()
    return extractor, layers, extractor.netlist().circuit_by_name(top.name)
