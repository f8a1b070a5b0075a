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
    found = datasheet_table.values(tmp_path, "power", "power_mw", None, None, False)
    assert found == {"typical": [4.16], "slow_cold": [3.9], "fast_hot": [4.6]}


def test_code_and_samples_select_runs(tmp_path):
    write(tmp_path / "channel_ac" / "typical_code_0", "run.log", "hpf_khz = 7.5\n")
    write(tmp_path / "channel_ac" / "typical_code_42", "run.log", "hpf_khz = 7.4\n")
    write(tmp_path / "channel_ac" / "typical_code_0_sample_1", "run.log", "hpf_khz = 7.7\n")
    assert datasheet_table.values(tmp_path, "channel_ac", "hpf_khz", (42,), None, False) == {"typical": [7.4]}
    assert datasheet_table.values(tmp_path, "channel_ac", "hpf_khz", (0,), None, True) == {"typical": [7.7]}


def test_figure_printed_twice_or_garbled_fails(tmp_path):
    write(tmp_path / "noise" / "typical", "run.log", "input_nv = 24.9\ninput_nv = 25.0\n")
    with pytest.raises(ValueError):
        datasheet_table.values(tmp_path, "noise", "input_nv", None, None, False)
    write(tmp_path / "noise" / "typical", "run.log", "input_nv = 24.9Note:\n")
    with pytest.raises(ValueError):
        datasheet_table.values(tmp_path, "noise", "input_nv", None, None, False)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet_table.values(tmp_path, "power", "power_mw", None, None, False)


def test_offsets_select_and_pool_runs(tmp_path):
    for name, value in (("typical_code_0", 7.5), ("typical_code_0_vos_-20m", 7.6), ("typical_code_42_vos_20m", 7.8),
                        ("typical_code_42_vos_0", 7.4), ("slow_cold_code_21_vos_-20m", 4.5)):
        write(tmp_path / "channel_ac" / name, "run.log", f"hpf_khz = {value}\n")
    pooled = datasheet_table.values(tmp_path, "channel_ac", "hpf_khz", (0, 42), ("-20m", "20m"), False)
    assert pooled == {"typical": [7.6, 7.8]}
    assert datasheet_table.values(tmp_path, "channel_ac", "hpf_khz", (0,), None, False) == {"typical": [7.5]}
    assert datasheet_table.values(tmp_path, "channel_ac", "hpf_khz", (21,), ("-20m",), False) == {"slow_cold": [4.5]}


def test_number_to_its_decimals():
    assert datasheet_table.number(-0.1774, 2) == "-0.18"
    assert datasheet_table.number(0.002068, 2) == "0.00"
    assert datasheet_table.number(41.5544, 1) == "41.6"
    assert datasheet_table.number(None, 2) == ""
