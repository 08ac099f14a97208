import argparse
import sys
import tomllib
from pathlib import Path

from sentrode.results import CORNERS, limit, rows, values

TYPICAL = CORNERS[0][0]


def span(row, found):
    """Least, typical and largest value of a row over the corners, as text; a mismatch row gives its 3 sigma span."""
    numbers = [value for corner, _ in CORNERS for value in found.get((row["name"], corner), [])]
    if not numbers:
        return None
    if row.get("statistic") == "3sigma":
        return f"{min(numbers):.3g}", "", f"{max(numbers):.3g}"
    typical = found.get((row["name"], TYPICAL), [])
    middle = f"{typical[0]:.4g}" if len(typical) == 1 else ""
    return f"{min(numbers):.4g}", middle, f"{max(numbers):.4g}"


def table(title, sources):
    """An RST list-table of every row of each (configuration, values.csv, netlist words) in turn."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 22 10 10 10 10 18 20", "",
             "   * - Row", "     - Min", "     - Typ", "     - Max", "     - Unit", "     - Limit", "     - Netlist"]
    for config, found, netlist in sources:
        for row in rows(config):
            if row.get("name") is None:
                raise ValueError(f"{config}: a row without a name")
            figures = span(row, found)
            if figures is None:
                figures = ("not run", "", "")
            lines += [f"   * - {row['name']}", *(f"     - {figure}" for figure in figures),
                      f"     - {row.get('unit', '')}", f"     - {limit(row)}", f"     - {netlist}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's table of rows, min, typical and max over the corners")
    parser.add_argument("--title", default="Electrical characteristics")
    parser.add_argument("source", nargs="+", metavar="CONFIG=VALUES=NETLIST",
                        help="a configuration, its run's values.csv and the words naming what was simulated")
    args = parser.parse_args(argv)
    try:
        sources = []
        for item in args.source:
            parts = item.split("=", 2)
            if len(parts) != 3 or not all(parts):
                raise ValueError(f"{item!r} is not CONFIG=VALUES=NETLIST")
            sources.append((Path(parts[0]), values(parts[1]), parts[2]))
        print(table(args.title, sources), end="")
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
