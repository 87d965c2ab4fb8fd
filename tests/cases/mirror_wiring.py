import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db

from bakgain.layout import mdac

# CAPTURE
# build retries with wider slots on a RoomError, so the last call holds the drawn wiring.
calls = []
checked = mdac.asymmetry


def capturing(wiring, pairs):
    calls.append(({net: list(shapes) for net, shapes in wiring.items()}, list(pairs)))
    return checked(wiring, pairs)


mdac.asymmetry = capturing
mdac.build(sizing, netlist, ota_netlist)
mdac.asymmetry = checked
wiring, pairs = calls[-1]

# MOVED WIRE
# The first Metal2 wire of summing_p goes 0.26 um right in a copy.
moved = {net: list(shapes) for net, shapes in wiring.items()}
index = next(index for index, (layer, _) in enumerate(moved["summing_p"]) if layer == "Metal2")
layer, box = moved["summing_p"][index]
moved["summing_p"][index] = (layer, box.moved(db.DVector(0.26, 0.0)))

print(json.dumps({
    "pairs": [list(pair) for pair in pairs],
    "real": checked(wiring, pairs),
    "moved": checked(moved, pairs),
    "moved_box": [box.left, box.bottom, box.right, box.top],
}))
