"""Sums the ngspice run times of a sign-off run's folders, bench by bench.

ngspice as built here has no CPU clock (its rusage prints elapsed time only), so each run's time
is its deck's last write to its log's last write. With one thread a run and no more runs than
cores, that elapsed time bounds the run's CPU time from above."""

import argparse
import collections
import pathlib
import sys


def runs(folder):
    """(bench, deck, seconds) for every deck under folder/spec that has a log beside it."""
    found = []
    for deck in sorted(pathlib.Path(folder).glob("spec/*/*/*.sp")):
        log = deck.with_suffix(".log")
        if not log.exists():
            raise ValueError(f"{deck} has no log beside it")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{log} is older than its deck")
        found.append((deck.parent.parent.name, deck, seconds))
    if not found:
        raise ValueError(f"{folder} holds no ngspice run under spec/")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=pathlib.Path, help="signoff's run folders, such as build/signoff/lulvga")
    args = parser.parse_args(argv)
    total = 0.0
    for folder in args.folders:
        try:
            found = runs(folder)
        except (OSError, ValueError) as problem:
            print(f"run_time: {problem}", file=sys.stderr)
            sys.exit(1)
        benches = collections.defaultdict(lambda: [0, 0.0, 0.0])
        for bench, _, seconds in found:
            benches[bench][0] += 1
            benches[bench][1] += seconds
            benches[bench][2] = max(benches[bench][2], seconds)
        print(f"{folder}: ngspice runs, elapsed each, in core-minutes")
        print(f"  {'bench':<20} {'runs':>5} {'minutes':>9} {'longest':>9}")
        for bench, (count, seconds, longest) in sorted(benches.items(), key=lambda item: -item[1][1]):
            print(f"  {bench:<20} {count:>5} {seconds / 60:>9.1f} {longest / 60:>9.1f}")
        subtotal = sum(seconds for _, _, seconds in found)
        print(f"  {'all':<20} {len(found):>5} {subtotal / 60:>9.1f}")
        total += subtotal
    print(f"total: {total / 60:.1f} core-minutes of ngspice runs")


if __name__ == "__main__":
    main()
