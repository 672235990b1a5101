#!/usr/bin/env python3
"""Copy of a deck with whole lines replaced"""

import argparse
import sys


def variant(text, replacements):
    """text with each (old, new) line swapped; every old line must occur exactly once."""
    lines = text.split("\n")
    for old, new in replacements:
        hits = [number for number, line in enumerate(lines) if line == old]
        if len(hits) != 1:
            raise ValueError(f"{len(hits)} lines read {old!r}, where one must")
        lines[hits[0]] = new
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--replace", nargs=2, action="append", default=[], metavar=("OLD", "NEW"),
                        help="a whole line of the source and its replacement")
    args = parser.parse_args(argv)
    if not args.replace:
        parser.error("give at least one --replace")
    try:
        with open(args.source) as handle:
            text = handle.read()
        result = variant(text, args.replace)
    except (OSError, ValueError) as error:
        print(f"deck_variant: {args.source}: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(result)
    print(f"deck_variant: wrote {args.target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
