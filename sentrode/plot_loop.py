import argparse
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sentrode.table import MeasureError, read

FOOTER = "op-amp, sink array and cascode cell extracted, bias, DAC and bridge from schematics"


def crossover(frequency, magnitude, phase):
    """Unity-gain frequency at the first fall of |T| through 1, and the phase margin there."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies do not rise")
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(falls) == 0:
        raise MeasureError("the loop gain does not fall through 1")

    # linear in frequency, as ngspice's meas interpolates
    index = falls[0]
    share = (magnitude[index] - 1) / (magnitude[index] - magnitude[index + 1])
    unity = frequency[index] + share * (frequency[index + 1] - frequency[index])
    at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    return unity, 180.0 + at_unity


def load(path):
    table = read(path, ["frequency", "tmag", "tphase"])
    if np.any(table["tmag"] <= 0):
        raise MeasureError(f"{path}: a loop gain magnitude is not positive")
    return table


def plot(tables, title, output):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(9, 6), dpi=100)
    for (code, table), color in zip(tables.items(), ("tab:blue", "tab:red")):
        frequency = table["frequency"]
        unity, margin = crossover(frequency, table["tmag"], table["tphase"])
        label = f"code {code}: unity gain at {unity / 1e6:.3g} MHz, phase margin {margin:.1f} deg"
        upper.semilogx(frequency, 20 * np.log10(table["tmag"]), color=color, label=label)
        lower.semilogx(frequency, table["tphase"], color=color)
        upper.plot(unity, 0, "o", color=color)
        lower.plot(unity, margin - 180, "o", color=color)
        lower.annotate("", xy=(unity, margin - 180), xytext=(unity, -180),
                       arrowprops={"arrowstyle": "<->", "color": color})
        for axes in (upper, lower):
            axes.axvline(unity, color=color, linestyle=":", linewidth=1)
    upper.axhline(0, color="black", linewidth=0.8)
    lower.axhline(-180, color="black", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("loop gain phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(loc="lower left", fontsize=9)
    for axes in (upper, lower):
        axes.grid(alpha=0.3, which="both")
    upper.set_title(title)
    figure.text(0.01, 0.01, FOOTER, fontsize=8, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the main loop's gain at two codes from the loop bench's tables")
    parser.add_argument("code1", help="loop_code1.txt of one loop run")
    parser.add_argument("code255", help="loop_code255.txt of the same run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="main loop gain, tt 27 C, VDDH 3.3 V, cathodic phase")
    args = parser.parse_args(argv)
    try:
        tables = {1: load(args.code1), 255: load(args.code255)}
        for code, table in tables.items():
            unity, margin = crossover(table["frequency"], table["tmag"], table["tphase"])
            print(f"code {code}: unity gain at {unity / 1e6:.4g} MHz, phase margin {margin:.2f} deg")
        plot(tables, args.title, args.output)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
