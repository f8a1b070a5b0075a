import pathlib
import subprocess
import sys

import numpy as np
import pytest

from lulvga import settling, settling_bench
from wrdata_files import write

CASES = pathlib.Path(__file__).parent / "cases"
TIME = np.arange(0, 40e-6 + 1e-12, 10e-9)


def response(before, target, amplitude, tau, start=10e-6):
    """Output at before until start, then target plus a decaying excursion of amplitude."""
    return np.where(TIME <= start, before, target + amplitude * np.exp(-(TIME - start) / tau))


def step(path, name="up", start=10e-6, end=32e-6, before=0.0, target=0.0):
    return f"--step={name}={path}:{start}:{end}:{before}:{target}"


def run(capsys, *steps, start_tol="1e-3"):
    settling.main([*steps, "--tol=0.01", "--min-window=20e-6", "--drift-span=5e-6", f"--start-tol={start_tol}"])
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def fails(capsys, *steps, **options):
    with pytest.raises(SystemExit) as exit_info:
        run(capsys, *steps, **options)
    out, err = capsys.readouterr()
    assert exit_info.value.code not in (0, None)
    assert out == "" and err


def test_settles_at_tau_ln_ratio_around_the_new_point(tmp_path, capsys):
    # From 1 mV to a point at 5 mV with a 200 mV excursion: 1 us x ln(20). Judged against 0 V, or
    # with the error's sign swapped, it would read ln(40) or never settle.
    write(tmp_path / "e.txt", TIME, response(1e-3, 5e-3, 0.2, 1e-6))
    figures = run(capsys, step(tmp_path / "e.txt", before=1e-3, target=5e-3))
    assert figures["settle_up_us"] == pytest.approx(np.log(20), abs=0.005)
    assert figures["settle_us"] == pytest.approx(np.log(20), abs=0.005)
    assert figures["start_error_up_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["end_error_up_mv"] == pytest.approx(0.2e3 * np.exp(-22), abs=1e-6)


def test_negative_excursion_counts_by_magnitude(tmp_path, capsys):
    write(tmp_path / "e.txt", TIME, response(0, 0, -0.2, 0.5e-6))
    assert run(capsys, step(tmp_path / "e.txt"))["settle_us"] == pytest.approx(0.5 * np.log(20), abs=0.005)


def test_last_exit_from_band_counts_not_first_entry(tmp_path, capsys):
    output = response(0, 0, 0.1, 0.5e-6) + np.where((TIME >= 14e-6) & (TIME <= 15e-6), 0.02, 0.0)
    write(tmp_path / "e.txt", TIME, output)
    assert run(capsys, step(tmp_path / "e.txt"))["settle_us"] == pytest.approx(5.0, abs=0.02)


def test_drift_is_the_rise_over_the_last_span_with_its_sign(tmp_path, capsys):
    # A creep of +0.4 mV/us from the step: +2 mV over the last 5 us, and the end 8.8 mV above the point.
    creep = np.where(TIME <= 10e-6, 0, 400 * (TIME - 10e-6))
    write(tmp_path / "up.txt", TIME, creep)
    figures = run(capsys, step(tmp_path / "up.txt"))
    assert figures["drift_up_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["end_error_up_mv"] == pytest.approx(8.8, abs=1e-6)
    assert figures["settle_up_us"] == 0

    write(tmp_path / "down.txt", TIME, -creep)
    figures = run(capsys, step(tmp_path / "down.txt", name="down"))
    assert figures["drift_down_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["end_error_down_mv"] == pytest.approx(-8.8, abs=1e-6)


def test_start_error_is_the_distance_from_the_old_point(tmp_path, capsys):
    write(tmp_path / "e.txt", TIME, response(3.3e-3, 3e-3, 0.1, 1e-6))
    figures = run(capsys, step(tmp_path / "e.txt", before=3e-3, target=3e-3))
    assert figures["start_error_up_mv"] == pytest.approx(0.3, abs=1e-6)
    fails(capsys, step(tmp_path / "e.txt", before=3e-3, target=3e-3), start_tol="0.2e-3")


def test_each_step_reads_its_own_file_and_the_worst_is_reported(tmp_path, capsys):
    write(tmp_path / "slow.txt", TIME, response(0, 0, 0.2, 1e-6))
    write(tmp_path / "fast.txt", TIME, response(0, 0, 0.2, 0.5e-6))
    figures = run(capsys, step(tmp_path / "slow.txt", "up"), step(tmp_path / "fast.txt", "down"))
    assert figures["settle_up_us"] == pytest.approx(np.log(20), abs=0.005)
    assert figures["settle_down_us"] == pytest.approx(0.5 * np.log(20), abs=0.005)
    assert figures["settle_us"] == pytest.approx(np.log(20), abs=0.005)

    figures = run(capsys, step(tmp_path / "fast.txt", "up"), step(tmp_path / "slow.txt", "down"))
    assert figures["settle_up_us"] == pytest.approx(0.5 * np.log(20), abs=0.005)
    assert figures["settle_us"] == pytest.approx(np.log(20), abs=0.005)


def test_error_inside_band_throughout_is_zero(tmp_path, capsys):
    write(tmp_path / "e.txt", TIME, response(0, 0, 0.005, 1e-6))
    assert run(capsys, step(tmp_path / "e.txt"))["settle_us"] == 0


def test_never_settled_fails(tmp_path, capsys):
    write(tmp_path / "e.txt", TIME, response(0, 0, 0.2, 20e-6))
    fails(capsys, step(tmp_path / "e.txt"))


@pytest.mark.parametrize("start, end", [(10e-6, 25e-6), (25e-6, 45e-6), (0, 22e-6)])
def test_window_short_or_outside_the_data_fails(tmp_path, capsys, start, end):
    write(tmp_path / "e.txt", TIME, response(0, 0, 0.2, 1e-6))
    fails(capsys, step(tmp_path / "e.txt", start=start, end=end))


def test_two_vectors_or_two_steps_of_one_name_fail(tmp_path, capsys):
    write(tmp_path / "two.txt", TIME, response(0, 0, 0.2, 1e-6), response(0, 0, 0.2, 1e-6))
    fails(capsys, step(tmp_path / "two.txt"))
    write(tmp_path / "one.txt", TIME, response(0, 0, 0.2, 1e-6))
    fails(capsys, step(tmp_path / "one.txt"), step(tmp_path / "one.txt"))


@pytest.mark.parametrize("name", ["wrdata_truncated.txt", "wrdata_error_text.txt", "absent.txt"])
def test_bad_file_fails(capsys, name):
    fails(capsys, step(CASES / name, start=1e-6, end=21e-6))


@pytest.mark.parametrize("text", ["up=file.txt:10e-6:32e-6:0", "up=file.txt:10e-6:32e-6:0:x", "file.txt:1:2:3:4",
                                  "up=file.txt:10e-6:32e-6:0:nan"])
def test_garbled_step_fails(capsys, text):
    with pytest.raises(SystemExit) as exit_info:
        run(capsys, f"--step={text}")
    assert exit_info.value.code not in (0, None)


def test_command_line_exit_status(tmp_path):
    write(tmp_path / "e.txt", TIME, response(0, 0, 0.2, 20e-6))
    done = subprocess.run([sys.executable, "-m", "lulvga.settling", step(tmp_path / "e.txt"), "--tol=0.01",
                           "--min-window=20e-6", "--drift-span=5e-6", "--start-tol=1e-3"],
                          cwd=CASES.parents[1], capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and "step up" in done.stderr


def test_bench_reads_one_printed_value():
    log = "Warning: something\noutput = 5.7078517062e-03\n"
    assert settling_bench.printed(log, "output", "op") == pytest.approx(5.7078517062e-3)
    for broken in ("output = failed\n", "", log + log):
        with pytest.raises((RuntimeError, ValueError)):
            settling_bench.printed(broken, "output", "op")


def test_bench_netlist_links_the_sequencer_and_keeps_the_channel_first():
    text = settling_bench.netlist_text("sequencer.vvp")
    assert 'sim_args=["./sequencer.vvp"]' in text and "lulvga_sequencer_cosim.spice" not in text
    depth, instances = 0, []
    for line in text.lower().split("\n"):
        depth += line.startswith(".subckt") - line.startswith(".ends")
        if depth == 0 and line.startswith("x"):
            instances.append(line.split()[0])
    assert instances[0] == "xchannel"


def test_bench_flags_an_operating_point_from_the_transient_fallback(monkeypatch, tmp_path):
    def simulate(folder, name, parameters, control, vvp, clock_spans):
        return "Note: Transient op started\noutput = 0.5\n" if parameters["first"] == 35 else "output = 1.5e-3\n"

    monkeypatch.setattr(settling_bench, "simulate", simulate)
    assert settling_bench.operating_point(tmp_path, 5, 20e-3, "s.vvp") == (1.5e-3, False)
    assert settling_bench.operating_point(tmp_path, 35, 20e-3, "s.vvp") == (0.5, True)


def test_bench_step_run_writes_the_control_lines_apart(monkeypatch, tmp_path):
    decks = {}

    def simulate(folder, name, parameters, control, vvp, clock_spans):
        decks[name] = control
        decks["clock"] = clock_spans
        return ""

    checks = []
    monkeypatch.setattr(settling_bench, "simulate", simulate)
    monkeypatch.setattr(settling_bench, "check_sequences", lambda *args: checks.append(args))
    assert settling_bench.step_run(tmp_path, "up", 5, 35, 20e-3, 12e-6, 22e-6, 0, "s.vvp") is False
    gates = "v(miller_low_c) v(loop_bypass_c) v(miller_low_f) v(loop_bypass_f)"
    save, linearize = decks["up"][0], decks["up"][2]
    assert save.startswith("save outp outn ") and save.endswith(gates)
    assert linearize.startswith("linearize v(outp) v(outn) ") and linearize.endswith(gates)
    # the clock runs from 0 through the reset sequence and again from 0.5 us before the step
    assert [start for start, _ in decks["clock"]] == [0.0, pytest.approx(11.5e-6)]
    assert checks == [(tmp_path / "up_control.dat", pytest.approx(12e-6 - 2.025e-6), 12e-6, decks["clock"][-1][1])]
    assert decks["up"][-3:] == ["wrdata up.dat output", "wrdata up_loops.dat coarse_x coarse_y fine_x fine_y",
                                f"wrdata up_control.dat {gates}"]


def test_bench_reads_the_settled_value_and_drift_before_a_step(tmp_path):
    # creeping up by 0.1 mV/us to 3 mV at the step, then a step that must not count
    output = np.where(TIME <= 20e-6, 3e-3 - 100 * (20e-6 - TIME), 0.3)
    write(tmp_path / "e.txt", TIME, output)
    value, drift = settling_bench.settled_before(tmp_path / "e.txt", 20e-6)
    assert value == pytest.approx(3e-3, abs=1e-9) and drift == pytest.approx(0.5e-3, abs=1e-9)
    with pytest.raises(ValueError):
        settling_bench.settled_before(tmp_path / "e.txt", 3e-6)


@pytest.mark.parametrize("text, code", [("20", 20), ("20.0", 20), ("0", 0), ("63", 63)])
def test_code_from_signoff_parameters(text, code):
    assert settling_bench.code_number(text) == code


@pytest.mark.parametrize("text", ["20.5", "64", "-1", "twenty", ""])
def test_bad_code_fails(text):
    with pytest.raises((settling_bench.argparse.ArgumentTypeError, ValueError)):
        settling_bench.code_number(text)


def control_file(path, high_until):
    """Four loop lines, all high from 11.8 us until high_until, low elsewhere."""
    time = np.arange(0, 22e-6, 20e-9)
    line = np.where((time >= 11.8e-6) & (time < high_until), 1.2, 0.0)
    write(path, time, *([line] * 4))


def test_sequences_that_end_while_the_clock_runs_pass(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    control_file(tmp_path / "c.dat", 20e-6)
    settling_bench.check_sequences(tmp_path / "c.dat", 10e-6, 11.8e-6, 20.7e-6)


@pytest.mark.parametrize("handover, clock_stop", [(10e-6, 20.02e-6), (11.0e-6, 20.7e-6), (10e-6, 30e-6)])
def test_sequences_still_running_fail(tmp_path, monkeypatch, handover, clock_stop):
    # a line high when the clock stops, a line high after the handover, and a file that ends early
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    control_file(tmp_path / "c.dat", 20e-6)
    with pytest.raises(ValueError):
        settling_bench.check_sequences(tmp_path / "c.dat", handover, 12.2e-6 if handover == 11.0e-6 else 11.8e-6,
                                       clock_stop)
