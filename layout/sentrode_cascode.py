import sys

from kit import Cell

PITCH = 0.98          # diffusion pitch of an L = 0.6 um nmosHV
STRIP = 0.15          # centre of the first source/drain strip
GATE = (0.34, 0.94)   # first gate's poly, left and right
TAP = -1.8            # bottom of the body tap row
MARGIN = 1.5          # device or tap to the isolated well's edge


def gate_strap(cell, x0, fingers, height, net):
    """Poly strap over the gate ends above the active, with a contact over each gate and a Metal1 bar."""
    left, right = x0 + GATE[0], x0 + GATE[1] + PITCH * (fingers - 1)
    cell.box("GatPoly", left, height + 0.18, right, height + 0.78)
    for finger in range(fingers):
        x = x0 + (GATE[0] + GATE[1]) / 2 + PITCH * finger
        cell.box("Cont", x - 0.08, height + 0.40, x + 0.08, height + 0.56)
    cell.pin("Metal1", net, left, height + 0.33, right, height + 0.63)


def tap_row(cell, left, right, y, net, pin_length=None):
    """p+ row with contacts every 0.36 um and its Metal1 bar, drawn rather than the kit's ptap1,
    which extraction takes as a resistor to a substrate net of its own."""
    cell.box("Activ", left, y, right, y + 0.6)
    cell.box("pSD", left - 0.03, y - 0.03, right + 0.03, y + 0.63)
    x = left + 0.12
    while x + 0.16 <= right - 0.12:
        cell.box("Cont", x, y + 0.22, x + 0.16, y + 0.38)
        x += 0.36
    cell.box("Metal1", left, y + 0.1, right, y + 0.5)
    cell.pin("Metal1", net, left, y + 0.1, left + pin_length if pin_length else right, y + 0.5)


def sources_down(cell, x0, fingers):
    for strip in range(0, fingers + 1, 2):
        x = x0 + STRIP + PITCH * strip
        cell.box("Metal1", x - 0.08, TAP + 0.1, x + 0.08, 0.0)


def drains_up(cell, x0, fingers, height, net):
    """Drain strips widened for Via1 and joined by a Metal2 bus over the upper half of the active."""
    bottom, top = height / 2 + 0.2, height - 0.4
    for strip in range(1, fingers + 1, 2):
        x = x0 + STRIP + PITCH * strip
        cell.box("Metal1", x - 0.11, bottom - 0.1, x + 0.11, top + 0.1)
        y = bottom
        while y + 0.19 <= top:
            cell.box("Via1", x - 0.095, y, x + 0.095, y + 0.19)
            y += 0.41
    cell.pin("Metal2", net, x0, bottom - 0.1, x0 + STRIP + PITCH * fingers + 0.15, top + 0.1)


def cascode(cell, x0, fingers, width, gate, source, drain):
    """One cascode device in an isolbox of its own, body tied to its source; returns the box's right edge."""
    height = width / fingers
    cell.device("nmosHV", x0, 0, w=width * 1e-6, l=0.6e-6, ng=fingers)
    right = x0 + STRIP + PITCH * fingers + 0.08
    gate_strap(cell, x0, fingers, height, gate)
    drains_up(cell, x0, fingers, height, drain)
    sources_down(cell, x0, fingers)
    tap_row(cell, x0 - 0.2, right + 0.2, TAP, source)
    inner = (x0 - MARGIN, TAP - MARGIN, right + MARGIN, height + 0.78 + MARGIN)
    cell.device("isolbox", inner[0], inner[1], cont_ring="O",
                l=(inner[2] - inner[0] + 2.1) * 1e-6, w=(inner[3] - inner[1] + 2.1) * 1e-6)
    well_tie(cell, inner)
    return inner


def well_tie(cell, inner):
    """n+ tap in an NWell widened past the box's left side, joined to its contact ring.
    The isolbox ring's own taps sit over nBuLay, and extraction leaves the ring's NWell
    on a floating net without a tap outside it."""
    left, bottom, top = inner[0] - 1.05, inner[1] + 1.0, inner[3] - 1.0
    cell.box("NWell", left - 1.6, bottom - 0.4, left + 0.4, top + 0.4)
    cell.box("Activ", left - 1.15, bottom, left - 0.45, top)
    y = bottom + 0.2
    while y + 0.16 <= top - 0.2:
        cell.box("Cont", left - 0.88, y, left - 0.72, y + 0.16)
        y += 0.36
    cell.box("Metal1", left - 1.1, bottom + 0.1, inner[0] - 0.31, top - 0.1)


def main(path):
    cell = Cell("sentrode_cascode")

    # M2 300/0.6 in 50 fingers of 6 um, MRC one such finger
    m2 = cascode(cell, 0.0, 50, 300.0, "VG2", "X", "SINK")
    mrc = cascode(cell, m2[2] + 6.0, 1, 6.0, "VGRC", "Y", "VDAC")
    # isolbox rings joined to VDDH, a substrate tap row to VSS below both
    ring = 0.37
    cell.box("Metal1", m2[2] + 0.4, m2[1] + 1.0, mrc[0] - 0.4, m2[1] + 3.0)
    cell.pin("Metal1", "VDDH", m2[0] - 0.68, m2[1] + 1.0, m2[0] - 0.68 + ring, m2[1] + 3.0)
    substrate = m2[1] - 1.05 - 2.0 - 0.6
    tap_row(cell, m2[0], mrc[2], substrate, "VSS", pin_length=4.0)

    print(f"isolbox M2 {m2[2] - m2[0] + 2.1:.2f} x {m2[3] - m2[1] + 2.1:.2f} um, "
          f"MRC {mrc[2] - mrc[0] + 2.1:.2f} x {mrc[3] - mrc[1] + 2.1:.2f} um")
    cell.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
