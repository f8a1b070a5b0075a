"""Prints the model's slowest code pairs of each corner from make model-records, one 'corner first second' a line."""

import argparse
import pathlib
import sys

import numpy as np

CORNERS = ("typical", "slow_cold", "fast_hot")
CODES = 43


def slowest(path, count):
    """The count slowest ordered pairs of distinct codes, slowest first; an unsettled pair (inf) counts as slowest."""
    times = np.loadtxt(path, delimiter=",", comments="#")
    if times.shape != (CODES, CODES) or np.isnan(times).any():
        raise ValueError(f"{path} does not hold {CODES} by {CODES} settling times")
    pairs = [(times[first, second], first, second) for first in range(CODES) for second in range(CODES)
             if first != second]
    pairs.sort(key=lambda pair: (-pair[0], pair[1], pair[2]))
    return [(first, second) for _, first, second in pairs[:count]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", type=pathlib.Path, help="the --out folder of make model-records")
    parser.add_argument("--count", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        for corner in CORNERS:
            for first, second in slowest(args.records / "spec" / "model_records" / corner / "model_settling.csv",
                                         args.count):
                print(corner, first, second)
    except (OSError, ValueError) as problem:
        print(f"slowest_pairs: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
