import pathlib
import re
import subprocess

import pytest

from lulvga import bench_clock, decode

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "sequencer_tb.sv", ROOT / "rtl" / "lulvga_sequencer.sv"]
SAMPLE = re.compile(r"^([01xz]) ([01xz]{22}) ([01xz]) ([01xz]) ([01xz]) ([01xz])$")

# (miller_low_c, loop_bypass_c, miller_low_f, loop_bypass_f) in each part of a sequence
LOW = (1, 0, 1, 0)
RESTORE = (0, 1, 0, 1)
FINE_RESTORE = (0, 0, 0, 1)
IDLE = (0, 0, 0, 0)


def simulate(folder, rows):
    (folder / "stimulus.txt").write_text("".join(f"{rst_n}{code:06b}\n" for rst_n, code in rows))
    run = subprocess.run(["vvp", "-n", "sequencer_tb.vvp", f"+cycles={len(rows)}"], cwd=folder,
                         capture_output=True, text=True, check=True)
    parameters = dict(re.findall(rf"(?m)^({'|'.join(bench_clock.WINDOWS)}) (\d+)$", run.stdout))
    samples = [SAMPLE.match(line).groups() for line in run.stdout.splitlines() if SAMPLE.match(line)]
    return tuple(int(parameters[name]) for name in bench_clock.WINDOWS), samples


class Trace:
    """Stimulus rows built scenario by scenario, and the sample printed after each row."""

    def __init__(self):
        self.rows, self.marks = [], {}

    def hold(self, code, cycles, rst_n=1, mark=None):
        if mark:
            self.marks[mark] = len(self.rows)
        self.rows += [(rst_n, code)] * cycles


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sequencer")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", folder / "sequencer_tb.vvp", *SOURCES], check=True)
    (fast, coarse, fine), _ = simulate(folder, [])
    idle = fast + fine + 10

    stimulus = Trace()
    stimulus.hold(37, 3, rst_n=0, mark="reset")
    stimulus.hold(0, idle, mark="release")
    for code in range(64):
        stimulus.hold(code, 2, mark=f"code{code}")
    stimulus.hold(63, idle)
    stimulus.hold(30, idle, mark="step")
    stimulus.hold(5, 2, mark="fast_first")
    stimulus.hold(17, idle, mark="fast_second")
    stimulus.hold(12, fast + 20, mark="restore_first")
    stimulus.hold(33, idle, mark="restore_second")
    stimulus.hold(10, fast + coarse + 20, mark="fine_restore_first")
    stimulus.hold(11, idle, mark="fine_restore_second")
    stimulus.hold(42, idle, mark="clamp_first")
    stimulus.hold(50, 5, mark="clamp_second")
    stimulus.hold(63, idle)
    stimulus.hold(21, 10, rst_n=0, mark="second_reset")
    stimulus.hold(21, idle, mark="second_release")

    windows, samples = simulate(folder, stimulus.rows)
    assert len(samples) == len(stimulus.rows)
    stimulus.fast, stimulus.coarse, stimulus.fine = windows
    stimulus.samples = samples
    return stimulus


def outputs(sample):
    coarse_hi, fine_sel, *loop_lines = sample
    return {"coarse_hi": int(coarse_hi), **{f"fine_sel{index}": int(bit) for index, bit in enumerate(reversed(fine_sel))},
            **{line: int(bit) for line, bit in zip(decode.LOOP_LINES, loop_lines)}}


def loop_levels(levels):
    return tuple(levels[line] for line in decode.LOOP_LINES)


def sequence(trace, idle):
    """Run lengths of one whole sequence, then idle clocks."""
    return [(LOW, trace.fast), (RESTORE, trace.coarse), (FINE_RESTORE, trace.fine - trace.coarse), (IDLE, idle)]


def expected_setting(rows, index):
    """Switch levels in the sample after row index: the code passes two registers."""
    if index == 0 or not (rows[index][0] and rows[index - 1][0]):
        return decode.levels(0)
    return decode.levels(rows[index - 1][1])


def window_state(trace, index):
    """The four loop lines for a sample, from the most recent reset sample or change of setting."""
    rows = trace.rows
    start = index
    while start > 0 and rows[start][0] and expected_setting(rows, start) == expected_setting(rows, start - 1):
        start -= 1
    since = index - start
    low = int(since < trace.fast)
    return (low, int(trace.fast <= since < trace.fast + trace.coarse),
            low, int(trace.fast <= since < trace.fast + trace.fine))


