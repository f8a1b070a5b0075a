import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import compare_runs  # noqa: E402
import run_time  # noqa: E402


def run_folder(base, bench, run, text, seconds=None):
    folder = base / "spec" / bench / run
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text(text)
    if seconds is not None:
        os.utime(deck, (1000.0, 1000.0))
        os.utime(log, (1000.0 + seconds, 1000.0 + seconds))
    return folder


def test_run_time_sums_each_deck_to_its_log(tmp_path):
    run_folder(tmp_path, "settling", "typical", "", seconds=120)
    run_folder(tmp_path, "settling", "slow_cold", "", seconds=60)
    run_folder(tmp_path, "noise", "typical", "", seconds=6)
    found = run_time.runs(tmp_path)
    assert sorted(seconds for _, _, seconds in found) == [6, 60, 120]


def test_run_time_without_a_log_fails(tmp_path):
    folder = run_folder(tmp_path, "noise", "typical", "", seconds=6)
    (folder / "run.log").unlink()
    with pytest.raises(ValueError):
        run_time.runs(tmp_path)
    with pytest.raises(ValueError):
        run_time.runs(tmp_path / "empty")


@pytest.mark.parametrize("name, old, new, inside", [
    ("settle_us", 2.0, 2.019, True), ("settle_us", 2.0, 2.03, False), ("settle_us", 5.0, 5.045, True),
    ("offset_mv", 1.0, 1.09, True), ("offset_mv", 1.0, 1.11, False),
    ("room_v", 0.3, 0.30009, True), ("room_v", 0.3, 0.3002, False),
    ("step_db", 1.0, 1.09, True), ("step_db", 1.0, 1.11, False),
    ("bw_mhz", 20.0, 20.19, True), ("bw_mhz", 20.0, 20.21, False),
])
def test_tolerances(name, old, new, inside):
    allowed, _ = compare_runs.tolerance(name, old)
    assert (abs(new - old) <= allowed) == inside
    assert compare_runs.tolerance("passband", 1.0) is None


def test_samples_stand_as_worst_and_spread(tmp_path):
    for base, values in (("old", (1.0, -3.0)), ("new", (2.0, 2.5))):
        for index, value in enumerate(values, 1):
            run_folder(tmp_path / base, "offset", f"typical_sample_{index}", f"offset_mv = {value}\n")
        run_folder(tmp_path / base, "offset", "typical", "offset_mv = 0.5\n" if base == "old" else "offset_mv = 0.75\n")
    lines, spread, judged, outside, raw, missing = compare_runs.compare(
        compare_runs.figures(tmp_path / "old"), compare_runs.figures(tmp_path / "new"))
    assert judged == 1 and len(outside) == 1 and not missing
    assert len(spread) == 1 and "-3" in spread[0] and "2.5" in spread[0]
