#!/usr/bin/env python3
"""Print signoff/pending rows for the misses that playback benches printed.

usage: tools/pending_rows.py DATE BENCH=LOG [BENCH=LOG ...]

Each LOG is the command.log of a playback bench under build/signoff/; each miss line names the rows that
its claim rests on, and every row gets the worst error of the claims that name it.
"""
import re
import sys


def rows_of(line):
    found = re.search(r"\[rows ([^\]]*)\]", line)
    return found.group(1).split() if found else []


def main(arguments):
    if len(arguments) < 2 or any("=" not in argument for argument in arguments[1:]):
        sys.exit(__doc__)
    date = arguments[0]
    worst = {}
    for argument in arguments[1:]:
        bench, path = argument.split("=", 1)
        with open(path) as log:
            lines = [line.rstrip("\n") for line in log if line.startswith("miss: ")]
        for line in lines:
            source = "signoff sim {}, {}".format(bench, date)
            width = re.search(r"error ([0-9.]+) of the bound$", line)
            bf = re.search(r"error ([0-9.]+)%$", line)
            keys = rows_of(line)
            if keys and width:
                reason = "missed by {} of the width bound one third into a cell of this row".format(width.group(1))
                if len(keys) == 1:
                    reason = "missed by {} of the width bound replayed at its own charge".format(width.group(1))
                value = float(width.group(1))
            elif keys and bf:
                reason = "missed by {}% of bf".format(bf.group(1))
                value = float(bf.group(1))
            elif width:
                # a critical-charge point: the whole case is left out
                keys = [line[len("miss: "):].split(" at ")[0]]
                reason = "missed by {} of the critical-charge bound one third into a load interval".format(width.group(1))
                value = float(width.group(1))
            else:
                sys.exit("{}: a miss line that this script cannot read: {}".format(path, line))
            for key in keys:
                if key not in worst or value > worst[key][0]:
                    worst[key] = (value, "{} ({})".format(reason, source))
    for key in sorted(worst):
        print("feqcrit-set:{}  {}".format(key, worst[key][1]))


if __name__ == "__main__":
    main(sys.argv[1:])
