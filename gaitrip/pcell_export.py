# -----------------------------------------------------------------------------
# pcell_export.py          KLayout script writing one kit PCell
# -----------------------------------------------------------------------------

# Run as: klayout -zz -r pcell_export.py -rd pcell=NAME -rd cell=NAME -rd out=FILE
#         -rd parameters=JSON, with KLAYOUT_PATH on the kit's klayout folder.

import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the kit's SG13_dev PCell library did not load")

source = pya.Layout()
source.technology_name = "sg13g2"
variant = source.create_cell(pcell, "SG13_dev", json.loads(parameters))
if variant is None:
    raise SystemExit(f"SG13_dev has no PCell {pcell}")

# Static copy under the project's name, so that Magic reads it as a plain cell
target = pya.Layout()
target.dbu = source.dbu
static = target.create_cell(cell)
static.copy_tree(variant)
target.write(out)
