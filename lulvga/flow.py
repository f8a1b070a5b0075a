"""The sequencer through the stock OpenROAD flow for ihp-sg13g2, then its route violations and slack."""

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
CORNER_SESSION = FLOW / "corner_slack.tcl"
SDC = FLOW / "constraint.sdc"

# Each corner's Liberty list in the flow, and its factor on the wire R and C of the kit's
# extraction rules, which hold the nominal only
CORNERS = {"slow": ("SLOW_LIB_FILES", 1.1), "fast": ("FAST_LIB_FILES", 0.9)}

ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
                 "detailedroute__antenna__violating__pins")
SLACK = re.compile(r"(?m)^worst slack (max|min) (\S+)\s*$")


class FlowError(RuntimeError):
    pass


def make_command(flow_home, work):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]


def make_environment():
    """The environment without a calling make's flags, whose variables (CORNER, say) would reach ORFS."""
    return {key: value for key, value in os.environ.items()
            if key not in ("MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES", "MAKELEVEL")}


def make_variables(flow_home, work, names):
    """The flow's own values of the named make variables."""
    done = subprocess.run([*make_command(flow_home, work), "-s", *(f"print-{name}" for name in names)],
                          capture_output=True, text=True, env=make_environment())
    if done.returncode != 0:
        raise FlowError(f"make could not print the flow's variables: {done.stderr.strip()[-500:]}")
    values = {}
    for line in done.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if name in names and colon:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow sets no value for {', '.join(missing)}")
    return values


def check_flow_python():
    """ORFS reads its defaults with PYTHON_EXE, which needs yaml; without it the flow runs on wrong settings."""
    python = os.environ.get("PYTHON_EXE", "/usr/bin/python3")
    done = subprocess.run([python, "-c", "import yaml"], capture_output=True)
    if done.returncode != 0:
        raise FlowError(f"ORFS runs its scripts with {python} (PYTHON_EXE), which can't import yaml")


def route_violations(metrics):
    """Detailed-route DRC errors plus antenna nets and pins from the route stage's metrics."""
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics give {key} as {value!r}, not a count")
        total += value
    return total


def drc_report_count(text):
    """Violations listed in a detailed-route DRC report."""
    return len(re.findall(r"(?m)^violation type:", text))


def worst_slacks(text):
    """(setup, hold) worst slack in ns from the report_worst_slack lines of a session log."""
    found = {}
    for side, value in SLACK.findall(text):
        if side in found:
            raise FlowError(f"the session reported its {side} worst slack twice")
        try:
            found[side] = float(value)
        except ValueError:
            raise FlowError(f"worst slack {side} reads {value!r}, not a number") from None
        # OpenSTA gives an unconstrained design a huge or infinite slack.
        if not math.isfinite(found[side]) or abs(found[side]) >= 1e6:
            raise FlowError(f"worst slack {side} is {value}: no path is timed")
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"the session reported no {side} worst slack")
    return found["max"], found["min"]


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"can't read {path}: {error}") from None


def run_flow(flow_home, work, target, log):
    with open(log, "w") as out:
        done = subprocess.run([*make_command(flow_home, work), target], stdout=out, stderr=subprocess.STDOUT,
                              env=make_environment())
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode}; see {log}")


def corner_slack(corner, liberty, rc_factor, odb, rules, folder):
    env = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_ODB=str(odb), FLOW_RCX_RULES=rules,
               FLOW_RC_FACTOR=str(rc_factor), FLOW_SPEF=str(folder / f"{corner}.spef"), FLOW_SDC=str(SDC))
    log = folder / f"slack_{corner}.log"
    with open(log, "w") as out:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(CORNER_SESSION)],
                              cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.startswith("[ERROR")]
    if done.returncode != 0 or errors:
        raise FlowError(f"timing session at {corner} failed: {(errors or [f'exit code {done.returncode}'])[0]}; see {log}")
    try:
        return worst_slacks(text)
    except FlowError as error:
        raise FlowError(f"{error} at {corner}; see {log}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")),
                        help="folder for the flow's work, logs and timing sessions")
    args = parser.parse_args(argv)

    try:
        flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    except KeyError:
        sys.exit("flow failed: FLOW_HOME is not set")
    if not (flow_home / "Makefile").is_file():
        sys.exit(f"flow failed: no Makefile in FLOW_HOME ({flow_home})")

    run_dir = args.run_dir.resolve()
    work = run_dir / "orfs"
    # ORFS rebuilds only what its own dependencies name, so every run starts from an empty folder.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    start = time.monotonic()

    try:
        check_flow_python()
        names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "RCX_RULES", *(key for key, _ in CORNERS.values())]
        paths = make_variables(flow_home, work, names)
        run_flow(flow_home, work, f"{paths['LOG_DIR']}/6_report.log", run_dir / "flow.log")

        results, logs, reports = (pathlib.Path(paths[name]) for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"))
        odb = results / "6_final.odb"
        if not odb.is_file():
            raise FlowError(f"the flow wrote no {odb}")

        metrics = read_json(logs / "5_2_route.json")
        violations = route_violations(metrics)
        drc_report = reports / "5_route_drc.rpt"
        if not drc_report.is_file():
            raise FlowError(f"the flow wrote no {drc_report}")
        listed = drc_report_count(drc_report.read_text(errors="replace"))
        if listed != metrics["detailedroute__route__drc_errors"]:
            raise FlowError(f"{drc_report} lists {listed} violations, the metrics "
                            f"{metrics['detailedroute__route__drc_errors']}")

        slacks = {}
        for corner, (key, rc_factor) in CORNERS.items():
            liberty = paths[key].split()
            if len(liberty) != 1:
                raise FlowError(f"{key} names {len(liberty)} Liberty files, one expected")
            slacks[corner] = corner_slack(corner, liberty[0], rc_factor, odb, paths["RCX_RULES"], run_dir)

        final = read_json(logs / "6_report.json")
        cells = final.get("finish__design__instance__count__stdcell")
        area = final.get("finish__design__instance__area__stdcell")
        if not isinstance(cells, int) or not isinstance(area, (int, float)):
            raise FlowError("the final metrics give no cell count or area")
    except FlowError as error:
        sys.exit(f"flow failed: {error}")

    print(f"flow: {cells} cells, {area:.1f} um2 without fill, {time.monotonic() - start:.0f} s, in {run_dir}",
          file=sys.stderr)
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
