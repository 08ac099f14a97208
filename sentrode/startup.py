import argparse
import re
import sys

import numpy as np
from scipy.integrate import trapezoid

from sentrode import windows
from sentrode.pulse import crossings, first_after, plateau, settle_time, window
from sentrode.table import MeasureError, read, report

# bridge gates in their safe state: (name, True where the gate sits at VDDH, False where it sits at VSS)
SAFE_GATES = (
    ("gate_high_act", True),
    ("gate_high_ret", True),
    ("gate_low_act", False),
    ("gate_low_ret", False),
    ("gate_dump", True),
    ("gate_short_act", True),
    ("gate_short_ret", True),
)


def cathodic_charge(time, current, start, stop):
    """Charge carried in the cathodic sense (negative current) from start to stop, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"no samples from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    return 0.0 - trapezoid(np.minimum(np.interp(t, time, current), 0.0), t)


def ready_time(time, current, enable, cath):
    """Time from the EN edge before the first cathodic phase until its current stays within 1% of its final value, and the charge before that edge."""
    cathodic = crossings(time, cath, True)
    if not len(cathodic):
        raise MeasureError("no cathodic phase")
    rising = crossings(time, enable, True)
    rising = rising[rising < cathodic[0]]
    if not len(rising):
        raise MeasureError("EN never rises before the cathodic phase")
    start = rising[-1]
    begin = cathodic[0]
    end = first_after(crossings(time, cath, False), begin, "end of the cathodic phase")
    final = plateau(time, current, begin, end)
    if abs(final) < 1e-6:
        raise MeasureError("no current in the cathodic phase")
    ready = settle_time(time, current, start, end, final, 0.01 * abs(final))
    t, i = window(time, current, time[0], start)
    return ready, trapezoid(i, t)


def supply_loss(time, current, vdd, supply):
    """Mean VDDH current while VDD is away, its peak from the start of the fall, and the cathodic charge after VDD is at half."""
    lost = first_after(crossings(time, vdd, False), time[0], "loss of VDD")
    back = first_after(crossings(time, vdd, True), lost, "return of VDD")
    if back - lost < 5e-6:
        raise MeasureError("VDD is away for less than 5 us")
    high = np.flatnonzero((time < lost) & (vdd > 0.9 * np.max(vdd)))
    if not len(high):
        raise MeasureError("VDD is never up before its loss")
    falling = time[high[-1]]

    # the first 2 us after the loss hold the bridge's own switching, so the mean starts later
    t, i = window(time, supply, lost + 2e-6, back - 2e-6)
    mean = trapezoid(i, t) / (t[-1] - t[0])
    t, i = window(time, supply, falling, back)
    peak = np.max(i)
    return mean, peak, cathodic_charge(time, current, lost, back)


def step_time(time, signal, control, tolerance):
    """Settling of a node after the first rising and the next falling edge of a control."""
    up = crossings(time, control, True)
    if not len(up):
        raise MeasureError("the code never steps up")
    down = first_after(crossings(time, control, False), up[0], "step down")

    # the node at code 0 creeps down below threshold, so each final value is taken over the last three tenths of its span
    high = plateau(time, signal, up[0] + 0.7 * (down - up[0]), down)
    low = plateau(time, signal, down + 0.7 * (time[-1] - down), time[-1])
    step = abs(high - low)
    if step < 10 * tolerance:
        raise MeasureError("the node does not follow the code")
    rise = settle_time(time, signal, up[0], down, high, tolerance * step)
    fall = settle_time(time, signal, down, time[-1], low, tolerance * step)
    return rise, fall


def safe_time(time, current, enable, vddh, gates, margin=0.1):
    """Time from EN falling until every bridge gate stays within margin of VDDH of its safe rail, and the cathodic charge until then."""
    falling = crossings(time, enable, False)
    if not len(falling):
        raise MeasureError("EN never falls")
    start = falling[0]
    if not np.any(enable[time < start] > 0.5 * (np.min(enable) + np.max(enable))):
        raise MeasureError("EN falls before it is high")
    t, rail = window(time, vddh, start, time[-1])
    if np.min(rail) < 2.0:
        raise MeasureError("VDDH is not up while EN falls")

    unsafe = np.zeros(len(t), dtype=bool)
    for name, high in SAFE_GATES:
        _, gate = window(time, gates[name], start, time[-1])
        unsafe |= (gate < rail * (1 - margin)) if high else (gate > rail * margin)
    if unsafe[-1]:
        raise MeasureError(f"the bridge is not in its safe state {(t[-1] - start) * 1e6:.3f} us after EN falls")
    last = np.flatnonzero(unsafe)
    delay = t[last[-1] + 1] - start if len(last) else 0.0

    if delay == 0:
        return 0.0, 0.0
    return delay, cathodic_charge(time, current, start, start + delay)


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up and supply figures of the whole circuit")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--window", nargs=2, metavar=("START", "STOP"), help="measure this span of the run alone, in us")
    common.add_argument("--prefix", default="", help="put this before every figure's name")
    cases = parser.add_subparsers(dest="case", required=True)
    cases.add_parser("ready", parents=[common], help="supplies from zero, then EN and a pulse").add_argument("table", help="wrdata table with time, current, en and cath")
    cases.add_parser("loss", parents=[common], help="VDD lost during a phase").add_argument("table", help="wrdata table with time, current, vdd and supply (VDDH current)")
    cases.add_parser("step", parents=[common], help="code 0 to 255 and back while idle").add_argument("table", help="wrdata table with time, vdac and code7")
    cases.add_parser("enable", parents=[common], help="EN dropped during a phase").add_argument("table", help="wrdata table with time, current, en, vddh and the bridge gates")
    args = parser.parse_args(argv)
    columns = {
        "ready": ["time", "current", "en", "cath"],
        "loss": ["time", "current", "vdd", "supply"],
        "step": ["time", "vdac", "code7"],
        "enable": ["time", "current", "en", "vddh", *(name for name, _ in SAFE_GATES)],
    }[args.case]
    try:
        if args.prefix and not re.fullmatch(r"[a-z][a-z0-9_]*_", args.prefix):
            raise MeasureError(f"prefix {args.prefix!r} is not a lower-case word ending in _")
        table = read(args.table, columns)
        if args.window:
            (_, start, stop), = windows.parse([["span", *args.window]])
            table = windows.cut(table, start, stop)
        if args.case == "ready":
            ready, charge = ready_time(table["time"], table["current"], table["en"], table["cath"])
            figures = {"ready_us": ready * 1e6, "powerup_charge_pc": charge * 1e12}
        elif args.case == "loss":
            mean, peak, charge = supply_loss(table["time"], table["current"], table["vdd"], table["supply"])
            figures = {"vddh_without_vdd_ua": mean * 1e6, "peak_vddh_without_vdd_ma": peak * 1e3, "charge_without_vdd_pc": charge * 1e12}
        elif args.case == "step":
            rise, fall = step_time(table["time"], table["vdac"], table["code7"], 0.01)
            figures = {"code_up_us": rise * 1e6, "code_down_us": fall * 1e6}
        else:
            delay, charge = safe_time(table["time"], table["current"], table["en"], table["vddh"], table)
            figures = {"safe_delay_us": delay * 1e6, "charge_after_enable_pc": charge * 1e12}
        report({args.prefix + name: value for name, value in figures.items()})
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
