# Instantiate slipflop cells through the KLayout PCell library

import os
import sys

import pya

sys.path.insert(0, root)
from slipflop import pcells  # noqa: E402

pcells.register()
layout = pya.Layout()
layout.technology_name = "sg13g2"
for value in nx.split(","):
    cell = layout.create_cell("sf_buf_1", "slipflop", {"nx": int(value)})
    shapes = cell.bbox() if cell is not None else None
    print(f"pcell: nx={value} bbox={shapes}")
sys.stdout.flush()
os._exit(0)
