# Writes build/layout/npn13g2_nxN.gds from the kit's npn13G2 PCell: klayout -b -r layout/npn13g2.py [-rd nx=N]
import os
import sys

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

nx = int(globals().get("nx", 4))
layout = pya.Layout()
layout.dbu = 0.001
pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})

# flatten into a plain cell, so Magic reads no library proxy
top = layout.create_cell(f"npn13g2_nx{nx}")
top.copy_tree(pcell)

os.makedirs("build/layout", exist_ok=True)
options = pya.SaveLayoutOptions()
options.add_cell(top.cell_index())
layout.write(f"build/layout/npn13g2_nx{nx}.gds", options)
