import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Cell, db  # noqa: E402

cell = Cell("sentrode_opamp")
wires = []

SPACE = {"Metal1": 0.18, "Metal2": 0.24, "Metal3": 0.24}


def snap(value, grid=0.005):
    return round(value / grid) * grid


def wire(layer, net, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.box(layer, x1, y1, x2, y2)
    wires.append((layer, net, db.DBox(x1, y1, x2, y2)))


def trunk(net, x, y1, y2):
    wire("Metal3", net, x - 0.15, y1 - 0.2, x + 0.15, y2 + 0.2)


class Mos:
    """Fingers of one kit MOS PCell, with their strips and gates in cell coordinates."""

    def __init__(self, kind, x, y, w, l, ng=1, mirror=False):
        self.l, self.ng, self.mirror = l, ng, mirror
        self.pitch, self.ws = l + 0.38, w / ng
        self.width = ng * self.pitch + 0.3
        self.x, self.y, self.top = x, y, y + self.ws
        sizes = dict(w=round(w, 3) * 1e-6, l=round(l, 3) * 1e-6, ng=ng)
        if mirror:
            # a flip and a half turn mirror the PCell about a vertical line
            cell.device(kind, x + self.width, y, 180, True, **sizes)
        else:
            cell.device(kind, x, y, **sizes)

    def local(self, u):
        return self.x + (self.width - u if self.mirror else u)

    def strip(self, i):
        return self.local(0.15 + i * self.pitch)

    def gate(self, i):
        return sorted((self.local(0.34 + i * self.pitch), self.local(0.34 + i * self.pitch + self.l)))

    def bus(self, net, strips, y, reach=()):
        """Metal2 across the strips at height y, a Via1 on each, stretched to the x values in reach."""
        xs = [self.strip(i) for i in strips]
        wire("Metal2", net, min(xs + list(reach)) - 0.2, y - 0.15, max(xs + list(reach)) + 0.2, y + 0.15)
        for x in xs:
            cell.via(x, y, pad=0.3)

    def stub(self, net, strips, y):
        """Metal1 from each strip's end to height y."""
        for i in strips:
            x = self.strip(i)
            wire("Metal1", net, x - 0.08, self.top if y > self.top else self.y, x + 0.08, y)

    def strap(self, net, fingers, side="top", reach=(), to_strip=None, metal2=True):
        """A contacted poly strap joining the gates of some adjacent fingers; returns its centre height."""
        edges = [edge for i in fingers for edge in self.gate(i)]
        x1, x2 = min(edges), max(edges)
        low = self.top + 0.25 if side == "top" else self.y - 0.75
        for i in fingers:
            a, b = self.gate(i)
            cell.box("GatPoly", a, min(low, self.top), b, max(low + 0.5, self.y))
        cell.box("GatPoly", x1, low, x2, low + 0.5)
        cell.contacts(x1 + 0.07, low, x2 - 0.07, low + 0.5)
        centre = low + 0.25
        m1 = [x1, x2]
        if to_strip is not None:
            x = self.strip(to_strip)
            m1 = [min(x1, x - 0.08), max(x2, x + 0.08)]
            wire("Metal1", net, x - 0.08, self.top if side == "top" else centre, x + 0.08, centre if side == "top" else self.y)
        wire("Metal1", net, m1[0], centre - 0.15, m1[1], centre + 0.15)
        if metal2:
            wire("Metal2", net, min([x1] + [x - 0.2 for x in reach]), centre - 0.15, max([x2] + [x + 0.2 for x in reach]), centre + 0.15)
            count = max(1, int((x2 - x1) // 4))
            for k in range(count):
                cell.via(snap(x1 + (x2 - x1) * (k + 0.5) / count, 0.01), centre, pad=0.3)
        return centre


def tap(kind, net, x, y, length, vertical=False, reach=()):
    """A kit tap one um wide with Metal2 along it; returns the Metal2's centre line."""
    if vertical:
        cell.device(kind, x, y, w=1e-6, l=round(length, 3) * 1e-6)
        centre = x + 0.5
        wire("Metal2", net, centre - 0.15, y + 0.3, centre + 0.15, y + length - 0.3)
        count = max(1, int(length // 2))
        for k in range(count):
            cell.via(centre, snap(y + length * (k + 0.5) / count, 0.01), pad=0.3)
        return centre
    cell.device(kind, x, y, w=round(length, 3) * 1e-6, l=1e-6)
    centre = y + 0.5
    wire("Metal2", net, min([x + 0.3] + [r - 0.2 for r in reach]), centre - 0.15, max([x + length - 0.3] + [r + 0.2 for r in reach]), centre + 0.15)
    count = max(1, int(length // 2))
    for k in range(count):
        cell.via(snap(x + length * (k + 0.5) / count, 0.01), centre, pad=0.3)
    return centre


def well(x1, y1, x2, y2):
    cell.box("NWell", x1, y1, x2, y2)


AXIS = 47.0
CAP_SIDE = 44.0
CAP = (96.0, 25.5)
TOP = CAP[1] + CAP_SIDE + 0.5

# compensation resistor along the foot, O1 at its left head
cell.device("rppd", 92.0, 1.0, 90, w=0.5e-6, l=90e-6, b=0)
RZ_O1, RZ_CZ, RZ_Y = 1.72, 92.28, 1.25
cell.via(RZ_O1, RZ_Y, "Metal1", "Metal3")
cell.via(RZ_CZ, RZ_Y, "Metal1", "Metal3")

# substrate tie row
PTAP_Y = tap("ptap1", "VSS", 2.0, 3.0, 123.2)
PTAP_M1 = 3.9

# nmos row: the loads' two fingers share VSS, between dummies of their own size
NY = 5.5
dummy_left = Mos("nmosHV", 3.0, NY, 4, 16)
load = Mos("nmosHV", 20.44, NY, 8, 16, ng=2)
dummy_right = Mos("nmosHV", 54.26, NY, 4, 16)
m7 = Mos("nmosHV", 72.5, NY, 16, 2, ng=4)
mpd = Mos("nmosHV", 84.0, NY, 2, 0.6)

# MEN sits above the OUT line, which passes under it to the clamp
men = Mos("nmosHV", 89.5, 8.0, 1, 0.6)

for dummy in (dummy_left, dummy_right):
    dummy.strap("VSS", [0], side="bottom", to_strip=0, metal2=False)
    wire("Metal1", "VSS", dummy.strip(0) - 0.08, dummy.y - 0.65, dummy.strip(1) + 0.08, dummy.y - 0.35)
    dummy.stub("VSS", [0, 1], PTAP_M1)

X_DM, X_O1, X_OUT, X_OUT_RIGHT = 46.0, 52.0, 75.0, 94.5
X_ENB, X_ENH = 87.2, 88.5
DM_LINE = load.strap("DM", [0, 1], to_strip=0)
load.stub("VSS", [1], PTAP_M1)
load.bus("O1", [2], 6.5, reach=[X_O1])

# O1 runs above the loads' DM strap to the resistor's head, and drops to M7's gate strap
O1_LINE = m7.strap("O1", [0, 1, 2, 3])
O1_ROUTE, X_O1_DROP = 11.6, 78.0
wire("Metal2", "O1", RZ_O1 - 0.2, O1_ROUTE - 0.15, X_O1_DROP + 0.2, O1_ROUTE + 0.15)
trunk("O1", X_O1_DROP, O1_LINE, O1_ROUTE)
m7.stub("VSS", [0, 2, 4], PTAP_M1)
OUT_LINE = 7.0
m7.bus("OUT", [1, 3], OUT_LINE)
mpd.bus("OUT", [1], OUT_LINE, reach=[m7.strip(3), X_OUT_RIGHT])
mpd.stub("VSS", [0], PTAP_M1)
ENB_LINE = mpd.strap("ENB", [0], reach=[men.strip(1)])
cell.via(men.strip(1), ENB_LINE, pad=0.3)
men.stub("VSS", [0], PTAP_M1)
ENH_LOW = men.strap("ENH", [0], reach=[X_ENH])

trunk("O1", RZ_O1, RZ_Y, O1_ROUTE)

# input followers, mirrored about the axis, with their wells tied to their sources
FY = 16.0
mfp = Mos("pmosHV", AXIS - 2.0 - (4 * 8.38 + 0.3), FY, 48, 8, ng=4)
mfn = Mos("pmosHV", AXIS + 2.0, FY, 48, 8, ng=4, mirror=True)
X_FP, X_FN, X_VSS_P, X_VSS_N, X_INP, X_INN = 44.0, 50.0, 30.0, 64.0, 12.0, 82.0
taps = {}
for device, source, gate, x_vss in ((mfp, "FP", "INP", X_VSS_P), (mfn, "FN", "INN", X_VSS_N)):
    well(device.x - 1.0, FY - 3.0, device.x + device.width + 1.0, device.top + 1.0)
    taps[source] = tap("ntap1", source, device.x, FY - 2.0, device.width)
    device.bus(source, [0, 2, 4], FY + 1.0)
    device.bus("VSS", [1, 3], device.top - 1.0)
    device.strap(gate, list(range(4)))
    trunk("VSS", x_vss, PTAP_Y, device.top - 1.0)
GATE_TOP = mfp.top + 0.5

# input pair: units of two fingers in the order A B B A A B B A, a dummy at each end
PY = mfp.top + 4.5
pair = Mos("pmosHV", AXIS - (18 * 3.38 + 0.3) / 2, PY, 162, 3, ng=18)
well(pair.x - 3.0, PY - 1.5, pair.x + pair.width + 3.0, pair.top + 3.2)
# TAIL ties stand at the ends, so both sides stay free for the gate straps
tail_left = tap("ntap1", "TAIL", pair.x - 2.0, PY, 9.0, vertical=True)
tail_right = tap("ntap1", "TAIL", pair.x + pair.width + 1.0, PY, 9.0, vertical=True)
TAIL_BUS, O1_BUS, DM_BUS = PY + 1.0, PY + 3.5, PY + 5.5
pair.bus("TAIL", [0] + list(range(1, 18, 2)) + [18], TAIL_BUS, reach=[tail_left, tail_right])
pair.bus("O1", [2, 8, 10, 16], O1_BUS)
pair.bus("DM", [4, 6, 12, 14], DM_BUS)
pair.strap("FN", [3, 4, 5, 6], side="bottom", reach=[pair.gate(14)[1]])
pair.strap("FN", [11, 12, 13, 14], side="bottom", metal2=False)
FP_GATE = pair.strap("FP", [1, 2], reach=[pair.gate(16)[1]])
for group in ([7, 8, 9, 10], [15, 16]):
    pair.strap("FP", group, metal2=False)
    for i in group:
        cell.via(sum(pair.gate(i)) / 2, FP_GATE, pad=0.3)
FN_GATE = PY - 0.5
for i in (11, 12, 13, 14):
    cell.via(sum(pair.gate(i)) / 2, FN_GATE, pad=0.3)
pair.strap("TAIL", [0], to_strip=0, metal2=False)
pair.strap("TAIL", [17], to_strip=18, metal2=False)
# and a row above the FP strap, so that no part of the 61 um wide well lies 20 um from a tie
tap("ntap1", "TAIL", pair.x, pair.top + 1.5, pair.width)

# VDDH well
VY = pair.top + 6.7
trunk("DM", X_DM, DM_LINE, DM_BUS)
trunk("O1", X_O1, 6.5, O1_BUS)
trunk("FP", X_FP, taps["FP"], VY + 1.0)
trunk("FN", X_FN, taps["FN"], VY + 3.0)

sources = Mos("pmosHV", AXIS - 65.82 / 2, VY, 32, 16, ng=4)
well(5.5, VY - 1.5, 87.7, VY + 14.3)
IB_LOW = sources.strap("IB", [0, 1, 2, 3], side="bottom")
sources.bus("FP", [0, 4], VY + 1.0)
sources.bus("FN", [2], VY + 3.0, reach=[X_FN])
VDDH_TAP = tap("ntap1", "VDDH", 6.5, VY + 9.0, 80.4)
sources.stub("VDDH", [1, 3], VY + 9.1)

MY = VY + 11.0
mb = Mos("pmosHV", 7.0, MY, 10, 4, ng=5)
mt = Mos("pmosHV", mb.x + mb.width + 1.0, MY, 8, 4, ng=4)
m8 = Mos("pmosHV", mt.x + mt.width + 1.0, MY, 16, 4, ng=8)
mep = Mos("pmosHV", 85.5, MY, 1, 0.5)
X_IB, X_VDDH, X_TAIL = 18.0, 24.0, 38.0
for device, drain in ((mb, "IB"), (mt, "TAIL"), (m8, "OUT")):
    device.stub("VDDH", range(0, device.ng + 1, 2), MY - 1.1)
    device.bus(drain, range(1, device.ng + 1, 2), MY + 1.0)
    device.strap("IB", list(range(device.ng)), reach=[m8.gate(7)[1]] if device is mb else ())
mep.stub("VDDH", [0], MY - 1.1)
mep.bus("ENB", [1], MY + 0.5, reach=[X_ENB])
mep.strap("ENH", [0], reach=[X_ENH])

trunk("IB", X_IB, IB_LOW, TOP)
trunk("VDDH", X_VDDH, VDDH_TAP, TOP)
trunk("TAIL", X_TAIL, TAIL_BUS, MY + 1.0)
trunk("OUT", X_OUT, OUT_LINE, TOP)
trunk("INP", X_INP, GATE_TOP, TOP)
trunk("INN", X_INN, GATE_TOP, TOP)
trunk("ENB", X_ENB, ENB_LINE, MY + 0.5)
trunk("ENH", X_ENH, ENH_LOW, TOP)

# output clamp
CY = 13.0
clamp_nets = (("OUT", "CL1"), ("CL1", "CL2"), ("CL2", "VSS"))
clamp_x = [96.7, 106.92, 117.14]
links = [X_OUT_RIGHT, snap((clamp_x[0] + clamp_x[1] + 5.82) / 2, 0.01), snap((clamp_x[1] + clamp_x[2] + 5.82) / 2, 0.01), 124.6]
for k, (source, drain) in enumerate(clamp_nets):
    clamp = Mos("pmosHV", clamp_x[k], CY, 40, 1, ng=4)
    well(clamp.x - 1.2, 10.0, clamp.x + clamp.width + 1.2, 24.2)
    tap("ntap1", source, clamp.x - 0.5, 11.0, clamp.width + 1.0, reach=[links[k]])
    clamp.stub(source, [0, 2, 4], 11.9)
    clamp.stub(drain, [1, 3], CY + 10.35)
    clamp.strap(drain, [0, 1, 2, 3], reach=[links[k + 1]])
trunk("OUT", X_OUT_RIGHT, OUT_LINE, 30.0)
trunk("CL1", links[1], 11.5, 23.5)
trunk("CL2", links[2], 11.5, 23.5)
trunk("VSS", links[3], PTAP_Y, 23.5)

# Miller capacitor, CZ on the top plate
cell.device("cmim", *CAP, w=CAP_SIDE * 1e-6, l=CAP_SIDE * 1e-6)
cell.via(X_OUT_RIGHT, 30.0, "Metal3", "Metal5")
cell.box("Metal5", X_OUT_RIGHT - 0.2, 29.8, CAP[0], 30.2)
trunk("CZ", RZ_CZ, RZ_Y, 45.0)
cell.via(RZ_CZ, 45.0, "Metal3", "Metal5")
cell.box("Metal5", RZ_CZ - 0.5, 44.5, RZ_CZ + 0.5, 45.5)
cell.box("TopVia1", RZ_CZ - 0.21, 44.79, RZ_CZ + 0.21, 45.21)
cell.box("TopMetal1", RZ_CZ - 0.9, 44.0, CAP[0] + 0.5, 46.0)

# thick gate oxide over every device but the resistor
cell.box("ThickGateOx", 1.5, 2.3, 125.5, MY + 5.0)

# a Via2 wherever Metal3 crosses Metal2 of its own net
for layer, net, box in wires:
    if layer != "Metal3":
        continue
    for other_layer, other_net, other in wires:
        if other_layer == "Metal2" and other_net == net and box.overlaps(other):
            crossing = box & other
            cell.box("Via2", crossing.center().x - 0.095, crossing.center().y - 0.095,
                     crossing.center().x + 0.095, crossing.center().y + 0.095)

# ports
for net, x in (("INP", X_INP), ("IB", X_IB), ("VDDH", X_VDDH), ("OUT", X_OUT), ("INN", X_INN), ("ENH", X_ENH)):
    cell.pin("Metal3", net, x - 0.15, TOP - 0.4, x + 0.15, TOP + 0.2)
cell.pin("Metal3", "VSS", X_VSS_P - 0.15, PTAP_Y - 0.2, X_VSS_P + 0.15, PTAP_Y + 0.4)

# spacing between nets
for at, (layer, net, box) in enumerate(wires):
    for other_layer, other_net, other in wires[at + 1:]:
        if layer == other_layer and net != other_net and box.enlarged(SPACE[layer] - 0.001, SPACE[layer] - 0.001).overlaps(other):
            raise SystemExit(f"{layer} of {net} at {box} is too close to {other_net} at {other}")

cell.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sentrode_opamp.gds")
