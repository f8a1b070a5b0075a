import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_table  # noqa: E402


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_minimum_typical_and_maximum_over_corners(tmp_path):
    for corner, value in (("typical", 4.16), ("slow_cold", 3.9), ("fast_hot", 4.6)):
        write(tmp_path / "power" / corner, "run.log", f"current = 1 from=0 to=1\npower_mw = {value}\n")
    found = datasheet_table.values(tmp_path, "power", "power_mw", None, False)
    assert found == {"typical": [4.16], "slow_cold": [3.9], "fast_hot": [4.6]}


def test_code_and_samples_select_runs(tmp_path):
    write(tmp_path / "channel_ac" / "typical_code_0", "run.log", "hpf_khz = 7.5\n")
    write(tmp_path / "channel_ac" / "typical_code_42", "run.log", "hpf_khz = 7.4\n")
    write(tmp_path / "channel_ac" / "typical_code_0_sample_1", "run.log", "hpf_khz = 7.7\n")
    assert datasheet_table.values(tmp_path, "channel_ac", "hpf_khz", 42, False) == {"typical": [7.4]}
    assert datasheet_table.values(tmp_path, "channel_ac", "hpf_khz", 0, True) == {"typical": [7.7]}


def test_figure_printed_twice_or_garbled_fails(tmp_path):
    write(tmp_path / "noise" / "typical", "run.log", "input_nv = 24.9\ninput_nv = 25.0\n")
    with pytest.raises(ValueError):
        datasheet_table.values(tmp_path, "noise", "input_nv", None, False)
    write(tmp_path / "noise" / "typical", "run.log", "input_nv = 24.9Note:\n")
    with pytest.raises(ValueError):
        datasheet_table.values(tmp_path, "noise", "input_nv", None, False)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet_table.values(tmp_path, "power", "power_mw", None, False)
