"""Sets two sign-off runs side by side: every figure that each run folder's log prints.

Tolerances, by the figure's unit as its name ends: settling times (_us) within 1 % or 20 ns,
whichever is wider; DC voltages (_mv, _v) within 0.1 mV; decibels (_db, _dbc) within 0.1 dB;
every other named figure (_mhz, _khz, _deg, _nv, _mw, _pct, _ns) within 1 %. Raw measures
whose names carry no unit are the named figures' inputs and are listed, not judged. Mismatch
samples draw other devices in each run, so for them each run's worst and spread stand side by
side instead of sample against sample."""

import argparse
import collections
import math
import pathlib
import re
import statistics
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LOGS = ("run.log", "command.log")


def tolerance(name, old):
    """(allowed difference, rule) for a figure, or None for a raw measure."""
    if name.endswith("_us"):
        return max(0.01 * abs(old), 0.02), "1 % or 20 ns"
    if name.endswith("_mv"):
        return 0.1, "0.1 mV"
    if name.endswith("_v"):
        return 1e-4, "0.1 mV"
    if name.endswith(("_db", "_dbc")):
        return 0.1, "0.1 dB"
    if name.endswith(("_mhz", "_khz", "_deg", "_nv", "_mw", "_pct", "_ns")):
        return 0.01 * abs(old), "1 %"
    return None


def figures(folder):
    """{(bench, run): {name: value}} from every run folder's log under folder/spec."""
    found = {}
    for log in sorted(pathlib.Path(folder).glob("spec/*/*/*.log")):
        if log.name not in LOGS:
            continue
        values = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[match[1]] = float(match[2])
        found[(log.parent.parent.name, log.parent.name)] = values
    if not found:
        raise ValueError(f"{folder} holds no run log under spec/")
    return found


def sample_key(run):
    """The corner of a mismatch sample's run folder, or None."""
    match = re.fullmatch(r"(.+)_sample_\d+", run)
    return match[1] if match else None


def compare(old, new):
    lines, judged, outside, raw = [], 0, [], 0
    missing = sorted(set(old) ^ set(new))
    samples = collections.defaultdict(lambda: ([], []))
    for key in sorted(set(old) & set(new)):
        bench, run = key
        corner = sample_key(run)
        for name in sorted(set(old[key]) | set(new[key])):
            if name not in old[key] or name not in new[key]:
                missing.append((bench, run, name))
                continue
            before, after = old[key][name], new[key][name]
            if corner:
                samples[(bench, corner, name)][0].append(before)
                samples[(bench, corner, name)][1].append(after)
                continue
            rule = tolerance(name, before)
            if rule is None:
                raw += 1
                lines.append(f"{bench:<16} {run:<40} {name:<24} {before:>12.6g} {after:>12.6g}   raw")
                continue
            allowed, text = rule
            judged += 1
            verdict = "ok" if abs(after - before) <= allowed else "OUTSIDE"
            if verdict != "ok":
                outside.append((bench, run, name, before, after, text))
            lines.append(f"{bench:<16} {run:<40} {name:<24} {before:>12.6g} {after:>12.6g}   {verdict} ({text})")
    spread_lines = []
    for (bench, corner, name), (before, after) in sorted(samples.items()):
        if tolerance(name, 0.0) is None:
            continue
        worst = [max(values, key=abs) for values in (before, after)]
        spread = [statistics.pstdev(values) if len(values) > 1 else math.nan for values in (before, after)]
        spread_lines.append(f"{bench:<16} {corner:<12} {name:<24} {len(before):>3} samples  worst {worst[0]:>10.5g} "
                            f"{worst[1]:>10.5g}  spread (sd) {spread[0]:>9.4g} {spread[1]:>9.4g}")
    return lines, spread_lines, judged, outside, raw, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("old", type=pathlib.Path, help="the old run's folder, such as build/signoff/lulvga")
    parser.add_argument("new", type=pathlib.Path)
    parser.add_argument("--old-name", required=True, help="the old run, as the record names it")
    parser.add_argument("--new-name", required=True)
    args = parser.parse_args(argv)
    try:
        lines, spread_lines, judged, outside, raw, missing = compare(figures(args.old), figures(args.new))
    except (OSError, ValueError) as problem:
        print(f"compare_runs: {problem}", file=sys.stderr)
        sys.exit(1)
    print(f"# written by scripts/compare_runs.py: old = {args.old_name}; new = {args.new_name}")
    print(f"# {judged} figures judged, {len(outside)} outside their tolerance, {raw} raw measures listed;"
          f" {len(missing)} figures or run folders in one run only")
    for item in outside:
        print("# outside: " + " ".join(str(part) for part in item))
    for item in missing:
        print("# in one run only: " + " ".join(str(part) for part in item))
    print("# bench, run, figure, old, new, verdict")
    print("\n".join(lines))
    print("# mismatch samples: each run's worst (largest magnitude) and standard deviation over its samples")
    print("\n".join(spread_lines))


if __name__ == "__main__":
    main()
