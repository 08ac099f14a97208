import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sentrode.table import MeasureError, read

FOOTER = "op-amp, sink array and cascode cell extracted, bias and DAC from schematics"
SWEEP = "dc vsink 0.3 2.6 0.01"
WIDE = "dc vsink 0 3 0.01"
CURRENT = "let isink = -i(vsink)"
CORNERS = {
    "tt_27C_3v3": ("tt 27 C, VDDH 3.3 V", "tab:blue"),
    "ss_m20C_3v0": ("ss -20 C, VDDH 3.0 V", "tab:green"),
    "ff_85C_3v6": ("ff 85 C, VDDH 3.6 V", "tab:red"),
}


def widen(deck):
    """The output bench's deck as signoff ran it, swept over 0 to 3 V and writing its sweep."""
    lines = deck.splitlines()
    for wanted in (SWEEP, CURRENT):
        count = sum(line.strip() == wanted for line in lines)
        if count != 1:
            raise MeasureError(f"the deck holds {count} lines '{wanted}', one expected")
    wide = []
    for line in lines:
        if line.strip() == SWEEP:
            wide.append(WIDE)
            continue
        wide.append(line)
        if line.strip() == CURRENT:
            wide += ["set wr_singlescale", "set wr_vecnames", "wrdata output.txt isink"]
    return "\n".join(wide) + "\n"


def load(path):
    table = read(path, ["v-sweep", "isink"])
    voltage, current = table["v-sweep"], table["isink"]
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError(f"{path}: the sink voltages do not rise")
    if voltage[0] > 0.35 or voltage[-1] < 2.5:
        raise MeasureError(f"{path}: the sweep does not cover 0.35 to 2.5 V")
    return voltage, current


def plot(sweeps, title, output):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(9, 6), dpi=100,
                                          gridspec_kw={"height_ratios": [3, 2]})
    shown = []
    for corner, (voltage, current) in sweeps.items():
        name, color = CORNERS[corner]
        nominal = np.interp(1.5, voltage, current)
        change = 1e6 * (current - nominal) / nominal
        upper.plot(voltage, current * 1e3, color=color, label=name)
        lower.plot(voltage, change, color=color)
        shown.append(change[voltage >= 0.3])

    # the knee below 0.3 V would hide a change of a few ppm, so the lower panel is scaled above it
    shown = np.concatenate(shown)
    span = max(np.max(np.abs(shown)), 1.0)
    lower.set_ylim(-1.3 * span, 1.3 * span)
    for axes in (upper, lower):
        axes.axvspan(0.5, 2.5, color="tab:gray", alpha=0.12)
        axes.axvline(0.35, color="black", linestyle="--", linewidth=1)
        axes.grid(alpha=0.3)
    upper.text(0.37, 0.05, "0.35 V", transform=upper.get_xaxis_transform(), fontsize=9)
    upper.text(1.5, 0.05, "0.5 to 2.5 V", transform=upper.get_xaxis_transform(), fontsize=9, ha="center")
    upper.set_ylabel("I_OUT (mA)")
    lower.set_ylabel("change from 1.5 V (ppm)")
    lower.set_xlabel("sink voltage (V)")
    upper.legend(loc="center right", fontsize=9)
    upper.set_title(title)
    figure.text(0.01, 0.01, FOOTER, fontsize=8, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the output bench swept over 0 to 3 V, and its plot")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the wide copy of a run's deck")
    deck.add_argument("run", help="run.sp of one output run")
    deck.add_argument("copy", help="deck to write")
    draw = commands.add_parser("plot", help="plot one output.txt for each corner")
    draw.add_argument("folder", help="folder with one subfolder for each corner, each holding output.txt")
    draw.add_argument("output", help="PNG to write")
    draw.add_argument("--title", default="I_OUT against sink voltage at code 255")
    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            path = Path(args.run)
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
            Path(args.copy).write_text(widen(path.read_text()))
            return 0
        sweeps = {corner: load(Path(args.folder) / corner / "output.txt") for corner in CORNERS}
        plot(sweeps, args.title, args.output)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner, (voltage, current) in sweeps.items():
        print(f"{corner}: {np.interp(1.5, voltage, current) * 1e3:.4f} mA at 1.5 V, "
              f"{np.interp(0.35, voltage, current) * 1e3:.4f} mA at 0.35 V")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
