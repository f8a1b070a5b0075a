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

from lulvga import wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIM = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "lulvga.limits.toml"

CODES = 43
SIZE = (8, 5)
DPI = 100
CORNER_COLOURS = {"typical": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}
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


def settling_run(folder):
    """Both steps of one settling run: codes, step time, output trace and figures from command.log."""
    folder = pathlib.Path(folder)
    steps = {}
    for name in ("up", "down"):
        first, second, start, offset = step_parameters(folder / f"{name}.sp")
        path = folder / f"{name}.dat"
        time, output = single_vector(path, "the output alone")
        if not time[0] < start < time[-1]:
            raise DataError(f"{path}: runs from {time[0]:g} to {time[-1]:g} s and misses the step at {start:g} s")
        steps[name] = dict(first=first, second=second, start=start, offset=offset, time=time, output=output)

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


def plot_response(args):
    parent = pathlib.Path(args.runs)
    folders = point_folders(parent, args.corner, ["code"])
    runs = [pick(folders, (code,), parent, f"code {code} at {args.corner}") for code in args.codes]
    view = offset_loop_view(runs)

    figure, axes = new_figure()
    print(f"{relative(args.output)}: channel_ac bench, {view}, {args.corner}, {relative(parent)}")
    for code, folder in zip(args.codes, runs):
        frequency, gain = response_table(folder / "channel_ac.dat")
        figures = printed(folder / "run.log", ["passband_db", "hpf_khz", "bw_mhz"])
        label = (f"code {code}: {figures['passband_db']:.1f} dB, "
                 f"{figures['hpf_khz']:.2f} kHz to {figures['bw_mhz']:.1f} MHz")
        axes.semilogx(frequency, gain, label=label)
        print(f"  code {code}: passband {figures['passband_db']:.2f} dB at 1 MHz, "
              f"-3 dB from {figures['hpf_khz']:.2f} kHz to {figures['bw_mhz']:.1f} MHz")

    axes.set_xlim(100, 1e9)
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -40))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(which="both", alpha=0.3)
    axes.legend(title="code: passband, -3 dB band", loc="lower center", fontsize=8, title_fontsize=8)
    axes.set_title(f"Channel response\n{view}, {args.corner}")
    save(figure, args.output, f"channel_ac bench, {args.corner}, run folders {relative(parent)}/{args.corner}_code_*")


def plot_settling(args):
    folder = pathlib.Path(args.run)
    steps = settling_run(folder)
    view = offset_loop_view([folder])
    corner = folder.name

    figure, axes = new_figure(nrows=2, ncols=2, sharex=True, gridspec_kw={"height_ratios": (1, 2)})
    print(f"{relative(args.output)}: settling bench, {view}, {corner}, {relative(folder)}")
    for column, step in enumerate(steps.values()):
        after = (step["time"] - step["start"]) * 1e6
        shown = after >= -args.before
        output = step["output"] * 1e3
        target = step["target_mv"]
        title = f"code {step['first']} to {step['second']}"

        whole, zoom = axes[0, column], axes[1, column]
        whole.plot(after[shown], output[shown], color="tab:blue")
        whole.set_title(f"{title}, whole trace", fontsize=10)
        whole.grid(alpha=0.3)

        zoom.axhspan(target - args.band, target + args.band, color="tab:green", alpha=0.15,
                     label=f"±{args.band:g} mV about {target:.2f} mV")
        zoom.axhline(target, color="tab:green", linewidth=0.8)
        zoom.plot(after[shown], output[shown], color="tab:blue", label="output offset")
        zoom.axvline(step["settle_us"], color="tab:red", linestyle="--", label=f"settled at {step['settle_us']:.2f} us")
        zoom.set_ylim(target - 4 * args.band, target + 4 * args.band)
        zoom.set_xlabel("time after the step (us)")
        zoom.legend(loc="upper right", fontsize=8)
        zoom.grid(alpha=0.3)

        peak = np.argmax(np.abs(output - target) * (after > 0))
        print(f"  {title}: {step['before_mv']:.2f} mV before, {target:.2f} mV after, "
              f"peak {output[peak]:.0f} mV at {after[peak]:.2f} us, settled to ±{args.band:g} mV "
              f"in {step['settle_us']:.2f} us")

    axes[0, 0].set_ylabel("output (mV)")
    axes[1, 0].set_ylabel("output (mV)")
    axes[1, 0].set_xlim(-args.before, None)
    up = steps["up"]
    figure.suptitle(f"Output offset after a {abs(up['second'] - up['first'])} dB gain step, "
                    f"{up['offset'] * 1e3:g} mV input offset\n{view}, {corner}",
                    fontsize=11)
    save(figure, args.output, f"settling bench, {corner}, run folder {relative(folder)}")


def plot_tracking(args):
    parent = pathlib.Path(args.runs)
    low, high = specification_range(args.limits, "highpass_corner")
    corners, offsets = args.corners, np.array(args.offsets)
    table, folders = {}, []
    for corner in corners:
        points = point_folders(parent, corner, ["code", "vos"])
        for code in args.codes:
            row = []
            for offset in offsets:
                folder = pick(points, (code, offset * 1e-3), parent, f"code {code}, {offset:g} mV at {corner}")
                folders.append(folder)
                row.append(printed(folder / "run.log", ["hpf_khz"])["hpf_khz"])
            table[corner, code] = np.array(row)
    view = offset_loop_view(folders)

    figure, axes = new_figure()
    axes.axhspan(low, high, color="tab:green", alpha=0.1, label=f"specification's range, {low:g} to {high:g} kHz")
    for (corner, code), corners_khz in table.items():
        axes.semilogy(offsets, corners_khz, "o-" if code == max(args.codes) else "s--", markersize=4,
                      color=CORNER_COLOURS.get(corner), label=f"{corner}, code {code}")
    axes.set_xlabel("differential input offset (mV)")
    axes.set_ylabel("high-pass corner (kHz)")
    axes.set_xticks(offsets)
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    axes.grid(which="both", alpha=0.3)
    axes.legend(loc="upper left", fontsize=8, ncol=2)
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
    response.add_argument("--corner", default="typical")
    response.add_argument("--codes", type=int, nargs="+", default=[0, 21, 42])
    response.add_argument("--output", default=str(DOC / "response.png"))
    response.set_defaults(make=plot_response)

    settling = commands.add_parser("settling", help="output offset after the gain steps")
    settling.add_argument("--run", default=str(SIM / "lulvga.sim.settling/spec/settling/typical"),
                          help="run folder of the settling bench")
    settling.add_argument("--band", type=float, default=10, help="the settling bench's error band in mV")
    settling.add_argument("--before", type=float, default=2, help="time shown before the step in us")
    settling.add_argument("--output", default=str(DOC / "settling.png"))
    settling.set_defaults(make=plot_settling)

    tracking = commands.add_parser("tracking", help="high-pass corner against input offset")
    tracking.add_argument("--runs", default=str(ROOT / "build/records/tracking_range/spec/tracking_range"),
                          help="folder of the tracking_range runs")
    tracking.add_argument("--corners", nargs="+", default=["typical", "slow_cold", "fast_hot"])
    tracking.add_argument("--codes", type=int, nargs="+", default=[0, 42])
    tracking.add_argument("--offsets", type=float, nargs="+", default=[0, 5, 10, 13, 20], help="input offsets in mV")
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
