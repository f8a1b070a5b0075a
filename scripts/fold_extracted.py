"""Fold the parallel fingers of an extracted netlist into one device each."""

import argparse
import collections
import pathlib
import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
SUMMED = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE value with an optional scale letter (1.9p, 0.101m, 28u)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found[1]) * UNITS.get(found[2], 1.0)


def logical_lines(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def fold(text):
    """The netlist with every group of MOS fingers of the same model, size, gate, bulk and channel
    nets (either way round) folded into one device with m = the group's count. Junction areas and
    perimeters are the group's mean, so their totals stay as extracted.
    Returns (netlist, fingers read, devices written)."""
    out, groups, order = [], {}, []
    fingers = 0
    for line in logical_lines(text):
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) >= 6 and MOS.match(words[5])):
            out.append(line)
            continue
        fingers += 1
        name, drain, gate, source, bulk, model = words[:6]
        parameters = {}
        for word in words[6:]:
            key, separator, value = word.partition("=")
            if not separator or key in parameters:
                raise ValueError(f"device {name}: cannot read {word!r}")
            parameters[key.lower()] = value
        if any(key not in parameters for key in (*SUMMED, "w", "l")):
            raise ValueError(f"device {name} lacks one of w, l, as, ad, ps, pd")
        if any(key in parameters for key in ("m", "ng", "nf")):
            raise ValueError(f"device {name} has m, ng or nf, which this fold does not handle")
        # PSP scales with the finger's width and counts nf fingers' edges apart from m copies,
        # so only fingers of one width fold, into m copies of the mean finger
        fixed = tuple(sorted((key, value) for key, value in parameters.items() if key not in SUMMED))
        key = (model, gate, bulk, frozenset((drain, source)), fixed)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                           "sums": collections.Counter(), "fixed": fixed}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["fingers"] += 1
        flipped = drain != group["drain"]
        for item in SUMMED:
            group["sums"][SWAPPED.get(item, item) if flipped else item] += number(parameters[item])

    lines = []
    for line in out:
        if isinstance(line, str):
            lines.append(line)
            continue
        group = groups[line]
        model, gate, bulk = line[0], line[1], line[2]
        fixed = dict(group["fixed"])
        count = group["fingers"]
        junctions = " ".join(f"{item}={group['sums'][item] / count:.6g}" for item in SUMMED)
        rest = " ".join(f"{key}={value}" for key, value in fixed.items())
        lines.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                     f"{rest} m={count} {junctions}".rstrip())
    return "\n".join(lines), fingers, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path, help="extracted netlist, one device per finger")
    parser.add_argument("--output", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    try:
        text, fingers, devices = fold(args.netlist.read_text())
    except (OSError, ValueError) as problem:
        print(f"fold_extracted: {problem}", file=sys.stderr)
        sys.exit(1)
    if fingers == 0:
        print(f"fold_extracted: {args.netlist} holds no MOS device", file=sys.stderr)
        sys.exit(1)
    header = (f"* written by scripts/fold_extracted.py from {args.netlist}: {fingers} MOS fingers folded into "
              f"{devices} devices, every other element as extracted\n")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(header + text)
    print(f"{args.output}: {fingers} MOS fingers folded into {devices} devices")


if __name__ == "__main__":
    main()
