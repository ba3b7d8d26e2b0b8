import json
import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path.append(kit)
sys.path.append(os.path.join(kit, "pycell4klayout-api/source/python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

name, params, out = sys.argv[1], json.loads(sys.argv[2]), sys.argv[3]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("device")
device = layout.create_cell(name, "SG13_dev", params)
if device is None:
    sys.exit(f"no pcell {name}")
top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
top.flatten(True)
layout.write(out)
