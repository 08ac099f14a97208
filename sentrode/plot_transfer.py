import argparse
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sentrode.linearity import inl_dnl, transfer
from sentrode.table import MeasureError, read

FOOTER = "op-amp, sink array and cascode cell extracted, bias and DAC from schematics, SINK held at 1.5 V"


def plot(currents, title, output):
    inl, dnl = inl_dnl(currents)
    codes = np.arange(len(currents))
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(9, 6), dpi=100,
                                                 gridspec_kw={"height_ratios": [2, 1, 1]})
    top.plot(codes, currents * 1e3, color="tab:blue")
    top.set_ylabel("I_OUT (mA)")
    top.set_title(title)
    middle.plot(codes, inl, color="tab:green", label=f"largest |INL| {np.max(np.abs(inl)):.3g} LSB")
    middle.set_ylabel("INL (LSB)")
    bottom.plot(codes[1:], dnl, color="tab:red", label=f"largest |DNL| {np.max(np.abs(dnl)):.3g} LSB")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, codes[-1])
    for axes in (middle, bottom):
        axes.axhline(0, color="black", linewidth=0.8)
        axes.legend(loc="best", fontsize=9)
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, FOOTER, fontsize=8, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)
    plt.close(figure)
    return inl, dnl


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot I_OUT, INL and DNL against code from the linearity bench's table")
    parser.add_argument("table", help="linearity.txt of one linearity run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="I_OUT against code, tt 27 C, VDDH 3.3 V")
    args = parser.parse_args(argv)
    try:
        table = read(args.table, ["code", "current"])
        currents = transfer(table["code"], table["current"])
        if len(currents) != 256:
            raise MeasureError(f"{args.table}: codes 0 to {len(currents) - 1}, 0 to 255 expected")
        inl, dnl = plot(currents, args.title, args.output)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"largest |INL| {np.max(np.abs(inl)):.4g} LSB, largest |DNL| {np.max(np.abs(dnl)):.4g} LSB")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
