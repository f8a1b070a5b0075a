import pathlib
import shutil

import numpy as np
import pytest

from scripts import plot_datasheet
from wrdata_files import write

CASES = pathlib.Path(__file__).parent / "cases"
EXTRACTED = "* The cells of bench x\n* offset_loop, extracted by Magic\n.subckt offset_loop vdd vss\n.ends\n"
SCHEMATIC = "* The cells of bench x\n* offset_loop\n.subckt offset_loop vdd vss\n.ends\n"


def gain_run(folder, table="gain_steps_ideal.txt"):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / table, folder / "gain_steps.txt")
    (folder / "cells.spice").write_text(EXTRACTED)
    return folder


def settling_run(folder, log=None):
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, 20e-6, 10e-9)
    for name, first, second, before, after in (("up", 5, 35, 0.0, 6e-3), ("down", 35, 5, 6e-3, 0.0)):
        (folder / f"{name}.sp").write_text(f"* settling bench, run {name}\n"
                                           f".param first={first} second={second} step=4e-06 handover=2e-06 "
                                           f"presettle=0 offset=0.02\n")
        write(folder / f"{name}.dat", time, np.where(time < 4e-6, before, after + 0.1 * np.exp(-(time - 4e-6) / 1e-6)))
    (folder / "command.log").write_text(log or "op_code5_mv = 0.0000\nop_code35_mv = 6.0000\n"
                                               "settle_up_us = 2.3026\nsettle_down_us = 2.3026\nsettle_us = 2.3026\n")
    (folder / "cells.spice").write_text(EXTRACTED)
    return folder


def fails(argv, capsys, words):
    with pytest.raises(SystemExit) as exit_info:
        plot_datasheet.main(argv)
    assert exit_info.value.code == 1
    assert words in capsys.readouterr().err


# gain table

def test_gain_table_reads_ngspice_print():
    gains = plot_datasheet.gain_table(CASES / "gain_steps_ideal.txt")
    assert gains.shape == (43,)
    assert gains[0] == pytest.approx(-0.2) and gains[42] == pytest.approx(41.8)


@pytest.mark.parametrize("case, words", [("gain_steps_short.txt", "holds 42 gains"),
                                         ("gain_steps_garbled.txt", "is not a number"),
                                         ("gain_steps_error.txt", "is not an index and a gain"),
                                         ("no_such_file.txt", "is missing")])
def test_gain_table_refuses(case, words):
    with pytest.raises(plot_datasheet.DataError, match=words):
        plot_datasheet.gain_table(CASES / case)


def test_gain_table_refuses_nan_and_repeats(tmp_path):
    text = (CASES / "gain_steps_ideal.txt").read_text()
    (tmp_path / "nan.txt").write_text(text.replace("2.0800000000e+01", "nan"))
    (tmp_path / "twice.txt").write_text(text + "42\t4.18e+01\n")
    with pytest.raises(plot_datasheet.DataError, match="not a finite number"):
        plot_datasheet.gain_table(tmp_path / "nan.txt")
    with pytest.raises(plot_datasheet.DataError, match="appears twice"):
        plot_datasheet.gain_table(tmp_path / "twice.txt")


# response

def test_response_table(tmp_path):
    frequency = np.logspace(2, 9, 281)
    write(tmp_path / "good.dat", frequency, np.full_like(frequency, 20.0))
    write(tmp_path / "narrow.dat", frequency[:200], np.full(200, 20.0))
    read, gain = plot_datasheet.response_table(tmp_path / "good.dat")
    assert len(read) == 281 and np.all(gain == 20.0)
    with pytest.raises(plot_datasheet.DataError, match="instead of 100 to 1e"):
        plot_datasheet.response_table(tmp_path / "narrow.dat")


@pytest.mark.parametrize("case", ["wrdata_truncated.txt", "wrdata_error_text.txt", "no_such_file.dat"])
def test_response_table_refuses(case):
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.response_table(CASES / case)


# printed figures and run folders

def test_printed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("hpf_khz = 7.5\npassband            =  4.1e+01\nbw_mhz = 25\nbw_mhz = 26\ngain_db = nan\n")
    assert plot_datasheet.printed(log, ["hpf_khz"]) == {"hpf_khz": 7.5}
    with pytest.raises(plot_datasheet.DataError, match="printed bw_mhz 2 times"):
        plot_datasheet.printed(log, ["bw_mhz"])
    with pytest.raises(plot_datasheet.DataError, match="printed passband_db 0 times"):
        plot_datasheet.printed(log, ["passband_db"])
    with pytest.raises(plot_datasheet.DataError, match="not a finite number"):
        plot_datasheet.printed(log, ["gain_db"])


