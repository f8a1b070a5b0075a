"""Makes the datasheet's plots in doc/ from the benches' run folders, and prints each plot's caption data."""

import argparse
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib import ticker

from lulvga import decode, wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIM = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "lulvga.limits.toml"

CODES = 43
SIZE = (8, 5)
DPI = 100
CORNER_COLOURS = {"typical": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}
CORNER_STYLES = {"typical": "-", "slow_cold": "--", "fast_hot": ":"}
CODE_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:purple", "tab:brown")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# ngspice's print writes a page header of these lines above the table
PRINT_HEADER = re.compile(r"-+|Index\s+gain|Constant values|constants\b.*")


class DataError(ValueError):
    pass


# readers

def text_of(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise DataError(f"{where}: {word!r} is not a number") from None
    if not np.isfinite(value):
        raise DataError(f"{where}: {word!r} is not a finite number")
    return value


def spice_number(word):
    """A SPICE number such as 5m or 42.0, as a float rounded to 12 decimals for use as a key."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", word.lower())
    if not match:
        raise DataError(f"{word!r} is not a SPICE number")
    return round(float(match[1]) * SCALE[match[2]], 12)


def printed(path, names):
    """The figures that a run printed as 'name = number', each exactly once."""
    text = text_of(path)
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise DataError(f"{path}: printed {name} {len(found)} times instead of once")
        figures[name] = number(found[0], f"{path}: {name}")
    return figures


def gain_table(path):
    """The 43 gains in dB of the gain_steps bench's gain_steps.txt, codes 0 to 42."""
    gains = {}
    for line_number, line in enumerate(text_of(path).splitlines(), 1):
        where = f"{path}, line {line_number}"
        words = line.split()
        if not words or PRINT_HEADER.fullmatch(line.strip()):
            continue
        if len(words) != 2 or not words[0].isdigit():
            raise DataError(f"{where}: {line.strip()!r} is not an index and a gain")
        index = int(words[0])
        if index in gains:
            raise DataError(f"{where}: index {index} appears twice")
        gains[index] = number(words[1], where)
    if sorted(gains) != list(range(CODES)):
        raise DataError(f"{path}: holds {len(gains)} gains instead of one for every code 0 to {CODES - 1}")
    return np.array([gains[code] for code in range(CODES)])


def response_table(path, low=100.0, high=1e9):
    """Frequency in Hz and gain in dB from the channel_ac bench's channel_ac.dat."""
    frequency, gain = single_vector(path, "the gain alone")
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise DataError(f"{path}: spans {frequency[0]:g} to {frequency[-1]:g} Hz instead of {low:g} to {high:g} Hz")
    return frequency, gain


def single_vector(path, what):
    """Scale and values of a wrdata file that must hold one vector."""
    text_of(path)
    try:
        scale, values = wrdata.read(path)
    except ValueError as problem:
        raise DataError(str(problem)) from None
    if values.shape[1] != 1:
        raise DataError(f"{path}: holds {values.shape[1]} vectors instead of {what}")
    return scale, values[:, 0]


def step_parameters(path):
    """First and second code, step time in s and input offset in V of one settling run's deck."""
    found = re.findall(r"(?m)^\.param (first=.*)$", text_of(path))
    if len(found) != 1:
        raise DataError(f"{path}: holds {len(found)} step parameter lines instead of one")
    pairs = dict(pair.split("=", 1) for pair in found[0].split() if "=" in pair)
    if not {"first", "second", "step", "offset"} <= pairs.keys():
        raise DataError(f"{path}: the step parameters lack first, second, step or offset")
    first, second, step, offset = (number(pairs[key], path) for key in ("first", "second", "step", "offset"))
    if first != int(first) or second != int(second):
        raise DataError(f"{path}: codes {first:g} and {second:g} are not whole numbers")
    return int(first), int(second), step, offset


def supply(folder):
    """The supply in V of one run folder, from the vdd parameter of its header.spice."""
    path = pathlib.Path(folder) / "header.spice"
    found = re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$", text_of(path))
    if len(found) != 1:
        raise DataError(f"{path}: holds {len(found)} vdd parameters instead of one")
    try:
        vdd = spice_number(found[0])
    except DataError as problem:
        raise DataError(f"{path}: {problem}") from None
    if not vdd > 0:
        raise DataError(f"{path}: vdd is {vdd:g} V")
    return vdd


def control_lines(path, time, vdd):
    """The four loop lines in V of one step's control file, which must share the output's time scale
    and sit at a logic level except next to a crossing of vdd/2."""
    text_of(path)
    try:
        scale, values = wrdata.read(path)
    except ValueError as problem:
        raise DataError(str(problem)) from None
    if values.shape[1] != len(decode.LOOP_LINES):
        raise DataError(f"{path}: holds {values.shape[1]} vectors instead of the loop lines {', '.join(decode.LOOP_LINES)}")
    if len(scale) != len(time) or np.any(np.abs(scale - time) > 1e-12):
        raise DataError(f"{path}: runs from {scale[0]:g} to {scale[-1]:g} s in {len(scale)} points, "
                        f"the output from {time[0]:g} to {time[-1]:g} s in {len(time)} points")
    lines = {}
    for name, line in zip(decode.LOOP_LINES, values.T):
        if line.min() < -0.1 * vdd or line.max() > 1.1 * vdd:
            raise DataError(f"{path}: {name} spans {line.min():.3f} to {line.max():.3f} V, "
                            f"beyond the rails of {vdd:g} V")
        high = line > vdd / 2
        crossings = np.flatnonzero(high[1:] != high[:-1])
        between = np.abs(line - vdd / 2) < 0.3 * vdd
        between[crossings] = between[crossings + 1] = False
        if np.any(between):
            index = np.flatnonzero(between)[0]
            raise DataError(f"{path}: {name} is at {line[index]:.3f} V at {scale[index]:g} s, between the logic levels")
        lines[name] = line
    return lines


def switch_moments(time, line, vdd):
    """Each crossing of vdd/2 by one line: its time, interpolated, and whether the line rises."""
    high = line > vdd / 2
    moments = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        fraction = (vdd / 2 - line[index]) / (line[index + 1] - line[index])
        moments.append((time[index] + fraction * (time[index + 1] - time[index]), bool(high[index + 1])))
    return moments


def high_spans(moments, high, start, stop):
    """The spans from start to stop in which a line is high, from its level at start and its moments."""
    spans, rise = [], start if high else None
    for moment, rises in moments:
        if rises:
            rise = moment
        else:
            spans.append((rise, moment))
            rise = None
    if rise is not None:
        spans.append((rise, stop))
    return spans


def settling_run(folder):
    """Both steps of one settling run: codes, step time, output trace, loop lines and figures from command.log."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder} is missing")
    vdd = supply(folder)
    steps = {}
    for name in ("up", "down"):
        first, second, start, offset = step_parameters(folder / f"{name}.sp")
        path = folder / f"{name}.dat"
        time, output = single_vector(path, "the output alone")
        if not time[0] < start < time[-1]:
            raise DataError(f"{path}: runs from {time[0]:g} to {time[-1]:g} s and misses the step at {start:g} s")
        lines = control_lines(folder / f"{name}_control.dat", time, vdd)
        moments = {line: switch_moments(time, values, vdd) for line, values in lines.items()}
        spans = {line: high_spans(moments[line], values[0] > vdd / 2, time[0], time[-1])
                 for line, values in lines.items()}
        steps[name] = dict(first=first, second=second, start=start, offset=offset, time=time, output=output,
                           vdd=vdd, lines=lines, moments=moments, spans=spans)

    up, down = steps["up"], steps["down"]
    if (up["first"], up["second"], up["offset"]) != (down["second"], down["first"], down["offset"]):
        raise DataError(f"{folder}: the down step does not undo the up step at the same input offset")

    names = [f"op_code{up['first']}_mv", f"op_code{up['second']}_mv", "settle_up_us", "settle_down_us"]
    figures = printed(folder / "command.log", names)
    for name, step in steps.items():
        step["before_mv"] = figures[f"op_code{step['first']}_mv"]
        step["target_mv"] = figures[f"op_code{step['second']}_mv"]
        step["settle_us"] = figures[f"settle_{name}_us"]
    return steps


def point_folders(parent, corner, names):
    """Run folders named CORNER_NAME_VALUE... under parent, keyed by their values."""
    parent = pathlib.Path(parent)
    if not parent.is_dir():
        raise DataError(f"{parent} is missing")
    pattern = re.compile(re.escape(corner) + "".join(rf"_{name}_([^_]+)" for name in names))
    folders = {}
    for folder in sorted(parent.iterdir()):
        match = pattern.fullmatch(folder.name)
        if match and folder.is_dir():
            key = tuple(spice_number(word) for word in match.groups())
            if key in folders:
                raise DataError(f"{folders[key]} and {folder} are runs of the same point")
            folders[key] = folder
    return folders


def pick(folders, key, parent, description):
    try:
        return folders[tuple(round(value, 12) for value in key)]
    except KeyError:
        raise DataError(f"{parent} holds no run for {description}") from None


def offset_loop_view(folders):
    """How the runs simulated the offset loop, from the cells.spice of each run folder."""
    views = set()
    for folder in folders:
        path = pathlib.Path(folder) / "cells.spice"
        text = text_of(path)
        if re.search(r"(?m)^\* offset_loop, extracted", text):
            views.add("schematic, offset loop extracted")
        elif re.search(r"(?m)^\.subckt offset_loop\s", text):
            views.add("schematic, offset loop schematic")
        else:
            raise DataError(f"{path} holds no offset_loop")
    if len(views) != 1:
        raise DataError("the runs mix the offset loop's schematic and its extracted layout")
    return views.pop()


def specification_range(path, row):
    """Minimum and maximum of one row of the specification's limits."""
    try:
        rows = tomllib.loads(text_of(path)).get("spec", [])
    except tomllib.TOMLDecodeError as problem:
        raise DataError(f"{path}: {problem}") from None
    found = [entry for entry in rows if entry.get("name") == row]
    if len(found) != 1 or not {"min", "max"} <= found[0].keys():
        raise DataError(f"{path}: no row {row} with a min and a max")
    return found[0]["min"], found[0]["max"]


# figures

def relative(path):
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def new_figure(**options):
    return plt.subplots(figsize=SIZE, dpi=DPI, **options)


def save(figure, output, footnote):
    figure.text(0.01, 0.01, f"{footnote}. Made by scripts/plot_datasheet.py.", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def plot_gain(args):
    folder = pathlib.Path(args.run)
    gains = gain_table(folder / "gain_steps.txt")
    errors = np.diff(gains) - 1
    view = offset_loop_view([folder])
    corner = folder.name

    figure, (top, bottom) = new_figure(nrows=2, sharex=True, gridspec_kw={"height_ratios": (2, 1)})
    codes = np.arange(CODES)
    top.plot(codes, gains, "o-", markersize=3, label="gain at 1 MHz")
    top.plot(codes, codes, ":", color="0.5", label="ideal, 1 dB a code")
    top.set_ylabel("gain (dB)")
    top.legend(loc="upper left")
    top.grid(alpha=0.3)
    top.set_title(f"Channel gain against code\n{view}, {corner}")

    bottom.bar(codes[:-1] + 0.5, errors, width=0.7, color="tab:orange", label="gain(code+1) - gain(code) - 1 dB")
    bottom.axhline(0, color="0.3", linewidth=0.8)
    bottom.set_xlabel("gain code")
    bottom.set_ylabel("step error (dB)")
    bottom.set_xlim(-1, CODES)
    bottom.legend(loc="lower right", fontsize=8)
    bottom.grid(alpha=0.3)
    save(figure, args.output, f"gain_steps bench, {corner}, run folder {relative(folder)}")

    print(f"{relative(args.output)}: gain_steps bench, {view}, {corner}, {relative(folder)}")
    print(f"  gain at codes 0, 21, 42: {gains[0]:.2f}, {gains[21]:.2f}, {gains[42]:.2f} dB")
    print(f"  step error: {errors.min():+.3f} dB (code {errors.argmin()} to {errors.argmin() + 1}) "
          f"to {errors.max():+.3f} dB (code {errors.argmax()} to {errors.argmax() + 1})")


def folder_names(folders):
    """Run folders as PARENT/{A,B} where they share a parent."""
    folders = [relative(folder) for folder in folders]
    parents = {folder.parent for folder in folders}
    if len(folders) > 1 and len(parents) == 1:
        return f"{parents.pop()}/{{{','.join(folder.name for folder in folders)}}}"
    return ", ".join(str(folder) for folder in folders)


def plot_response(args):
    parent = pathlib.Path(args.runs)
    runs = {}
    for corner in args.corners:
        folders = point_folders(parent, corner, ["code"])
        for code in args.codes:
            runs[code, corner] = pick(folders, (code,), parent, f"code {code} at {corner}")
    view = offset_loop_view(runs.values())
    corners = ", ".join(args.corners)

    figure, axes = new_figure()
    print(f"{relative(args.output)}: channel_ac bench, {view}, {corners}, {relative(parent)}")
    for (code, corner), folder in sorted(runs.items(), key=lambda item: args.codes.index(item[0][0])):
        frequency, gain = response_table(folder / "channel_ac.dat")
        figures = printed(folder / "run.log", ["passband_db", "hpf_khz", "bw_mhz"])
        label = (f"code {code}, {corner}: {figures['passband_db']:.1f} dB, "
                 f"{figures['hpf_khz']:.2f} kHz to {figures['bw_mhz']:.1f} MHz")
        colour = CODE_COLOURS[args.codes.index(code) % len(CODE_COLOURS)]
        axes.semilogx(frequency, gain, CORNER_STYLES.get(corner, "-."), color=colour, label=label)
        print(f"  code {code}, {corner}: passband {figures['passband_db']:.2f} dB at 1 MHz, "
              f"-3 dB from {figures['hpf_khz']:.2f} kHz to {figures['bw_mhz']:.1f} MHz")

    axes.set_xlim(100, 1e9)
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -40))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(which="both", alpha=0.3)
    axes.legend(title="code, corner: passband, -3 dB band", loc="lower center", fontsize=7, title_fontsize=7)
    axes.set_title(f"Channel response\n{view}, {corners}")
    pattern = args.corners[0] if len(args.corners) == 1 else f"{{{','.join(args.corners)}}}"
    save(figure, args.output, f"channel_ac bench, run folders {relative(parent)}/{pattern}_code_*")


