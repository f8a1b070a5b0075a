"""The settling bench's ngspice runs on one corner or mismatch sample, then its measurement."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from lulvga import bench_clock, decode, settling, wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "benches" / "settling.sp"
SEQUENCER_DRIVE = ROOT / "benches" / "sequencer_drive.spice"
SEQUENCER_MODEL = re.compile(r"(?m)^\.include\s+\S*lulvga_sequencer_cosim\.spice\s*$")

# Lines of an ngspice log that make a run worthless
ERRORS = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
                    r"^too (few|many) parameters for subcircuit|measure .* failed")
FALLBACK = "Transient op started"

STEP_TIME = 12.025e-6
RESET = "vreset rst_n 0 pwl(0 0 100n 0 101n {vdd})"
RESET_RELEASE = 101e-9
HANDOVER_LEAD = 2.025e-6
SAMPLE = 20e-9

# Loop settling before each step where the operating point fails: restore, then tracking for
# four of its 25 us time constants, so the bypass switches' kick has died down
PRESETTLE = 10e-6
TRACKING = 100e-6
DRIFT_SPAN = 5e-6

OUTPUT = "let output = v(outp) - v(outn)"
LOOPS = ("xchannel.xcoarse.xloop", "xchannel.xfine.xloop")


def netlist_text(vvp):
    """benches/settling.sp with its project includes resolved and the sequencer model pointing at vvp."""
    text = CIRCUIT.read_text().replace("$ROOT", str(ROOT))
    drive = SEQUENCER_DRIVE.read_text()
    if not SEQUENCER_MODEL.search(drive):
        raise RuntimeError(f"{SEQUENCER_DRIVE} no longer includes the sequencer model")
    # ngspice lowers the case of sim_args, so the vvp file is linked into the run folder.
    drive = SEQUENCER_MODEL.sub(f'.model lulvga_sequencer_cosim d_cosim simulation="ivlng" sim_args=["./{vvp}"]', drive)
    line = f".include {ROOT}/benches/sequencer_drive.spice"
    if line not in text:
        raise RuntimeError(f"{CIRCUIT} no longer includes the sequencer drive")
    if RESET not in text:
        raise RuntimeError(f"{CIRCUIT} no longer releases reset at {RESET_RELEASE:g} s")
    title, body = text.split("\n", 1)
    return body.replace(line, drive)


def deck(name, parameters, control, vvp, clock_spans):
    lines = [f"* settling bench, run {name}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [".param " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items())]
    lines += [netlist_text(vvp), f"vclock clk 0 {bench_clock.pwl(clock_spans)}", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, parameters, control, vvp, clock_spans):
    """Run one deck in folder; return its log text. Raises RuntimeError on any ngspice error."""
    path = folder / f"{name}.sp"
    path.write_text(deck(name, parameters, control, vvp, clock_spans))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.split("\n") if ERRORS.search(line)]
    if done.returncode != 0 or found:
        raise RuntimeError(f"ngspice run {name} failed: {(found or [f'exit code {done.returncode}'])[0]}; see {log}")
    return text


def printed(text, name, run):
    """The value that the run's log printed as 'name = number'."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise RuntimeError(f"run {run} printed {name} {len(found)} times")
    return float(found[0])


def operating_point(folder, code, offset, vvp):
    """The output at code in volts from ngspice's operating point, and whether that fell back to
    its transient op, which leaves the loops unsettled."""
    parameters = dict(first=code, second=code, step=1, handover=1, presettle=0, offset=offset)
    name = f"op_code{code}"
    loops = [f"print v({loop}.{node}p) - v({loop}.{node}n)" for loop in LOOPS for node in "xy"]
    text = simulate(folder, name, parameters, ["op", OUTPUT, "print output", *loops], vvp,
                    bench_clock.spans([RESET_RELEASE]))
    return printed(text, "output", name), FALLBACK in text


def settled_before(path, start):
    """The output of a step run just before its step, and its drift over the DRIFT_SPAN before."""
    time, values = wrdata.read(path)
    if values.shape[1] != 1 or not time[0] <= start - DRIFT_SPAN < start <= time[-1]:
        raise ValueError(f"{path} does not hold one output vector over the {DRIFT_SPAN:g} s before {start:g} s")
    output = values[:, 0]
    return np.interp(start, time, output), np.interp(start, time, output) - np.interp(start - DRIFT_SPAN, time, output)


