import argparse
import re
import sys
from pathlib import Path

from sentrode.table import MeasureError

INCLUDE = re.compile(r"(?im)^(\.inc\w*\s+)(['\"]?)([^'\"\s/][^'\"\s]*)\2")
TIE = re.compile(r"(?m)^(?:\* trim pins at code 0, each through 1 kOhm\n)?vtrim trim_source 0 0\n(?:rtrim([0-5]) trim_source trim\1 1k\n){6}")


def tied(text, code):
    """A bench deck with its TRIM pins, tied to 0 V through 1 kOhm each, moved to one trim code."""
    if not -32 <= code <= 31:
        raise MeasureError(f"trim code {code} is outside -32 to 31")
    found = TIE.findall(text)
    block = TIE.search(text)
    if block is None or len(found) != 1:
        raise MeasureError("the deck does not tie TRIM0 to TRIM5 to 0 V through 1 kOhm once")
    lines = [f"* trim pins at code {code}, each through 1 kOhm", "vtrim trim_source 0 0", "vtrim_high trim_high 0 {vddl}"]
    lines += [f"rtrim{bit} {'trim_high' if (code & 63) >> bit & 1 else 'trim_source'} trim{bit} 1k" for bit in range(6)]
    return text[:block.start()] + "\n".join(lines) + "\n" + text[block.end():]


def anchored(text, folder):
    """Relative includes of a deck made absolute, so that the deck can be written elsewhere."""
    return INCLUDE.sub(lambda match: f"{match[1]}{match[2]}{(Path(folder) / match[3]).resolve()}{match[2]}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a bench deck with its TRIM pins at another code")
    parser.add_argument("deck")
    parser.add_argument("code", type=int)
    args = parser.parse_args(argv)
    try:
        path = Path(args.deck)
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        sys.stdout.write(anchored(tied(path.read_text(), args.code), path.parent))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