def run_lengths(values):
    runs = []
    for value in values:
        if runs and runs[-1][0] == value:
            runs[-1][1] += 1
        else:
            runs.append([value, 1])
    return [tuple(run) for run in runs]


def windows(trace, first, last):
    """Run lengths of the four loop lines over the samples first..last-1."""
    return run_lengths([loop_levels(outputs(sample)) for sample in trace.samples[first:last]])


def test_window_lengths_are_sized(trace):
    assert 2 <= trace.fast <= 8
    # the fine restore at slow_cold needs about 8 us, and the window must end inside the 10 us settling time
    assert 7.0 <= trace.fine * 50e-3 <= 9.0
    assert 0 < trace.coarse < trace.fine


def test_no_unknown_output(trace):
    assert all("x" not in "".join(sample) and "z" not in "".join(sample) for sample in trace.samples)


def test_every_code_decodes_as_the_table(trace):
    for code in range(64):
        row = trace.marks[f"code{code}"] + 1
        assert trace.rows[row] == (1, code)
        levels = outputs(trace.samples[row])
        assert {name: levels[name] for name in decode.levels(code)} == decode.levels(code), f"code {code}"


def test_whole_trace_follows_table_and_windows(trace):
    for index, sample in enumerate(trace.samples):
        levels = outputs(sample)
        assert {name: levels[name] for name in decode.levels(0)} == expected_setting(trace.rows, index), index
        assert loop_levels(levels) == window_state(trace, index), index


def test_reset_gives_code_zero_and_one_sequence(trace):
    for index in range(trace.marks["reset"], trace.marks["release"]):
        assert outputs(trace.samples[index]) == {**decode.levels(0), **dict(zip(decode.LOOP_LINES, LOW))}
    last_reset = trace.marks["release"] - 1
    assert windows(trace, last_reset, trace.marks["code0"]) == sequence(trace, 11)


def test_reset_overrides_the_code(trace):
    first = trace.marks["second_reset"]
    assert all(outputs(sample)["fine_sel0"] and not outputs(sample)["coarse_hi"]
               for sample in trace.samples[first:trace.marks["second_release"]])
    change = trace.marks["second_release"] + 1
    assert outputs(trace.samples[change]) == {**decode.levels(21), **dict(zip(decode.LOOP_LINES, LOW))}


def test_fine_step_runs_both_sequences(trace):
    change = trace.marks["step"] + 1
    assert outputs(trace.samples[change - 1])["fine_sel21"]
    assert outputs(trace.samples[change])["fine_sel9"]
    assert outputs(trace.samples[change - 1])["coarse_hi"] and outputs(trace.samples[change])["coarse_hi"]
    assert windows(trace, change, trace.marks["fast_first"] + 1) == sequence(trace, 10)


def test_change_in_fast_window_restarts(trace):
    first = trace.marks["fast_first"] + 1
    assert windows(trace, first, trace.marks["restore_first"] + 1) == [(LOW, 2 + trace.fast), *sequence(trace, 10)[1:]]


def test_change_in_restore_window_restarts(trace):
    first = trace.marks["restore_first"] + 1
    assert windows(trace, first, trace.marks["fine_restore_first"] + 1) == [
        (LOW, trace.fast), (RESTORE, 20), *sequence(trace, 10)]


def test_change_in_fine_restore_restarts_both(trace):
    first = trace.marks["fine_restore_first"] + 1
    assert windows(trace, first, trace.marks["clamp_first"] + 1) == [
        (LOW, trace.fast), (RESTORE, trace.coarse), (FINE_RESTORE, 20), *sequence(trace, 10)]


def test_codes_above_42_do_not_restart(trace):
    first = trace.marks["clamp_second"]
    assert all(sample[2:] == ("0",) * 4 for sample in trace.samples[first:trace.marks["second_reset"]])


def test_bench_clock_outlasts_every_sequence(trace):
    # the benches' clock runs for sequence_time after a reset release or a code change and then
    # rests, so each sequence must end before the clock's spare clocks
    assert bench_clock.windows() == (trace.fast, trace.coarse, trace.fine)
    busy = bench_clock.PIPELINE_CLOCKS + trace.fast + trace.fine
    assert bench_clock.sequence_time() >= (busy + bench_clock.SPARE_CLOCKS) * bench_clock.PERIOD
    for mark in ("release", "step", "second_release"):
        first = trace.marks[mark]
        active = [index for index in range(first, first + busy + bench_clock.SPARE_CLOCKS)
                  if loop_levels(outputs(trace.samples[index])) != IDLE]
        assert active and active[-1] - first < busy, mark
