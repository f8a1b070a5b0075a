import pathlib
import re
import sys

import pytest

from lulvga import bench_clock

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import power_up_clock  # noqa: E402


def points(text):
    """(time, value) pairs of a pwl() text, with {vdd} read as 1."""
    body = re.fullmatch(r"pwl\((.*)\)", text.replace("\n+ ", " "), re.S)[1].split()
    return [(float(time), 1.0 if value == "{vdd}" else float(value)) for time, value in zip(body[::2], body[1::2])]


def pulse(time):
    """The pulse clock pulse(0 1 0 1n 1n 24n 50n) at a time."""
    phase = time % bench_clock.PERIOD
    if phase < bench_clock.EDGE:
        return phase / bench_clock.EDGE
    if phase <= bench_clock.EDGE + bench_clock.HIGH:
        return 1.0
    return max(0.0, 1 - (phase - bench_clock.EDGE - bench_clock.HIGH) / bench_clock.EDGE)


def test_sequence_time_from_the_windows():
    fast, _, restore_fine = bench_clock.windows()
    clocks = bench_clock.PIPELINE_CLOCKS + fast + restore_fine + bench_clock.SPARE_CLOCKS
    assert bench_clock.sequence_time() == pytest.approx(clocks * 50e-9)


def test_spans_start_ahead_and_merge():
    length = bench_clock.sequence_time()
    assert bench_clock.spans([101e-9]) == [(0.0, pytest.approx(101e-9 + length))]
    assert bench_clock.spans([12e-6, 101e-9]) == [(0.0, pytest.approx(101e-9 + length)),
                                                  (pytest.approx(11.5e-6), pytest.approx(12e-6 + length))]
    close = bench_clock.spans([101e-9, length])
    assert len(close) == 1 and close[0][1] == pytest.approx(2 * length)
    with pytest.raises(ValueError):
        bench_clock.spans([])


def test_clock_has_the_pulse_edges_inside_and_rests_low_outside():
    spans = [(0.0, 1.03e-6), (2.51e-6, 3.0e-6)]
    clock = points(bench_clock.pwl(spans, high="{vdd}"))
    times = [time for time, _ in clock]
    assert times == sorted(times) and len(set(times)) == len(times)
    # the first span holds cycles 0 to 20, the second 51 to 60, each whole
    assert len(clock) == 4 * (21 + 10)
    for time, value in clock:
        assert value == pytest.approx(pulse(time), abs=1e-9)
        assert any(start - 1e-12 <= time <= stop + 2 * bench_clock.PERIOD for start, stop in spans)
    assert clock[-1][1] == 0.0
    gap = [value for time, value in clock if 1.1e-6 < time < 2.5e-6]
    assert gap == []


def test_clock_without_a_whole_cycle_fails():
    with pytest.raises(ValueError):
        bench_clock.pwl([(10e-9, 40e-9)])


def test_power_up_clock_is_current():
    committed = (ROOT / "benches" / "power_up_clock.spice").read_text()
    assert committed == power_up_clock.deck_text(), "run make power-up-clock"


def test_power_up_clock_covers_the_release_and_the_step():
    release, step = power_up_clock.events()
    spans = bench_clock.spans([release, step])
    assert spans[0][0] == 0.0 and spans[0][1] > release and spans[-1][0] < step < spans[-1][1]


def test_power_up_deck_without_its_events_fails(tmp_path):
    deck = tmp_path / "power_up.sp"
    deck.write_text((ROOT / "benches" / "power_up.sp").read_text().replace("step=", "later="))
    with pytest.raises(ValueError):
        power_up_clock.events(deck)
