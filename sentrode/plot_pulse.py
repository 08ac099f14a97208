import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sentrode.table import MeasureError, read

FOOTER = "op-amp, sink array and cascode cell extracted, other blocks from schematics, sequencer in Icarus"


def plot(table, title, output):
    time = table["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(9, 6), dpi=100)
    upper.plot(time, table["current"] * 1e3, color="tab:blue")
    upper.set_ylabel("electrode current (mA)")
    upper.grid(alpha=0.3)
    upper.set_title(title)
    lower.plot(time, table["e_act"], label="E_ACT")
    lower.plot(time, table["e_ret"], label="E_RET")
    lower.set_ylabel("pin voltage (V)")
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper right")
    lower.grid(alpha=0.3)
    figure.text(0.01, 0.01, FOOTER, fontsize=8, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the electrode current and pin voltages of a pulse run")
    parser.add_argument("folder", help="folder holding one pulse run's pulse.txt, searched below")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="code 100 pulse, tt 27 C, VDDH 3.0 V")
    args = parser.parse_args(argv)
    found = sorted(Path(args.folder).rglob("pulse.txt"))
    if len(found) != 1:
        print(f"error: {len(found)} pulse tables under {args.folder}, one expected", file=sys.stderr)
        return 1
    try:
        plot(read(found[0], ["time", "current", "e_act", "e_ret"]), args.title, args.output)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output} from {found[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
