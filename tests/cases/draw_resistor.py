import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db

from bakgain.layout import cells, tech

# One rhigh drawn by the layout generator with tech.py's resistor reach moved by shift um.
tech.RESISTOR_HEAD += float(shift)
layout = db.Layout()
layout.dbu = tech.DBU
layout.technology_name = tech.TECHNOLOGY
try:
    part = cells.resistor(cells.Kit(layout), "rhigh", 0.5, 37.0, lying=True)
except cells.LayoutError as error:
    print(f"error: {error}")
    sys.exit(1)
print(f"drawn {part.extent.width():.3f} x {part.extent.height():.3f} um")
