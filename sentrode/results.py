import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = (
    ("tt_27C_3v3", "tt 27 C, VDDH 3.3 V"),
    ("ss_m20C_3v0", "ss -20 C, VDDH 3.0 V"),
    ("ff_85C_3v6", "ff 85 C, VDDH 3.6 V"),
)


def rows(config):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    found = []
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        found.extend(rows(Path(name) if Path(name).is_file() else config.parent.parent / name))
    found.extend(data.get("spec", []))
    return found


def values(path):
    """{(row, corner): [values]} from a run's values.csv; samples and supply points fall under their corner."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for line in reader:
            corner = next((name for name, _ in CORNERS if line["where"].startswith(name)), None)
            if corner is None:
                raise ValueError(f"{path}: unknown corner in {line['where']!r}")
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: unreadable value {line['value']!r} of {line['row']}") from None
            found.setdefault((line["row"], corner), []).append(value)
    if not found:
        raise ValueError(f"{path}: no values")
    return found


def worst(row, numbers):
    """The value a row is judged on: the largest against a max, the least against a min.

    signoff writes a 3sigma row as its two ends already, so those are shown as a span."""
    if row.get("statistic") == "3sigma":
        return f"{min(numbers):.3g} to {max(numbers):.3g}"
    pick = min if "min" in row and "max" not in row else max
    return f"{pick(numbers):.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts)
    if row.get("statistic") == "3sigma":
        text = f"3 sigma within {row['min']:g} and {row['max']:g}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def table(spec_rows, found):
    header = "| row | unit | limit | " + " | ".join(title for _, title in CORNERS) + " |"
    out = [header, "|" + "---|" * (3 + len(CORNERS))]
    notes = []
    for row in spec_rows:
        cells = []
        for corner, _ in CORNERS:
            numbers = found.get((row["name"], corner))
            cells.append(worst(row, numbers) if numbers else "")
        if not any(cells):
            cells = ["not run"] + [""] * (len(CORNERS) - 1)
        unit = row.get("unit", "")
        out.append(f"| {row['name']} | {unit} | {limit(row)} | " + " | ".join(cells) + " |")
        about = re.sub(r"\s+", " ", row.get("about", "")).strip()
        extra = []
        if row.get("at", {}).get("vdd") is not None:
            extra.append(f"at VDDH {row['at']['vdd']:g} V at every corner")
        if row.get("samples"):
            extra.append(f"over {row['samples']} fixed-seed mismatch samples")
        notes.append(f"- {row['name']}: {about}" + (f" ({', '.join(extra)})" if extra else "") + ".")
    return "\n".join(out) + "\n\n" + "\n".join(notes) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="results table of one signoff run, in Markdown")
    parser.add_argument("config", help="signoff configuration, such as signoff/sentrode.toml")
    parser.add_argument("values", help="values.csv of the run")
    args = parser.parse_args(argv)
    try:
        print(table(rows(args.config), values(args.values)), end="")
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