def same_steps(runs):
    """Fails unless every corner's run steps between the same codes at the same input offset."""
    (reference, steps), *others = runs.items()
    for folder, other in others:
        for name, step in other.items():
            if any(step[key] != steps[name][key] for key in ("first", "second", "offset")):
                raise DataError(f"{folder}: the {name} step is not that of {reference}")


def plot_settling(args):
    folders = [pathlib.Path(run) for run in args.run]
    runs = {folder: settling_run(folder) for folder in folders}
    same_steps(runs)
    view = offset_loop_view(folders)
    corners = [folder.name for folder in folders]
    if len(set(corners)) != len(corners):
        raise DataError(f"the run folders {folder_names(folders)} do not name one corner each")

    figure, axes = new_figure(nrows=3, ncols=2, sharex=True, gridspec_kw={"height_ratios": (1.1, 1, 1.8)})
    print(f"{relative(args.output)}: settling bench, {view}, {', '.join(corners)}, {folder_names(folders)}")
    for column, name in enumerate(("up", "down")):
        strip, whole, zoom = axes[:, column]
        reference = runs[folders[0]][name]
        title = f"code {reference['first']} to {reference['second']}"
        targets = []
        for corner, steps in zip(corners, runs.values()):
            step = steps[name]
            after = (step["time"] - step["start"]) * 1e6
            shown = after >= -args.before
            output = step["output"] * 1e3
            target = step["target_mv"]
            targets.append(target)
            colour, style = CORNER_COLOURS.get(corner), CORNER_STYLES.get(corner, "-.")

            # loop lines, top to bottom
            for row, line in enumerate(decode.LOOP_LINES):
                level = 1.5 * (len(decode.LOOP_LINES) - 1 - row)
                strip.plot(after[shown], level + step["lines"][line][shown] / step["vdd"], style, color=colour,
                           linewidth=1)
            # switch moments, through the whole column
            for moment in sorted({time for moments in step["moments"].values() for time, rises in moments}):
                moment = (moment - step["start"]) * 1e6
                if moment >= -args.before:
                    for axis in (strip, whole, zoom):
                        axis.axvline(moment, color="0.55", linewidth=0.6, linestyle=":")

            whole.plot(after[shown], output[shown], style, color=colour, linewidth=1)
            zoom.axhspan(target - args.band, target + args.band, color=colour, alpha=0.1)
            zoom.axhline(target, color=colour, linewidth=0.6)
            zoom.plot(after[shown], output[shown], style, color=colour, linewidth=1,
                      label=f"{corner}, settled at {step['settle_us']:.2f} us")
            zoom.axvline(step["settle_us"], color=colour, linestyle="-.", linewidth=1.2)

            peak = np.argmax(np.abs(output - target) * (after > 0))
            print(f"  {corner}, {title}: {step['before_mv']:.2f} mV before, {target:.2f} mV after, "
                  f"peak {output[peak]:.0f} mV at {after[peak]:.2f} us, settled to ±{args.band:g} mV "
                  f"in {step['settle_us']:.2f} us")
            spans = []
            for line in decode.LOOP_LINES:
                times = [f"{(rise - step['start']) * 1e6:.2f} to {(fall - step['start']) * 1e6:.2f}"
                         for rise, fall in step["spans"][line]]
                spans.append(f"{line} {', '.join(times) or 'never'}")
            print(f"    high (us after the step): {'; '.join(spans)}")

        strip.set_title(title, fontsize=10)
        strip.set_yticks([1.5 * (len(decode.LOOP_LINES) - 1 - row) + 0.5 for row in range(len(decode.LOOP_LINES))],
                         decode.LOOP_LINES if column == 0 else [], fontsize=7)
        strip.set_ylim(-0.3, 1.5 * len(decode.LOOP_LINES) - 0.2)
        strip.grid(axis="x", alpha=0.3)
        whole.grid(alpha=0.3)
        zoom.set_ylim(min(targets) - 4 * args.band, max(targets) + 4 * args.band)
        zoom.set_xlabel("time after the step (us)")
        zoom.legend(title=f"output, ±{args.band:g} mV about each corner's target", loc="upper right",
                    fontsize=7, title_fontsize=7)
        zoom.grid(alpha=0.3)

    axes[1, 0].set_ylabel("output (mV)")
    axes[2, 0].set_ylabel("output (mV)")
    axes[2, 0].set_xlim(-args.before, None)
    up = runs[folders[0]]["up"]
    figure.suptitle(f"Output offset after a {abs(up['second'] - up['first'])} dB gain step, "
                    f"{up['offset'] * 1e3:g} mV input offset, and the loop lines (switch moments dotted)\n"
                    f"{view}, {', '.join(corners)}", fontsize=10)
    save(figure, args.output, f"settling bench, run folders {folder_names(folders)}")


