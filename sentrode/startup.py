import argparse
import sys

import numpy as np
from scipy.integrate import trapezoid

from sentrode.pulse import crossings, first_after, plateau, settle_time, window
from sentrode.table import MeasureError, read, report


def ready_time(time, current, enable, cath):
    """Time from EN until the cathodic current stays within 1% of its final value, and the charge before EN."""
    rising = crossings(time, enable, True)
    if not len(rising):
        raise MeasureError("EN never rises")
    start = rising[0]
    begin = first_after(crossings(time, cath, True), start, "cathodic phase")
    end = first_after(crossings(time, cath, False), begin, "end of the cathodic phase")
    final = plateau(time, current, begin, end)
    if abs(final) < 1e-6:
        raise MeasureError("no current in the cathodic phase")
    ready = settle_time(time, current, start, end, final, 0.01 * abs(final))
    t, i = window(time, current, time[0], start)
    return ready, trapezoid(i, t)


def step_time(time, signal, control, tolerance):
    """Settling of a node after the first rising and the next falling edge of a control."""
    up = crossings(time, control, True)
    if not len(up):
        raise MeasureError("the code never steps up")
    down = first_after(crossings(time, control, False), up[0], "step down")
    # the node at code 0 creeps down below threshold, so each final value is the last tenth of its span
    high = plateau(time, signal, up[0] + 0.7 * (down - up[0]), down)
    low = plateau(time, signal, down + 0.7 * (time[-1] - down), time[-1])
    step = abs(high - low)
    if step < 10 * tolerance:
        raise MeasureError("the node does not follow the code")
    rise = settle_time(time, signal, up[0], down, high, tolerance * step)
    fall = settle_time(time, signal, down, time[-1], low, tolerance * step)
    return rise, fall


def span(text):
    start, stop = (float(word) * 1e-6 for word in text.split(":"))
    if not stop > start:
        raise argparse.ArgumentTypeError(f"{text}: the span must end after it starts")
    return start, stop


def cut(table, start, stop):
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than ten samples from {start * 1e6:g} to {stop * 1e6:g} us")
    return {name: values[inside] for name, values in table.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up figures of the whole circuit")
    parser.add_argument("table", help="wrdata table with time, current, en, cath, vdd, vdac, code7 and supply (VDDH current)")
    parser.add_argument("--ramp", nargs="+", required=True, type=span, help="time spans in us, one per supply order")
    parser.add_argument("--loss", required=True, type=span, help="time span in us with VDD lost mid-phase")
    parser.add_argument("--step", required=True, type=span, help="time span in us with code 0 to 255 and back")
    args = parser.parse_args(argv)
    try:
        whole = read(args.table, ["time", "current", "en", "cath", "vdd", "vdac", "code7", "supply"])
        readies, charges = [], []
        for start, stop in args.ramp:
            table = cut(whole, start, stop)
            ready, charge = ready_time(table["time"], table["current"], table["en"], table["cath"])
            readies.append(ready)
            charges.append(charge)

        # with VDD gone the shorts discharge the electrode, which is wanted; the sink must draw nothing
        table = cut(whole, *args.loss)
        lost = first_after(crossings(table["time"], table["vdd"], False), table["time"][0], "loss of VDD")
        t, supply = window(table["time"], table["supply"], lost + 2e-6, table["time"][-1])
        without_vdd = trapezoid(supply, t) / (t[-1] - t[0])

        table = cut(whole, *args.step)
        rise, fall = step_time(table["time"], table["vdac"], table["code7"], 0.01)

        report({
            "ready_us": max(readies) * 1e6,
            "powerup_charge_pc": max(charges, key=abs) * 1e12,
            "vddh_without_vdd_ua": without_vdd * 1e6,
            "code_up_us": rise * 1e6,
            "code_down_us": fall * 1e6,
        })
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
