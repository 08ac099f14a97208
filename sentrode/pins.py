import argparse
import sys

import numpy as np

from sentrode import rawfile, windows
from sentrode.table import MeasureError, report


def excursions(vectors, pins, supply):
    """{pin: (height above the supply, time, depth below ground, time)}, signed, so a pin that stays
    inside the rails gives negative figures."""
    def wave(node):
        for name in (node, f"v({node})"):
            if name in vectors:
                return vectors[name]
        raise MeasureError(f"no waveform of node {node}")

    if "time" not in vectors:
        raise MeasureError("no time vector")
    time = vectors["time"]
    rail = wave(supply)
    found = {}
    for pin in pins:
        level = wave(pin)
        above = level - rail
        high, low = int(np.argmax(above)), int(np.argmin(level))
        found[pin] = (float(above[high]), float(time[high]), float(-level[low]), float(time[low]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="highest electrode pin voltage above the HV supply and lowest below ground")
    parser.add_argument("raw", help="ngspice raw file with the pin and supply voltages")
    parser.add_argument("--pins", nargs="+", default=["e_act", "e_ret"])
    parser.add_argument("--supply", default="vddh")
    parser.add_argument("--window", nargs=3, action="append", default=[], metavar=("NAME", "START", "STOP"),
                        help="take the figures over this span alone, in us, and print them under NAME_")
    args = parser.parse_args(argv)
    try:
        spans = windows.parse(args.window)
        vectors = rawfile.read(args.raw)
        for name, start, stop in spans or [("", None, None)]:
            found = excursions(windows.cut(vectors, start, stop) if name else vectors,
                               [pin.lower() for pin in args.pins], args.supply.lower())
            prefix = f"{name}_" if name else ""
            figures = {}
            for pin, (high, _, low, _) in found.items():
                figures[f"{prefix}{pin}_above_supply_v"] = high
                figures[f"{prefix}{pin}_below_ground_v"] = low
            report(figures)
            for pin, (_, high_time, _, low_time) in found.items():
                print(f"{prefix}{pin} highest at {high_time * 1e6:.4f} us, lowest at {low_time * 1e6:.4f} us")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
