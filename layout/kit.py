import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
if not KIT.is_dir():
    raise SystemExit(f"{KIT}: no ihp-sg13g2 KLayout library under PDK_ROOT")
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
PIN_PURPOSE, TEXT_PURPOSE = 2, 25


class Cell:
    """One drawn cell, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def device(self, pcell, x, y, rotation=0, mirror=False, **params):
        """Place one kit PCell with its origin at (x, y) um; sizes in metres as the PCells take them."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"the kit has no PCell {pcell}")
        transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        return cell.dbbox().transformed(transform)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(db.DBox(x1, y1, x2, y2))

    def pin(self, layer, net, x1, y1, x2, y2):
        """Metal with its pin shape and label, as signoff and the kit's LVS read ports."""
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layer(layer, PIN_PURPOSE)).insert(db.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layer(layer, TEXT_PURPOSE)).insert(db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
