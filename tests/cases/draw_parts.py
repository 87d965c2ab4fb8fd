import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db

from bakgain.layout import cells, tech
from bakgain.sizing import load

# One part of each form from the sized point, drawn by the layout generator's own code.
# Prints the module tech.py came from and each part's outline and drawn bounding box.
layout = db.Layout()
layout.dbu = tech.DBU
layout.technology_name = tech.TECHNOLOGY
kit = cells.Kit(layout)
point = load(sizing)
parts = {
    "transistor": cells.transistor(kit, "pmos", point["driver"].w, point["driver"].l, point["driver"].fingers),
    "switch": cells.switch(kit, "nmos", point["reset_nmos"].w, point["reset_nmos"].l, point["reset_nmos"].fingers),
    "pair": cells.matched_pair(kit, "input_pair", "pmos", point["input"].w, point["input"].l, point["input"].fingers, "ABBA",
                               dummies=True),
    "capacitor": cells.capacitor(kit, point["miller"].w, point["miller"].l),
    "lying": cells.resistor(kit, "rhigh", point["sense_resistor"].w, point["sense_resistor"].l, lying=True),
    "standing": cells.resistor(kit, "rppd", point["nulling"].w, point["nulling"].l, lying=False),
}
found = {"tech": str(Path(tech.__file__).resolve())}
for form, part in parts.items():
    box = part.cell.dbbox()
    found[form] = {"extent": [part.extent.width(), part.extent.height()], "bbox": [box.width(), box.height()]}
print(json.dumps(found))
