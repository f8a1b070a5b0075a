import pathlib
import re
import subprocess

import pytest

from lulvga import decode

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "sequencer_tb.sv", ROOT / "rtl" / "lulvga_sequencer.sv"]
SAMPLE = re.compile(r"^([01xz]) ([01xz]{22}) ([01xz]) ([01xz])$")



def simulate(folder, rows):
    (folder / "stimulus.txt").write_text("".join(f"{rst_n}{code:06b}\n" for rst_n, code in rows))
    run = subprocess.run(["vvp", "-n", "sequencer_tb.vvp", f"+cycles={len(rows)}"], cwd=folder,
                         capture_output=True, text=True, check=True)
    parameters = dict(re.findall(r"(?m)^(FAST_CYCLES|RESTORE_CYCLES) (\d+)$", run.stdout))
    samples = [SAMPLE.match(line).groups() for line in run.stdout.splitlines() if SAMPLE.match(line)]
    return int(parameters["FAST_CYCLES"]), int(parameters["RESTORE_CYCLES"]), samples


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
    fast, restore, _ = simulate(folder, [])
    idle = fast + restore + 10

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
    stimulus.hold(42, idle, mark="clamp_first")
    stimulus.hold(50, 5, mark="clamp_second")
    stimulus.hold(63, idle)
    stimulus.hold(21, 10, rst_n=0, mark="second_reset")
    stimulus.hold(21, idle, mark="second_release")

    fast, restore, samples = simulate(folder, stimulus.rows)
    assert len(samples) == len(stimulus.rows)
    stimulus.fast, stimulus.restore, stimulus.samples = fast, restore, samples
    return stimulus


def outputs(sample):
    coarse_hi, fine_sel, miller_low, loop_bypass = sample
    return {"coarse_hi": int(coarse_hi), **{f"fine_sel{index}": int(bit) for index, bit in enumerate(reversed(fine_sel))},
            "miller_low": int(miller_low), "loop_bypass": int(loop_bypass)}


def expected_setting(rows, index):
    """Switch levels in the sample after row index: the code passes two registers."""
    if index == 0 or not (rows[index][0] and rows[index - 1][0]):
        return decode.levels(0)
    return decode.levels(rows[index - 1][1])


def window_state(trace, index):
    """(miller_low, loop_bypass) for a sample, from the most recent reset sample or change of setting."""
    rows = trace.rows
    start = index
    while start > 0 and rows[start][0] and expected_setting(rows, start) == expected_setting(rows, start - 1):
        start -= 1
    since = index - start
    return int(since < trace.fast), int(trace.fast <= since < trace.fast + trace.restore)


def run_lengths(values):
    runs = []
    for value in values:
        if runs and runs[-1][0] == value:
            runs[-1][1] += 1
        else:
            runs.append([value, 1])
    return [tuple(run) for run in runs]


def windows(trace, first, last):
    """Run lengths of (miller_low, loop_bypass) over the samples first..last-1."""
    return run_lengths([(int(sample[2]), int(sample[3])) for sample in trace.samples[first:last]])


def test_window_lengths_are_sized(trace):
    assert 2 <= trace.fast <= 8
    # the fine restore at slow_cold needs about 8 us, and the window must end inside the 10 us settling time
    assert 7.0 <= trace.restore * 50e-3 <= 9.0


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
        assert (levels["miller_low"], levels["loop_bypass"]) == window_state(trace, index), index


def test_reset_gives_code_zero_and_one_sequence(trace):
    for index in range(trace.marks["reset"], trace.marks["release"]):
        assert outputs(trace.samples[index]) == {**decode.levels(0), "miller_low": 1, "loop_bypass": 0}
    last_reset = trace.marks["release"] - 1
    assert windows(trace, last_reset, trace.marks["code0"]) == [
        ((1, 0), trace.fast), ((0, 1), trace.restore), ((0, 0), 11)]


def test_reset_overrides_the_code(trace):
    first = trace.marks["second_reset"]
    assert all(outputs(sample)["fine_sel0"] and not outputs(sample)["coarse_hi"]
               for sample in trace.samples[first:trace.marks["second_release"]])
    change = trace.marks["second_release"] + 1
    assert outputs(trace.samples[change]) == {**decode.levels(21), "miller_low": 1, "loop_bypass": 0}


def test_step_runs_fast_then_restore(trace):
    change = trace.marks["step"] + 1
    assert outputs(trace.samples[change - 1])["fine_sel21"]
    assert outputs(trace.samples[change])["fine_sel9"]
    assert windows(trace, change, trace.marks["fast_first"] + 1) == [
        ((1, 0), trace.fast), ((0, 1), trace.restore), ((0, 0), 10)]


def test_change_in_fast_window_restarts(trace):
    first = trace.marks["fast_first"] + 1
    assert windows(trace, first, trace.marks["restore_first"] + 1) == [
        ((1, 0), 2 + trace.fast), ((0, 1), trace.restore), ((0, 0), 10)]


def test_change_in_restore_window_restarts(trace):
    first = trace.marks["restore_first"] + 1
    assert windows(trace, first, trace.marks["clamp_first"] + 1) == [
        ((1, 0), trace.fast), ((0, 1), 20), ((1, 0), trace.fast), ((0, 1), trace.restore), ((0, 0), 10)]


def test_codes_above_42_do_not_restart(trace):
    first = trace.marks["clamp_second"]
    assert all(sample[2:] == ("0", "0") for sample in trace.samples[first:trace.marks["second_reset"]])
