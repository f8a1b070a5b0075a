"""The bench clock, running only while the sequencer has work.

The sequencer's outputs change only on a clock edge, and the analog circuit sees the clock only
through the bridge into the co-simulator. A clock that rests low between the sequences therefore
changes no analog waveform, and it spares the simulator the breakpoints of every edge."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "lulvga_sequencer.sv"
WINDOWS = ("FAST_CYCLES", "RESTORE_COARSE_CYCLES", "RESTORE_FINE_CYCLES")

# the 20 MHz clock's edges, as pulse(0 vdd 0 1n 1n 24n 50n)
PERIOD = 50e-9
EDGE = 1e-9
HIGH = 24e-9

# code register and switch register ahead of the windows, then clocks to spare
PIPELINE_CLOCKS = 2
SPARE_CLOCKS = 8
# clocks before a code change
LEAD = 0.5e-6


def windows(path=SEQUENCER):
    """The low-gain window and each stage's restore window in clocks, from the RTL's parameter
    defaults: (fast, coarse restore, fine restore)."""
    text = pathlib.Path(path).read_text()
    found = {name: re.findall(rf"parameter int {name} = (\d+)", text) for name in WINDOWS}
    if any(len(values) != 1 for values in found.values()):
        raise ValueError(f"{path} does not set {', '.join(WINDOWS)} once each")
    return tuple(int(found[name][0]) for name in WINDOWS)


def sequence_time(path=SEQUENCER):
    """Time from a code change or a reset release until the sequencer is idle again, with spare clocks."""
    fast, _, restore_fine = windows(path)
    return (PIPELINE_CLOCKS + fast + restore_fine + SPARE_CLOCKS) * PERIOD


def spans(events, path=SEQUENCER):
    """Clock spans (start, stop) in s for a list of code changes and reset releases, each span
    starting LEAD before its event; the first starts at 0 and overlapping spans merge."""
    if not events:
        raise ValueError("a clock needs at least one event")
    length = sequence_time(path)
    merged = []
    for event in sorted(events):
        start, stop = max(0.0, event - LEAD), event + length
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    merged[0][0] = 0.0
    return [tuple(span) for span in merged]


def pwl(clock_spans, high="{vdd}"):
    """A PWL source's value with the pulse clock's own edges inside the spans and low between
    them, on continuation lines of two cycles each. Each cycle that starts inside a span is
    whole, so the clock always stops low."""
    points = []
    for start, stop in clock_spans:
        first = int(round(start / PERIOD + 0.4999999))
        last = int(stop / PERIOD)
        for cycle in range(first, last + 1):
            time = cycle * PERIOD
            points += [(time, "0"), (time + EDGE, high), (time + EDGE + HIGH, high), (time + 2 * EDGE + HIGH, "0")]
    if not points:
        raise ValueError("the clock spans hold no whole cycle")
    if points[0][0] > 0:
        points.insert(0, (0.0, "0"))
    pairs = [f"{time:.9g} {value}" for time, value in points]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"
