# petac_pump devices from the kit's PCells (run by layout/petac_pump.py)
# klayout -zz -r layout/pcells.py -rd spec=DEVICES.json -rd out=FILE.gds
import json
import pya

lib = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001

# one PCell at a time, each flattened into a cell of its own name
for device in json.load(open(spec)):
    variant = layout.create_cell(device["pcell"], "SG13_dev", device["params"])
    cell = layout.create_cell(device["name"])
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

layout.write(out)
