import os
import sys

import pya

# w, s and d as the PCell takes them, such as 6u
try:
    parameters = {
        "w": os.environ["PCELL_W"],
        "s": os.environ["PCELL_S"],
        "d": os.environ["PCELL_D"],
        "nr_r": int(os.environ["PCELL_NR_R"]),
    }
    target = os.environ["PCELL_GDS"]
except (KeyError, ValueError) as error:
    print(f"pcell_inductor2.py: bad or missing PCELL_* setting: {error}", file=sys.stderr)
    sys.exit(1)

# the library comes from the kit's klayout folder in KLAYOUT_PATH
if pya.Library.library_by_name("SG13_dev") is None:
    print("pcell_inductor2.py: no library SG13_dev (is KLAYOUT_PATH the kit's klayout folder?)", file=sys.stderr)
    sys.exit(1)

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("pcell_top")
spiral = layout.create_cell("inductor2", "SG13_dev", parameters)
if spiral is None:
    print("pcell_inductor2.py: the library drew no inductor2", file=sys.stderr)
    sys.exit(1)
top.insert(pya.CellInstArray(spiral.cell_index(), pya.Trans()))
layout.write(target)
