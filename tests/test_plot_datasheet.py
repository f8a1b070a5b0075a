import pathlib
import shutil

import numpy as np
import pytest

from scripts import plot_datasheet
from wrdata_files import write

CASES = pathlib.Path(__file__).parent / "cases"
EXTRACTED = "* The cells of bench x\n* offset_loop, extracted by Magic\n.subckt offset_loop vdd vss\n.ends\n"
SCHEMATIC = "* The cells of bench x\n* offset_loop\n.subckt offset_loop vdd vss\n.ends\n"
VDD = 1.2
# loop lines high after the step at 4 us: (rise, fall) in s
CONTROL_SPANS = {"miller_low_c": [(4.0752e-6, 4.2752e-6)], "loop_bypass_c": [(4.2752e-6, 9.2752e-6)],
                 "miller_low_f": [(4.0752e-6, 4.2752e-6)], "loop_bypass_f": [(4.2752e-6, 12.2752e-6)]}


def gain_run(folder, table="gain_steps_ideal.txt"):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / table, folder / "gain_steps.txt")
    (folder / "cells.spice").write_text(EXTRACTED)
    return folder


def control_line(time, spans, vdd=VDD):
    """A loop line high over spans, with 20 ns edges centred on each rise and fall."""
    corners, levels = [time[0]], [0.0]
    for rise, fall in spans:
        corners += [rise - 10e-9, rise + 10e-9, fall - 10e-9, fall + 10e-9]
        levels += [0.0, vdd, vdd, 0.0]
    return np.interp(time, corners + [time[-1]], levels + [0.0])


def settling_run(folder, log=None, vdd=VDD):
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, 20e-6, 10e-9)
    for name, first, second, before, after in (("up", 5, 35, 0.0, 6e-3), ("down", 35, 5, 6e-3, 0.0)):
        (folder / f"{name}.sp").write_text(f"* settling bench, run {name}\n"
                                           f".param first={first} second={second} step=4e-06 handover=2e-06 "
                                           f"presettle=0 offset=0.02\n")
        write(folder / f"{name}.dat", time, np.where(time < 4e-6, before, after + 0.1 * np.exp(-(time - 4e-6) / 1e-6)))
        lines = [control_line(time, spans, vdd) for spans in CONTROL_SPANS.values()]
        write(folder / f"{name}_control.dat", time, *lines)
    (folder / "header.spice").write_text(f"* typical\n.temp 27\n.param vdd={vdd:g}\n")
    (folder / "command.log").write_text(log or "op_code5_mv = 0.0000\nop_code35_mv = 6.0000\n"
                                               "settle_up_us = 2.3026\nsettle_down_us = 2.3026\nsettle_us = 2.3026\n")
    (folder / "cells.spice").write_text(EXTRACTED)
    return folder


def response_run(folder, code, hpf_khz=7.5):
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.logspace(2, 9, 281)
    write(folder / "channel_ac.dat", frequency, code - 20 * np.log10(np.hypot(1, hpf_khz * 1e3 / frequency)))
    (folder / "run.log").write_text(f"bw_mhz = 30.0\nhpf_khz = {hpf_khz}\npassband_db = {code - 0.1}\n")
    (folder / "cells.spice").write_text(EXTRACTED)
    return folder


def tracking_runs(parent, offsets=("-20m", "-13m", "-10m", "-5m", "0", "5m", "10m", "13m", "20m")):
    for corner in ("typical", "slow_cold", "fast_hot"):
        for code in (0, 42):
            for offset in offsets:
                folder = parent / f"{corner}_code_{code}_vos_{offset}"
                folder.mkdir(parents=True)
                (folder / "run.log").write_text(f"hpf_khz = {7.5 + code * abs(plot_datasheet.spice_number(offset))}\n")
                (folder / "cells.spice").write_text(EXTRACTED)
    return parent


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


def test_control_lines_known_answer(tmp_path):
    steps = plot_datasheet.settling_run(settling_run(tmp_path, vdd=1.08))
    for step in steps.values():
        assert step["vdd"] == 1.08
        assert list(step["lines"]) == list(CONTROL_SPANS)
        for line, spans in CONTROL_SPANS.items():
            times = [time for span in spans for time in span]
            assert [moment for moment, rises in step["moments"][line]] == pytest.approx(times, abs=1e-13)
            assert [rises for moment, rises in step["moments"][line]] == [True, False] * len(spans)
            assert len(step["spans"][line]) == len(spans)
            for read, known in zip(step["spans"][line], spans):
                assert read == pytest.approx(known, abs=1e-13)
    assert steps["up"]["lines"]["loop_bypass_f"][np.searchsorted(steps["up"]["time"], 10e-6)] == 1.08


