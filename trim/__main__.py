"""python3 -m trim CODE_AT_0MV CODE_AT_300MV: print the slope and start trim words."""

import sys

from . import TrimError, solve


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m trim CODE_AT_0MV CODE_AT_300MV", file=sys.stderr)
        return 2
    try:
        words = solve([(0, arguments[0]), (300, arguments[1])])
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"ts = {words.ts}\nto = {words.to}")
    return 0


sys.exit(main(sys.argv[1:]))