def test_point_folders(tmp_path):
    for name in ("typical_code_0.0_vos_5m", "typical_code_42_vos_0.0", "slow_cold_code_0_vos_5m", "typical_code_0"):
        (tmp_path / name).mkdir()
    folders = plot_datasheet.point_folders(tmp_path, "typical", ["code", "vos"])
    assert set(folders) == {(0.0, 0.005), (42.0, 0.0)}
    assert plot_datasheet.pick(folders, (0, 5e-3), tmp_path, "code 0").name == "typical_code_0.0_vos_5m"
    with pytest.raises(plot_datasheet.DataError, match="holds no run for code 42, 5 mV"):
        plot_datasheet.pick(folders, (42, 5e-3), tmp_path, "code 42, 5 mV")
    (tmp_path / "typical_code_0_vos_0.005").mkdir()
    with pytest.raises(plot_datasheet.DataError, match="runs of the same point"):
        plot_datasheet.point_folders(tmp_path, "typical", ["code", "vos"])
    with pytest.raises(plot_datasheet.DataError, match="is missing"):
        plot_datasheet.point_folders(tmp_path / "none", "typical", ["code"])


def test_offset_loop_view(tmp_path):
    for name, text in (("extracted", EXTRACTED), ("schematic", SCHEMATIC), ("empty", "* nothing\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "cells.spice").write_text(text)
    assert plot_datasheet.offset_loop_view([tmp_path / "extracted"]) == "schematic, offset loop extracted"
    assert plot_datasheet.offset_loop_view([tmp_path / "schematic"]) == "schematic, offset loop schematic"
    with pytest.raises(plot_datasheet.DataError, match="mix"):
        plot_datasheet.offset_loop_view([tmp_path / "extracted", tmp_path / "schematic"])
    with pytest.raises(plot_datasheet.DataError, match="holds no offset_loop"):
        plot_datasheet.offset_loop_view([tmp_path / "empty"])


# settling

def test_settling_run(tmp_path):
    steps = plot_datasheet.settling_run(settling_run(tmp_path))
    assert steps["up"]["first"] == 5 and steps["up"]["target_mv"] == 6.0
    assert steps["down"]["start"] == 4e-6 and steps["down"]["offset"] == 0.02


def test_settling_run_refuses(tmp_path):
    (settling_run(tmp_path / "missing") / "down.dat").unlink()
    with pytest.raises(plot_datasheet.DataError, match="down.dat is missing"):
        plot_datasheet.settling_run(tmp_path / "missing")

    settling_run(tmp_path / "no_target", "op_code5_mv = 0.0\nsettle_up_us = 2.3\nsettle_down_us = 2.3\n")
    with pytest.raises(plot_datasheet.DataError, match="printed op_code35_mv 0 times"):
        plot_datasheet.settling_run(tmp_path / "no_target")

    folder = settling_run(tmp_path / "same_way")
    (folder / "down.sp").write_text((folder / "up.sp").read_text())
    with pytest.raises(plot_datasheet.DataError, match="does not undo"):
        plot_datasheet.settling_run(folder)

    folder = settling_run(tmp_path / "truncated")
    shutil.copy(CASES / "wrdata_truncated.txt", folder / "up.dat")
    with pytest.raises(plot_datasheet.DataError, match="time and value pairs"):
        plot_datasheet.settling_run(folder)


# command line

def test_command_line_plots(tmp_path, capsys):
    output = tmp_path / "gain.png"
    plot_datasheet.main(["gain", "--run", str(gain_run(tmp_path / "typical")), "--output", str(output)])
    assert output.stat().st_size > 1000
    assert "gain at codes 0, 21, 42: -0.20, 20.80, 41.80 dB" in capsys.readouterr().out

    output = tmp_path / "settling.png"
    plot_datasheet.main(["settling", "--run", str(settling_run(tmp_path / "settling")), "--output", str(output)])
    assert output.stat().st_size > 1000


def test_command_line_fails_without_plotting(tmp_path, capsys):
    output = tmp_path / "gain.png"
    fails(["gain", "--run", str(gain_run(tmp_path / "short", "gain_steps_short.txt")), "--output", str(output)],
          capsys, "holds 42 gains")
    fails(["response", "--runs", str(tmp_path / "none"), "--output", str(output)], capsys, "is missing")
    fails(["tracking", "--runs", str(tmp_path), "--output", str(output)], capsys, "holds no run for code 0, 0 mV")
    assert not output.exists()
