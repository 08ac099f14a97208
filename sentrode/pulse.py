import argparse
import sys

import numpy as np
from scipy.integrate import trapezoid

from sentrode.table import MeasureError, read, report

EDGE_NAMES = ("cathodic_start", "cathodic_end", "anodic_start", "anodic_end")


def crossings(time, signal, rising):
    """Times where a logic waveform crosses half its swing, rising or falling."""
    low, high = np.min(signal), np.max(signal)
    if high - low < 0.5:
        raise MeasureError("a control waveform never switches")
    level = 0.5 * (low + high)
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, start, what):
    later = times[times > start]
    if not len(later):
        raise MeasureError(f"no {what} after {start * 1e6:.3f} us")
    return later[0]


def phase_edges(time, cath, anod, short):
    """Start and end of the first cathodic and anodic phases, and the shorting edge after them."""
    cathodic = crossings(time, cath, True)
    anodic = crossings(time, anod, True)
    if not len(cathodic):
        raise MeasureError("no cathodic phase")
    if len(anodic) and anodic[0] < cathodic[0]:
        raise MeasureError("the anodic phase comes before the cathodic one")
    start = cathodic[0]
    edges = [start]
    edges.append(first_after(crossings(time, cath, False), edges[-1], "end of the cathodic phase"))
    edges.append(first_after(anodic, edges[-1], "anodic phase"))
    edges.append(first_after(crossings(time, anod, False), edges[-1], "end of the anodic phase"))
    edges.append(first_after(crossings(time, short, True), edges[-1], "shorting edge"))
    return edges


def window(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"fewer than five samples between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return time[inside], current[inside]


def plateau(time, current, start, stop):
    """Mean current over the last three quarters of a phase."""
    t, i = window(time, current, start + 0.25 * (stop - start), stop)
    return trapezoid(i, t) / (t[-1] - t[0])


def settle_time(time, current, edge, stop, final, tolerance):
    """Time after an edge until the current stays within tolerance of its final value up to stop."""
    t, i = window(time, current, edge, stop)
    outside = np.flatnonzero(np.abs(i - final) > tolerance)
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"the current has not settled {(stop - edge) * 1e6:.3f} us after the edge at {edge * 1e6:.3f} us")
    return t[last + 1] - edge


def figures(time, current, cath, anod, short, target):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    edges = phase_edges(time, np.asarray(cath), np.asarray(anod), np.asarray(short))
    cathodic = plateau(time, current, edges[0], edges[1])
    anodic = plateau(time, current, edges[2], edges[3])
    if cathodic * anodic >= 0:
        raise MeasureError("the cathodic and anodic currents do not have opposite signs")

    settle = [
        settle_time(time, current, edges[0], edges[1], cathodic, 0.01 * abs(cathodic)),
        settle_time(time, current, edges[1], edges[2], 0.0, 0.01 * abs(cathodic)),
        settle_time(time, current, edges[2], edges[3], anodic, 0.01 * abs(anodic)),
        settle_time(time, current, edges[3], edges[4], 0.0, 0.01 * abs(anodic)),
    ]

    t, i = window(time, current, edges[0], edges[4])
    net = trapezoid(i, t)
    t, i = window(time, current, edges[0], edges[2])
    phase_charge = trapezoid(i, t)
    amplitude = 0.5 * (abs(cathodic) + abs(anodic))

    result = {
        "settle_us": max(settle) * 1e6,
        "net_charge_pct": abs(net) / abs(phase_charge) * 100.0,
        "amplitude_error_pct": abs(amplitude - target) / target * 100.0,
        "cathodic_ma": abs(cathodic) * 1e3,
        "anodic_ma": abs(anodic) * 1e3,
        "net_charge_pc": net * 1e12,
    }
    result.update({f"settle_{name}_us": value * 1e6 for name, value in zip(EDGE_NAMES, settle)})
    return result


def supply_peaks(time, supply, cath, anod, short, dump, span=1e-6):
    """Peak current drawn from VDDH within span after the WARM edge and after each phase edge."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    edges = phase_edges(time, np.asarray(cath), np.asarray(anod), np.asarray(short))
    warm = crossings(time, np.asarray(dump), True)
    warm = warm[warm < edges[0]]
    if not len(warm):
        raise MeasureError("no DUMP edge before the cathodic phase")
    peak = lambda edge: np.max(window(time, supply, edge, edge + span)[1])
    result = {"vddh_peak_warm_ma": peak(warm[-1]) * 1e3}
    result.update({f"vddh_peak_{name}_ma": peak(edge) * 1e3 for name, edge in zip(EDGE_NAMES, edges)})
    result["vddh_peak_edges_ma"] = max(result[f"vddh_peak_{name}_ma"] for name in EDGE_NAMES)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling, net charge and amplitude of a biphasic pulse")
    parser.add_argument("table", help="wrdata table with columns time, current, cath, anod, short, vddh_current and dump")
    parser.add_argument("--target", type=float, default=1e-3, help="nominal phase current in A")
    args = parser.parse_args(argv)
    try:
        table = read(args.table, ["time", "current", "cath", "anod", "short", "vddh_current", "dump"])
        controls = table["cath"], table["anod"], table["short"]
        report(figures(table["time"], table["current"], *controls, args.target))
        report(supply_peaks(table["time"], table["vddh_current"], *controls, table["dump"]))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