def step_run(folder, name, first, second, offset, start, window, presettle, vvp):
    """Transient from the operating point at first, stepping to second at start; the output in name.dat,
    the loops' X and Y in name_loops.dat and the four switch gates in name_control.dat.
    Returns whether its operating point fell back to ngspice's transient op."""
    stop = start + window + 0.1e-6
    parameters = dict(first=first, second=second, step=start, handover=start - HANDOVER_LEAD,
                      presettle=presettle, offset=offset)
    nodes = [f"v({loop}.{node})" for loop in LOOPS for node in ("xp", "xn", "yp", "yn")]
    # the offset loops' switch gates, top-level nets of benches/settling.sp
    gates = [f"v({line})" for line in decode.LOOP_LINES]
    control = ["save outp outn " + " ".join(nodes + gates), f"tran {SAMPLE:g} {stop:g} 0 {SAMPLE:g}",
               "linearize v(outp) v(outn) " + " ".join(nodes + gates), OUTPUT]
    for loop, stage in zip(LOOPS, ("coarse", "fine")):
        control += [f"let {stage}_x = v({loop}.xp) - v({loop}.xn)", f"let {stage}_y = v({loop}.yp) - v({loop}.yn)"]
    control += [f"wrdata {name}.dat output", f"wrdata {name}_loops.dat coarse_x coarse_y fine_x fine_y",
                f"wrdata {name}_control.dat " + " ".join(gates)]
    clock_spans = bench_clock.spans([RESET_RELEASE, start])
    text = simulate(folder, name, parameters, control, vvp, clock_spans)
    check_sequences(folder / f"{name}_control.dat", start - HANDOVER_LEAD, start, clock_spans[-1][1])
    return FALLBACK in text


def check_sequences(path, handover, start, clock_stop):
    """Raise ValueError unless every offset-loop line is low from the handover to the step, which
    shows that the reset sequence ended while the clock ran, and again a clock before the clock
    stops, so the step's sequence ended too."""
    time, values = wrdata.read(path)
    if values.shape[1] != len(decode.LOOP_LINES) or time[-1] < clock_stop:
        raise ValueError(f"{path} does not hold the {len(decode.LOOP_LINES)} loop lines up to {clock_stop:g} s")
    high = np.any(values > float(os.environ["SIGNOFF_VDD"]) / 2, axis=1)
    waiting = (time > handover + bench_clock.PERIOD) & (time < start)
    if np.any(high[waiting]):
        raise ValueError(f"{path}: a loop line is high between the handover and the step, so the reset "
                         "sequence had not ended")
    if np.any(high[time >= clock_stop - bench_clock.PERIOD]):
        raise ValueError(f"{path}: a loop line is high when the clock stops at {clock_stop:g} s")


def code_number(text):
    """A gain code from the command line or from signoff, which may write it as 20.0."""
    value = float(text)
    if value != int(value) or not 0 <= value < 64:
        raise argparse.ArgumentTypeError(f"{text} is not a 6-bit code")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # a recorded run may give the pair as signoff parameters (first, second)
    parser.add_argument("--first", type=code_number, default=os.environ.get("SIGNOFF_FIRST", "5"))
    parser.add_argument("--second", type=code_number, default=os.environ.get("SIGNOFF_SECOND", "35"))
    parser.add_argument("--offset", type=float, default=20e-3, help="differential input offset in V")
    parser.add_argument("--window", type=float, default=22e-6, help="judged time after each step in s")
    parser.add_argument("--tol", type=float, default=10e-3, help="error band in V")
    parser.add_argument("--step-time", type=float, default=STEP_TIME,
                        help="time of each step in s; the sequencer must finish its reset sequence 2 us before")
    parser.add_argument("--sequencer", default="build/rtl/lulvga_sequencer_cosim.vvp", help="compiled sequencer")
    args = parser.parse_args(argv)

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    sequencer = (ROOT / args.sequencer).resolve()
    if not sequencer.is_file():
        print(f"settling: {sequencer} is missing; run make rtl", file=sys.stderr)
        sys.exit(1)
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(sequencer)

    try:
        points, fell_back = {}, {}
        for code in (args.first, args.second):
            points[code], fell_back[code] = operating_point(folder, code, args.offset, link.name)

        # Where an operating point fell back, each step run settles the loops at its first code
        # before the step, and the other step run's value before its step is the target.
        fallback = any(fell_back.values())
        start = args.step_time + (PRESETTLE + TRACKING) * fallback
        runs = (("up", args.first, args.second), ("down", args.second, args.first))
        # one after the other, since signoff already gives every core a bench
        fell = [step_run(folder, name, first, second, args.offset, start, args.window, PRESETTLE * fallback, link.name)
                for name, first, second in runs]
        drifts = {}
        for (name, first, second), fell_back_here in zip(runs, fell):
            if fell_back_here and not fallback:
                raise RuntimeError(f"the operating point of run {name} fell back to ngspice's transient op, "
                                   "though the operating-point run converged")
            if fallback:
                points[first], drifts[first] = settled_before(folder / f"{name}.dat", start)
        steps = [f"--step={name}={folder / name}.dat:{start!r}:{start + args.window!r}:{points[first]!r}:{points[second]!r}"
                 for name, first, second in runs]
    except (RuntimeError, OSError, ValueError) as problem:
        print(f"settling: {problem}", file=sys.stderr)
        sys.exit(1)

    for code in (args.first, args.second):
        print(f"op_code{code}_mv = {points[code] * 1e3:.4f}")
        if code in drifts:
            print(f"hold_drift_code{code}_mv = {drifts[code] * 1e3:.4f}")
    settling.main([*steps, f"--tol={args.tol!r}", "--min-window=20e-6", f"--drift-span={DRIFT_SPAN!r}",
                   "--start-tol=1e-3"])


if __name__ == "__main__":
    main()