def test_high_spans():
    assert plot_datasheet.high_spans([], False, 0, 1) == []
    assert plot_datasheet.high_spans([], True, 0, 1) == [(0, 1)]
    assert plot_datasheet.high_spans([(0.5, False)], True, 0, 1) == [(0, 0.5)]
    assert plot_datasheet.high_spans([(0.2, True), (0.4, False), (0.8, True)], False, 0, 1) == [(0.2, 0.4), (0.8, 1)]


def test_control_lines_refused(tmp_path):
    (settling_run(tmp_path / "missing") / "down_control.dat").unlink()
    with pytest.raises(plot_datasheet.DataError, match="down_control.dat is missing"):
        plot_datasheet.settling_run(tmp_path / "missing")

    # cut in the middle of its last row
    folder = settling_run(tmp_path / "cut")
    lines = (folder / "up_control.dat").read_text().splitlines()
    (folder / "up_control.dat").write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:5])]) + "\n")
    with pytest.raises(plot_datasheet.DataError, match="not whole time and value pairs"):
        plot_datasheet.settling_run(folder)

    # whole rows missing at the end
    folder = settling_run(tmp_path / "short")
    lines = (folder / "up_control.dat").read_text().splitlines()
    (folder / "up_control.dat").write_text("\n".join(lines[:1200]) + "\n")
    with pytest.raises(plot_datasheet.DataError, match="in 1200 points, the output from 0 to 2e-05 s in 2001 points"):
        plot_datasheet.settling_run(folder)

    folder = settling_run(tmp_path / "three")
    time = np.arange(0, 20e-6, 10e-9)
    write(folder / "up_control.dat", time, *(control_line(time, spans) for spans in list(CONTROL_SPANS.values())[:3]))
    with pytest.raises(plot_datasheet.DataError, match="holds 3 vectors instead of the loop lines"):
        plot_datasheet.settling_run(folder)

    folder = settling_run(tmp_path / "between")
    lines = [control_line(time, spans) for spans in CONTROL_SPANS.values()]
    lines[1][900:905] = 0.6
    write(folder / "up_control.dat", time, *lines)
    with pytest.raises(plot_datasheet.DataError, match="loop_bypass_c is at 0.600 V at 9.01e-06 s, between the logic"):
        plot_datasheet.settling_run(folder)

    folder = settling_run(tmp_path / "no_header")
    (folder / "header.spice").unlink()
    with pytest.raises(plot_datasheet.DataError, match="header.spice is missing"):
        plot_datasheet.settling_run(folder)
    (folder / "header.spice").write_text(".param vdd=1.2\n.param vdd=1.08\n")
    with pytest.raises(plot_datasheet.DataError, match="holds 2 vdd parameters"):
        plot_datasheet.settling_run(folder)


# tracking range

def test_tracking_offsets_come_from_the_runs(tmp_path):
    parent = tracking_runs(tmp_path / "runs")
    points = {corner: plot_datasheet.point_folders(parent, corner, ["code", "vos"]) for corner in ("typical",)}
    assert plot_datasheet.tracking_offsets(points, [0, 42], [-20, 20], parent) == [-20, -13, -10, -5, 0, 5, 10, 13, 20]
    with pytest.raises(plot_datasheet.DataError, match="runs at -20, 20 mV, outside the plotted -15 to 15 mV"):
        plot_datasheet.tracking_offsets(points, [0, 42], [-15, 15], parent)
    # ends of the span and zero even where no run holds them
    assert plot_datasheet.tracking_offsets({"typical": {}}, [0], [-20, 20], parent) == [-20, 0, 20]


# command line

