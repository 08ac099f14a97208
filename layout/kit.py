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
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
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

    def contacts(self, x1, y1, x2, y2):
        """Contacts filling a box on Activ or GatPoly that the caller draws, with Metal1 over them."""
        size, pitch = 0.16, 0.36
        columns = max(1, int((x2 - x1 - size) // pitch) + 1)
        rows = max(1, int((y2 - y1 - size) // pitch) + 1)
        left = round((x1 + x2 - (columns - 1) * pitch - size) / 2 / 0.005) * 0.005
        bottom = round((y1 + y2 - (rows - 1) * pitch - size) / 2 / 0.005) * 0.005
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box("Cont", x, y, x + size, y + size)
        self.box("Metal1", left - 0.05, bottom - 0.05, left + (columns - 1) * pitch + size + 0.05,
                 bottom + (rows - 1) * pitch + size + 0.05)

    def via(self, x, y, bottom="Metal1", top="Metal2", pad=0.4):
        """A stack of single vias at (x, y) from one metal up to another, with a square pad on each metal."""
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + 1):
            self.box(METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
            if level < last:
                self.box(f"Via{level + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