def tracking_offsets(points, codes, span, parent):
    """The input offsets in mV of the runs at codes, with zero and both ends of span, which they must hold."""
    offsets = {round(vos * 1e3, 9) for folders in points.values() for code, vos in folders if code in codes}
    outside = sorted(offset for offset in offsets if not span[0] <= offset <= span[1])
    if outside:
        raise DataError(f"{parent}: runs at {', '.join(f'{offset:g}' for offset in outside)} mV, "
                        f"outside the plotted {span[0]:g} to {span[1]:g} mV")
    return sorted(offsets | {0.0, *span})


def plot_tracking(args):
    parent = pathlib.Path(args.runs)
    low, high = specification_range(args.limits, "highpass_corner")
    corners = args.corners
    points = {corner: point_folders(parent, corner, ["code", "vos"]) for corner in corners}
    offsets = tracking_offsets(points, args.codes, args.span, parent)
    table, folders = {}, []
    for corner in corners:
        for code in args.codes:
            row = {}
            # from zero outward, so that a missing set names its first missing point
            for offset in sorted(offsets, key=lambda offset: (abs(offset), offset)):
                folder = pick(points[corner], (code, offset * 1e-3), parent, f"code {code}, {offset:g} mV at {corner}")
                folders.append(folder)
                row[offset] = printed(folder / "run.log", ["hpf_khz"])["hpf_khz"]
            table[corner, code] = np.array([row[offset] for offset in offsets])
    view = offset_loop_view(folders)

    figure, axes = new_figure()
    axes.axhspan(low, high, color="tab:green", alpha=0.1, label=f"specification's range, {low:g} to {high:g} kHz")
    for (corner, code), corners_khz in table.items():
        axes.semilogy(offsets, corners_khz, "o-" if code == max(args.codes) else "s--", markersize=4,
                      color=CORNER_COLOURS.get(corner), label=f"{corner}, code {code}")
    axes.set_xlabel("differential input offset (mV)")
    axes.set_ylabel("high-pass corner (kHz)")
    axes.set_xticks(offsets)
    axes.set_xlim(args.span[0] - 1, args.span[1] + 1)
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    axes.grid(which="both", alpha=0.3)
    axes.legend(loc="upper center", fontsize=8, ncol=2)
    axes.set_title(f"High-pass corner against input offset\n{view}, {', '.join(corners)}")
    save(figure, args.output, f"tracking_range records (make tracking-range), run folders {relative(parent)}")

    print(f"{relative(args.output)}: tracking_range records, {view}, {', '.join(corners)}, {relative(parent)}")
    for (corner, code), corners_khz in table.items():
        values = ", ".join(f"{offset:g} mV {value:.2f}" for offset, value in zip(offsets, corners_khz))
        print(f"  {corner}, code {code}: {values} kHz")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)

    gain = commands.add_parser("gain", help="gain at 1 MHz and step error against code")
    gain.add_argument("--run", default=str(SIM / "lulvga.sim.gain_steps/spec/gain_steps/typical"),
                      help="run folder of the gain_steps bench")
    gain.add_argument("--output", default=str(DOC / "gain_vs_code.png"))
    gain.set_defaults(make=plot_gain)

    response = commands.add_parser("response", help="channel response at three codes")
    response.add_argument("--runs", default=str(SIM / "lulvga.sim.channel_ac/spec/channel_ac"),
                          help="folder of the channel_ac bench's runs, one for each code")
    response.add_argument("--corners", nargs="+", default=["typical", "slow_cold"])
    response.add_argument("--codes", type=int, nargs="+", default=[0, 21, 42])
    response.add_argument("--output", default=str(DOC / "response.png"))
    response.set_defaults(make=plot_response)

    settling = commands.add_parser("settling", help="output offset after the gain steps")
    settling.add_argument("--run", nargs="+",
                          default=[str(SIM / "lulvga.sim.settling/spec/settling" / corner)
                                   for corner in ("typical", "slow_cold")],
                          help="run folders of the settling bench, one for each corner and named by it")
    settling.add_argument("--band", type=float, default=10, help="the settling bench's error band in mV")
    settling.add_argument("--before", type=float, default=2, help="time shown before the step in us")
    settling.add_argument("--output", default=str(DOC / "settling.png"))
    settling.set_defaults(make=plot_settling)

    tracking = commands.add_parser("tracking", help="high-pass corner against input offset")
    tracking.add_argument("--runs", default=str(ROOT / "build/records/tracking_range/spec/tracking_range"),
                          help="folder of the tracking_range runs")
    tracking.add_argument("--corners", nargs="+", default=["typical", "slow_cold", "fast_hot"])
    tracking.add_argument("--codes", type=int, nargs="+", default=[0, 42])
    tracking.add_argument("--span", type=float, nargs=2, default=[-20, 20],
                          help="least and greatest input offset in mV; the runs must hold both and zero")
    tracking.add_argument("--limits", default=str(LIMITS))
    tracking.add_argument("--output", default=str(DOC / "tracking_range.png"))
    tracking.set_defaults(make=plot_tracking)

    args = parser.parse_args(argv)
    try:
        args.make(args)
    except (DataError, OSError) as problem:
        print(f"plot_datasheet {args.plot}: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
