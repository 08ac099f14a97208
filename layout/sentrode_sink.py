import sys

from kit import Cell

FINGERS = 36          # 34 units and a dummy at each end of a row
PITCH = 4.38          # diffusion pitch of an L = 4 um nmosHV
HEIGHT = 12.8         # one unit's width
ROW = 17.0            # row pitch
ROWS = 5              # dummy row, three rows of units, dummy row
WIDTH = 0.3 + PITCH * FINGERS
CENTRE_ROW = 2
REPLICA_DRAIN = 18    # drain diffusion shared by MR's two units, at the array's centre


def strip(diffusion):
    return 0.15 + PITCH * diffusion


def gate(finger):
    return 0.34 + PITCH * finger, 4.34 + PITCH * finger


def vias(cell, layer, x1, y1, x2, y2):
    """A via array filling a box, 0.1 um inside it on every side, spaced as large arrays must be."""
    x = x1 + 0.1
    while x + 0.19 <= x2 - 0.1 + 1e-9:
        y = y1 + 0.1
        while y + 0.19 <= y2 - 0.1 + 1e-9:
            cell.box(layer, x, y, x + 0.19, y + 0.19)
            y += 0.48
        x += 0.48


def substrate_tap(cell, y):
    """p+ row across the array, within the latch-up rule's 20 um of every unit, joined to the VSS straps."""
    cell.box("Activ", -0.2, y, WIDTH + 0.2, y + 0.6)
    cell.box("pSD", -0.23, y - 0.03, WIDTH + 0.23, y + 0.63)
    x = 0.0
    while x + 0.16 <= WIDTH:
        cell.box("Cont", x, y + 0.22, x + 0.16, y + 0.38)
        x += 0.36
    cell.box("Metal1", -0.2, y + 0.1, WIDTH + 0.2, y + 0.5)
    for diffusion in range(1, FINGERS, 2):
        x = strip(diffusion)
        cell.box("Metal2", x - 1.5, y - 0.1, x + 1.5, y + 0.7)
        vias(cell, "Via1", x - 1.5, y + 0.05, x + 1.5, y + 0.55)
        stack(cell, x, y - 0.1, y + 0.7)


def via_column(cell, x, y1, y2):
    """Metal1 widened over a source/drain strip, with a column of Via1 in it."""
    cell.box("Metal1", x - 0.145, y1, x + 0.145, y2)
    y = y1 + 0.05
    while y + 0.19 <= y2 - 0.05 + 1e-9:
        cell.box("Via1", x - 0.095, y, x + 0.095, y + 0.19)
        y += 0.41


def row(cell, index):
    """One row of 36 fingers; in the rows of units the end fingers are dummies."""
    y0 = ROW * index
    dummy_row = index in (0, ROWS - 1)
    cell.device("nmosHV", 0, y0, w=HEIGHT * FINGERS * 1e-6, l=4e-6, ng=FINGERS)

    # sources and dummies' diffusions down to the VSS bus, drains up to the X bus
    lower, upper = (y0 + 0.3, y0 + 6.1), (y0 + 6.7, y0 + HEIGHT - 0.3)
    for diffusion in range(FINGERS + 1):
        source = dummy_row or diffusion % 2 == 1 or diffusion in (0, FINGERS)
        via_column(cell, strip(diffusion), *(lower if source else upper))
    cell.box("Metal2", -0.2, lower[0], WIDTH + 0.2, lower[1])
    if index == CENTRE_ROW:
        middle = strip(REPLICA_DRAIN)
        cell.box("Metal2", -0.2, upper[0], middle - 2.0, upper[1])
        cell.box("Metal2", middle + 2.0, upper[0], WIDTH + 0.2, upper[1])
        cell.box("Metal2", middle - 1.5, upper[0], middle + 1.5, upper[1])
        vias(cell, "Via2", middle - 1.5, upper[0], middle + 1.5, upper[1])
    elif not dummy_row:
        cell.box("Metal2", -0.2, upper[0], WIDTH + 0.2, upper[1])

    # gate strap over the top ends
    top = y0 + HEIGHT
    first, last = (0, FINGERS - 1) if dummy_row else (1, FINGERS - 2)
    cell.box("GatPoly", gate(first)[0], top + 0.18, gate(last)[1], top + 0.78)
    for finger in range(first, last + 1):
        x = sum(gate(finger)) / 2
        for offset in (-1.2, -0.6, 0.0, 0.6, 1.2):
            cell.box("Cont", x + offset - 0.08, top + 0.40, x + offset + 0.08, top + 0.56)

    # a dummy row's gates join its end diffusions on Metal1
    if dummy_row:
        cell.box("Metal1", strip(0) - 0.08, top + 0.33, strip(FINGERS) + 0.08, top + 0.63)
        for diffusion in (0, FINGERS):
            cell.box("Metal1", strip(diffusion) - 0.08, top - 0.5, strip(diffusion) + 0.08, top + 0.63)
        return

    # units' gates to VDAC; the end dummies' gates to their outer diffusion, below the row
    cell.box("Metal1", -3.5, top + 0.33, WIDTH + 3.5, top + 0.63)
    for finger, diffusion in ((0, 0), (FINGERS - 1, FINGERS)):
        left, right = gate(finger)
        middle = (left + right) / 2
        cell.box("GatPoly", left, y0 - 0.78, right, y0 - 0.18)
        cell.box("Cont", middle - 0.08, y0 - 0.56, middle + 0.08, y0 - 0.40)
        x1, x2 = sorted((strip(diffusion), middle))
        cell.box("Metal1", x1 - 0.08, y0 - 0.63, x2 + 0.08, y0 - 0.33)
        cell.box("Metal1", strip(diffusion) - 0.08, y0 - 0.63, strip(diffusion) + 0.08, y0 + 0.3)