def test_command_line_plots(tmp_path, capsys):
    output = tmp_path / "gain.png"
    plot_datasheet.main(["gain", "--run", str(gain_run(tmp_path / "typical")), "--output", str(output)])
    assert output.stat().st_size > 1000
    assert "gain at codes 0, 21, 42: -0.20, 20.80, 41.80 dB" in capsys.readouterr().out

    output = tmp_path / "settling.png"
    plot_datasheet.main(["settling", "--run", str(settling_run(tmp_path / "settling")), "--output", str(output)])
    assert output.stat().st_size > 1000

    output = tmp_path / "settling_corners.png"
    runs = [str(settling_run(tmp_path / "settling_runs" / corner, vdd=vdd))
            for corner, vdd in (("typical", 1.2), ("slow_cold", 1.08))]
    capsys.readouterr()
    plot_datasheet.main(["settling", "--run", *runs, "--output", str(output)])
    assert output.stat().st_size > 1000
    caption = capsys.readouterr().out
    assert "settling bench, schematic, offset loop extracted, typical, slow_cold" in caption
    assert "  slow_cold, code 35 to 5: 6.00 mV before, 0.00 mV after" in caption
    assert ("    high (us after the step): miller_low_c 0.08 to 0.28; loop_bypass_c 0.28 to 5.28; "
            "miller_low_f 0.08 to 0.28; loop_bypass_f 0.28 to 8.28") in caption

    output = tmp_path / "response.png"
    for corner in ("typical", "slow_cold"):
        for code in (0, 21, 42):
            response_run(tmp_path / "channel_ac" / f"{corner}_code_{code}", code)
    plot_datasheet.main(["response", "--runs", str(tmp_path / "channel_ac"), "--output", str(output)])
    assert output.stat().st_size > 1000
    caption = capsys.readouterr().out
    assert "channel_ac bench, schematic, offset loop extracted, typical, slow_cold" in caption
    assert "  code 21, slow_cold: passband 20.90 dB at 1 MHz, -3 dB from 7.50 kHz to 30.0 MHz" in caption

    output = tmp_path / "tracking.png"
    plot_datasheet.main(["tracking", "--runs", str(tracking_runs(tmp_path / "tracking")), "--output", str(output)])
    assert output.stat().st_size > 1000
    assert ("  fast_hot, code 42: -20 mV 8.34, -13 mV 8.05, -10 mV 7.92, -5 mV 7.71, 0 mV 7.50, 5 mV 7.71, "
            "10 mV 7.92, 13 mV 8.05, 20 mV 8.34 kHz") in capsys.readouterr().out


def test_command_line_fails_without_plotting(tmp_path, capsys):
    output = tmp_path / "gain.png"
    fails(["gain", "--run", str(gain_run(tmp_path / "short", "gain_steps_short.txt")), "--output", str(output)],
          capsys, "holds 42 gains")
    fails(["response", "--runs", str(tmp_path / "none"), "--output", str(output)], capsys, "is missing")
    fails(["tracking", "--runs", str(tmp_path), "--output", str(output)], capsys, "holds no run for code 0, 0 mV")
    assert not output.exists()


def test_command_line_fails_for_a_corner_missing(tmp_path, capsys):
    output = tmp_path / "plot.png"
    typical = settling_run(tmp_path / "settling" / "typical")
    fails(["settling", "--run", str(typical), str(tmp_path / "settling" / "slow_cold"), "--output", str(output)],
          capsys, "settling/slow_cold is missing")
    # a corner whose run had another input offset
    other = settling_run(tmp_path / "settling" / "slow_cold")
    for name in ("up", "down"):
        (other / f"{name}.sp").write_text((other / f"{name}.sp").read_text().replace("offset=0.02", "offset=0.01"))
    fails(["settling", "--run", str(typical), str(other), "--output", str(output)], capsys, "is not that of")
    fails(["settling", "--run", str(typical), str(typical), "--output", str(output)],
          capsys, "do not name one corner each")

    for corner, codes in (("typical", (0, 21, 42)), ("slow_cold", (0, 42))):
        for code in codes:
            response_run(tmp_path / "channel_ac" / f"{corner}_code_{code}", code)
    fails(["response", "--runs", str(tmp_path / "channel_ac"), "--output", str(output)],
          capsys, "holds no run for code 21 at slow_cold")

    parent = tracking_runs(tmp_path / "tracking")
    (parent / "slow_cold_code_42_vos_-13m" / "run.log").unlink()
    fails(["tracking", "--runs", str(parent), "--output", str(output)],
          capsys, "slow_cold_code_42_vos_-13m/run.log is missing")
    shutil.rmtree(parent / "slow_cold_code_42_vos_-13m")
    fails(["tracking", "--runs", str(parent), "--output", str(output)],
          capsys, "holds no run for code 42, -13 mV at slow_cold")
    # a set of records from before the negative offsets
    parent = tracking_runs(tmp_path / "positive", ("0", "5m", "10m", "13m", "20m"))
    fails(["tracking", "--runs", str(parent), "--output", str(output)],
          capsys, "holds no run for code 0, -20 mV at typical")
    assert not output.exists()
