# Helper npn13G2 cells from the kit's PCell

import os
import sys

import klayout.db as db

tech = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [tech + "/python", tech + "/python/pycell4klayout-api/source/python"]
os.environ.setdefault("KLAYOUT_PATH", tech)
import sg13g2_pycell_lib  # noqa: F401,E402  registers SG13_dev

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/npn_helpers.gds"

# build the Nx = 4, 3, 2 and 8 variants one at a time
layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("npn_helpers")
for nx in (4, 3, 2, 8):
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": str(nx)})
    static = layout.create_cell(f"npn13G2_nx{nx}")
    static.copy_tree(variant)
    top.insert(db.CellInstArray(static.cell_index(), db.Trans()))
    print(f"npn13G2 Nx={nx}: {static.bbox()}")

# write the static copies only
writer = db.SaveLayoutOptions()
writer.add_cell(top.cell_index())
layout.write(out, writer)
print(f"wrote {out}")