def stack(cell, x, y1, y2):
    """Metal2 bus up to a Metal4 strap: Via2, a Metal3 island and Via3 under the strap."""
    cell.box("Metal3", x - 1.5, y1, x + 1.5, y2)
    vias(cell, "Via2", x - 1.5, y1, x + 1.5, y2)
    vias(cell, "Via3", x - 1.5, y1, x + 1.5, y2)


def comb(cell):
    """Metal4 straps over every source and drain column, X over drains and VSS over sources,
    gathered by a Metal5 plate for each net, X over the upper half and VSS over the lower.
    The sink's 31 Ohm at full scale leaves no room for the ohm that narrow end straps gave."""
    bottom, top = -1.6, ROW * (ROWS - 1) + HEIGHT + 2.3
    split = ROW * CENTRE_ROW + 6.4
    middle = strip(REPLICA_DRAIN)

    # each net's Metal5 plate in two, under the 30 um width past which Metal5 needs slits
    plates = {}
    for net, low, high in (("X", split + 0.3, top), ("VSS", bottom, split - 0.3)):
        half = (low + high) / 2
        plates[net] = [(low, half - 0.3), (half + 0.3, high)]
        for y1, y2 in plates[net]:
            cell.box("Metal5", -0.2, y1, WIDTH + 0.2, y2)

    for diffusion in range(1, FINGERS):
        drain = diffusion % 2 == 0
        if diffusion == REPLICA_DRAIN:
            continue
        x = strip(diffusion)
        cell.box("Metal4", x - 1.5, bottom, x + 1.5, top)
        for index in range(ROWS):
            y0 = ROW * index
            if not drain:
                stack(cell, x, y0 + 0.3, y0 + 6.1)
            elif index not in (0, ROWS - 1):
                stack(cell, x, y0 + 6.7, y0 + HEIGHT - 0.3)
        for y1, y2 in plates["X" if drain else "VSS"]:
            vias(cell, "Via4", x - 1.5, y1, x + 1.5, y2)
    cell.pin("Metal5", "X", middle - 10.0, top - 2.0, middle + 10.0, top)
    cell.pin("Metal5", "VSS", middle - 10.0, bottom, middle + 10.0, bottom + 2.0)

    # Y from MR's shared drain, on Metal3 between the straps
    cell.box("Metal3", middle - 1.5, ROW * CENTRE_ROW + 6.7, middle + 1.5, top + 2.0)
    cell.pin("Metal3", "Y", middle - 1.5, top, middle + 1.5, top + 2.0)

    # VDAC: the three gate bars joined on Metal2 beyond both ends
    first, last = ROW * 1 + HEIGHT, ROW * (ROWS - 2) + HEIGHT
    for left in (-3.5, WIDTH + 2.5):
        cell.box("Metal2", left, first + 0.33, left + 1.0, last + 0.63)
        for index in range(1, ROWS - 1):
            bar = ROW * index + HEIGHT
            vias(cell, "Via1", left, bar + 0.33 - 0.05, left + 1.0, bar + 0.63 + 0.05)
    cell.pin("Metal2", "VDAC", -3.5, last - 2.0, -2.5, last + 0.63)


def main(path):
    cell = Cell("sentrode_sink")
    for index in range(ROWS):
        row(cell, index)
    for y in [-1.5] + [ROW * index + HEIGHT + 1.6 for index in range(ROWS)]:
        substrate_tap(cell, y)
    comb(cell)
    cell.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
