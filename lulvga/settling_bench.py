"""The settling bench's ngspice runs on one corner or mismatch sample, then its measurement."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

from lulvga import settling

ROOT = pathlib.Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "benches" / "settling.sp"
SEQUENCER_DRIVE = ROOT / "benches" / "sequencer_drive.spice"
SEQUENCER_MODEL = re.compile(r"(?m)^\.include\s+\S*lulvga_sequencer_cosim\.spice\s*$")

# Lines of an ngspice log that make a run worthless
ERRORS = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
                    r"^too (few|many) parameters for subcircuit|measure .* failed")
FALLBACK = "Transient op started"

STEP_TIME = 10.025e-6
HANDOVER_LEAD = 2.025e-6
SAMPLE = 20e-9

# Loop settling where the operating point fails: restore, then tracking for four of its 25 us
# time constants, so the bypass switch's charge kick has died down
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
    title, body = text.split("\n", 1)
    return body.replace(line, drive)


def deck(name, parameters, control, vvp):
    lines = [f"* settling bench, run {name}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [".param " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items())]
    lines += [netlist_text(vvp), ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, parameters, control, vvp):
    """Run one deck in folder; return its log text. Raises RuntimeError on any ngspice error."""
    path = folder / f"{name}.sp"
    path.write_text(deck(name, parameters, control, vvp))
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
    """The output at code in volts, from ngspice's operating point or, where that falls back to its
    transient op, from the end of a loop-settling transient. Also the drift over that transient's
    last DRIFT_SPAN (None after a plain operating point)."""
    parameters = dict(first=code, second=code, step=1, handover=1, presettle=0, offset=offset)
    name = f"op_code{code}"
    loops = [f"print v({loop}.{node}p) - v({loop}.{node}n)" for loop in LOOPS for node in "xy"]
    text = simulate(folder, name, parameters, ["op", OUTPUT, "print output", *loops], vvp)
    if FALLBACK not in text:
        return printed(text, "output", name), None

    stop = PRESETTLE + TRACKING
    name = f"hold_code{code}"
    parameters.update(presettle=PRESETTLE, handover=stop + 1e-6, step=stop + 1e-6)
    control = ["save outp outn", f"tran {SAMPLE:g} {stop:g} 0 {SAMPLE:g}", OUTPUT,
               f"meas tran at_end find output at={stop:g}", f"meas tran at_drift find output at={stop - DRIFT_SPAN:g}",
               "let settled = at_end", "let drift = at_end - at_drift", "print settled", "print drift"]
    text = simulate(folder, name, parameters, control, vvp)
    return printed(text, "settled", name), printed(text, "drift", name)


def step_run(folder, name, first, second, offset, start, window, presettle, vvp):
    """Transient from the operating point at first, stepping to second at start; the output in name.dat.
    Returns whether its operating point fell back to ngspice's transient op."""
    stop = start + window + 0.1e-6
    parameters = dict(first=first, second=second, step=start, handover=start - HANDOVER_LEAD,
                      presettle=presettle, offset=offset)
    nodes = [f"v({loop}.{node})" for loop in LOOPS for node in ("xp", "xn", "yp", "yn")]
    control = ["save outp outn " + " ".join(nodes), f"tran {SAMPLE:g} {stop:g} 0 {SAMPLE:g}",
               "linearize v(outp) v(outn) " + " ".join(nodes), OUTPUT]
    for loop, stage in zip(LOOPS, ("coarse", "fine")):
        control += [f"let {stage}_x = v({loop}.xp) - v({loop}.xn)", f"let {stage}_y = v({loop}.yp) - v({loop}.yn)"]
    control += [f"wrdata {name}.dat output", f"wrdata {name}_loops.dat coarse_x coarse_y fine_x fine_y"]
    text = simulate(folder, name, parameters, control, vvp)
    return FALLBACK in text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--first", type=int, default=5)
    parser.add_argument("--second", type=int, default=35)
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
        points, drifts = {}, {}
        for code in (args.first, args.second):
            points[code], drifts[code] = operating_point(folder, code, args.offset, link.name)
        # where an operating point failed, both steps start after the loop-settling transient
        fallback = any(drift is not None for drift in drifts.values())
        start = args.step_time + (PRESETTLE + TRACKING) * fallback
        steps = []
        for name, first, second in (("up", args.first, args.second), ("down", args.second, args.first)):
            if step_run(folder, name, first, second, args.offset, start, args.window,
                        PRESETTLE * fallback, link.name) and not fallback:
                raise RuntimeError(f"the operating point of run {name} fell back to ngspice's transient op, "
                                   "though the operating-point run converged")
            steps.append(f"--step={name}={folder / name}.dat:{start!r}:{start + args.window!r}:"
                         f"{points[first]!r}:{points[second]!r}")
    except RuntimeError as problem:
        print(f"settling: {problem}", file=sys.stderr)
        sys.exit(1)

    for code in (args.first, args.second):
        print(f"op_code{code}_mv = {points[code] * 1e3:.4f}")
        if drifts[code] is not None:
            print(f"hold_drift_code{code}_mv = {drifts[code] * 1e3:.4f}")
    settling.main([*steps, f"--tol={args.tol!r}", "--min-window=20e-6", f"--drift-span={DRIFT_SPAN!r}",
                   "--start-tol=1e-3"])


if __name__ == "__main__":
    main()
