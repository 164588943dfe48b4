# Run by KLayout: klayout -zz -r layout/pcells.py -rd request=FILE
# Writes one flat GDS for each PCell variant listed in the request, one variant at a time.
import json
import os

import pya

request = json.load(open(request))  # noqa: F821 (set by -rd)
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcells: the SG13_dev library is not registered; set KLAYOUT_PATH to the kit's klayout folder")

for name, variant in request["variants"].items():
    declaration = library.layout().pcell_declaration(variant["pcell"])
    values = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
    values.update(variant["params"])
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    cell_index = layout.add_pcell_variant(library, declaration.id(), values)
    top.insert(pya.CellInstArray(cell_index, pya.Trans()))
    top.flatten(True)
    layout.write(os.path.join(request["folder"], name + ".gds"))
