# Draw one kit device with KLayout

import pya

# Run as klayout -zz -r layout/pcell.py -rd device=... -rd w=... -rd l=... -rd name=... -rd out=...
layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise RuntimeError("the SG13_dev PCell library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

# Instantiate the PCell and flatten it into a plain cell
parameters = {"w": w, "l": l}
if device in ("nmos", "pmos", "nmosHV", "pmosHV"):
    parameters["ng"] = "1"
variant = layout.create_cell(device, "SG13_dev", parameters)
if variant is None:
    raise RuntimeError(f"no PCell {device} in SG13_dev")
cell = layout.create_cell(name)
cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
cell.flatten(True)
print(f"pcell: {name} = {device} w={w} l={l}, {cell.dbbox()}")
layout.write(out)
