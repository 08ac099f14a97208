import argparse
import sys

import numpy as np

from sentrode.table import MeasureError, read, report


def transfer(codes, currents):
    """Currents ordered by code, one for each code from 0 to the highest."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(codes) < 3:
        raise MeasureError("fewer than three codes")
    if not np.allclose(codes, np.round(codes)):
        raise MeasureError("a code is not an integer")
    order = np.argsort(codes, kind="stable")
    codes, currents = codes[order].astype(int), currents[order]
    if not np.array_equal(codes, np.arange(codes[-1] + 1)):
        raise MeasureError("the codes are not each code from 0 once")
    return currents


def inl_dnl(currents):
    """INL and DNL in LSB after the best-fit line's gain and offset are removed."""
    currents = np.asarray(currents, dtype=float)
    codes = np.arange(len(currents))
    gain, offset = np.polyfit(codes, currents, 1)
    if gain <= 0:
        raise MeasureError("the transfer does not rise")
    inl = (currents - (gain * codes + offset)) / gain
    dnl = np.diff(currents) / gain - 1.0
    return inl, dnl


def figures(codes, currents):
    currents = transfer(codes, currents)
    inl, dnl = inl_dnl(currents)
    return {
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "nonmonotonic_steps": float(np.count_nonzero(np.diff(currents) <= 0)),
        "worst_inl_code": float(np.argmax(np.abs(inl))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="INL, DNL and monotonicity of a sink transfer")
    parser.add_argument("table", help="wrdata table with columns code and current")
    args = parser.parse_args(argv)
    try:
        table = read(args.table, ["code", "current"])
        report(figures(table["code"], table["current"]))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
