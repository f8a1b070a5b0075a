"""The model bench: block runs at one corner give the model its parameters, and the transistor
channel's AC at the same corner is what the model's high-pass corner is held against."""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from lulvga import bench_clock, model, wrdata
from lulvga.settling_bench import ERRORS, FALLBACK

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
PARAMETER_FILE = "model_parameters.json"


class BenchError(RuntimeError):
    pass


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise BenchError(f"expected one '{old}' in {where}")
    return text.replace(old, new)


def probe_channel():
    """Copies of the stages and the channel with each stage's core nodes on ports."""
    coarse = (CELLS / "lulvga_stage_coarse.spice").read_text()
    coarse = replace_once(coarse, ".subckt lulvga_stage_coarse vdd vss inp inn outp outn nbias",
                          ".subckt lulvga_stage_coarse_probe vdd vss inp inn outp outn corep coren nbias", "coarse stage")
    coarse = replace_once(coarse, ".ends lulvga_stage_coarse", ".ends lulvga_stage_coarse_probe", "coarse stage")
    fine = (CELLS / "lulvga_stage_fine.spice").read_text()
    fine = replace_once(fine, ".subckt lulvga_stage_fine vdd vss inp inn outp outn nbias",
                        ".subckt lulvga_stage_fine_probe vdd vss inp inn outp outn corep coren nbias", "fine stage")
    fine = replace_once(fine, ".ends lulvga_stage_fine", ".ends lulvga_stage_fine_probe", "fine stage")
    channel = (CELLS / "lulvga_channel.spice").read_text()
    channel = replace_once(channel, ".subckt lulvga_channel vdd vss inp inn outp outn coarse_hi",
                           ".subckt lulvga_channel_probe vdd vss inp inn outp outn coarse_corep coarse_coren"
                           " fine_corep fine_coren coarse_hi", "channel")
    channel = replace_once(channel, "xcoarse vdd vss inp inn midp midn nbias pbias coarse_hi miller_low_c loop_bypass_c"
                           " lulvga_stage_coarse",
                           "xcoarse vdd vss inp inn midp midn coarse_corep coarse_coren nbias pbias coarse_hi"
                           " miller_low_c loop_bypass_c lulvga_stage_coarse_probe", "channel")
    channel = replace_once(channel, "xfine vdd vss midp midn outp outn nbias pbias",
                           "xfine vdd vss midp midn outp outn fine_corep fine_coren nbias pbias", "channel")
    channel = replace_once(channel, "+ miller_low_f loop_bypass_f lulvga_stage_fine\n",
                           "+ miller_low_f loop_bypass_f lulvga_stage_fine_probe\n", "channel")
    channel = replace_once(channel, ".ends lulvga_channel", ".ends lulvga_channel_probe", "channel")
    return "\n".join(["* probe copies written by lulvga.model_bench", coarse, fine, channel])


def deck(template, parameters, extra=""):
    """A bench deck from its template, with the corner's header and netlist and its parameters set."""
    title, body = (BENCHES / template).read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT)).replace("$VDD", os.environ["SIGNOFF_VDD"])
    for name, value in parameters.items():
        body, count = re.subn(rf"(?m)^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value!r}", body)
        if count != 1:
            raise BenchError(f"{template} sets parameter {name} {count} times")
    lines = [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             extra, body]
    return "\n".join(lines)


def simulate(folder, name, text, figures=True):
    """Run one deck; return the figures it wrote to values.txt (renamed NAME_values.txt).

    Any error line, a failed measure or the transient fallback fails the run.
    """
    (folder / f"{name}.sp").write_text(text)
    values = folder / "values.txt"
    values.unlink(missing_ok=True)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.split("\n") if ERRORS.search(line)]
    if FALLBACK in text:
        found.append("the operating point fell back to ngspice's transient op")
    if done.returncode != 0 or found:
        raise BenchError(f"ngspice run {name} failed: {(found or [f'exit code {done.returncode}'])[0]}; see {log}")
    if not figures:
        return ""
    if not values.is_file():
        raise BenchError(f"ngspice run {name} wrote no values.txt; see {log}")
    return values.replace(folder / f"{name}_values.txt").read_text()


def printed(text, name, run):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise BenchError(f"run {run} printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"run {run} printed {name} as {found[0]!r}") from None
    if not np.isfinite(value):
        raise BenchError(f"run {run} printed {name} as {value}")
    return value


def stage_run(folder, code):
    """R1, Abuf and R2 of both stages, and their levels, at one code."""
    name = f"stages_code{code}"
    text = simulate(folder, name, deck("model_stages.sp", {"code": code}, probe_channel()))
    value = {key: printed(text, key, name) for key in
             ("mid_cm", "out_cm", "coarse_core_cm", "fine_core_cm", "input", "coarse_core", "mid", "fine_core",
              "output", "coarse_r1", "fine_r1")}
    # the core drive is 1 A differential, so the core voltage is R1 in ohms
    return {
        "levels": {key: value[key] for key in ("mid_cm", "out_cm", "coarse_core_cm", "fine_core_cm")},
        "coarse": {"r1": value["coarse_r1"], "abuf": value["mid"] / value["coarse_core"],
                   "r2": 2 * value["coarse_r1"] * value["input"] / value["coarse_core"]},
        "fine": {"r1": value["fine_r1"], "abuf": value["output"] / value["fine_core"],
                 "r2": 2 * value["fine_r1"] * value["mid"] / value["fine_core"]},
    }


def loop_run(folder, stage, out_cm, core_cm):
    """The offset loop's Gm, R, bypass, C1, Cx, Miller gains and swing, and its X-referred noise."""
    name = f"offset_loop_{stage}"
    text = simulate(folder, name, deck("model_offset_loop.sp", {"out_cm": out_cm, "core_cm": core_cm}))
    value = {key: printed(text, key, name) for key in
             ("gm", "miller_dc", "y_max", "y_min", "r_track", "c_track", "a_track", "c_low", "a_low", "r_bypass",
              "miller_pole_high", "miller_pole_low")}
    c1 = (value["c_track"] - value["c_low"]) / (value["a_track"] - value["a_low"])
    frequency, values = wrdata.read(folder / "loop_noise.dat")
    (folder / "loop_noise.dat").rename(folder / f"loop_noise_{stage}.dat")
    gm = abs(value["gm"])
    parameters = {"gm": gm, "r_sense": value["r_track"], "r_bypass": value["r_bypass"], "c1": c1,
                  "cx": value["c_track"] - c1 * (1 + value["a_track"]), "miller_high": value["a_track"],
                  "miller_low": value["a_low"], "y_swing": (value["y_max"] - value["y_min"]) / 2,
                  "miller_pole_high": value["miller_pole_high"], "miller_pole_low": value["miller_pole_low"]}
    return parameters, frequency, values[:, 0] / gm, value["miller_dc"]


def opamp_run(folder, in_cm):
    name = "opamp_noise"
    simulate(folder, name, deck("model_opamp_noise.sp", {"in_cm": in_cm}), figures=False)
    frequency, values = wrdata.read(folder / "opamp_noise.dat")
    return frequency, values[:, 0]


def channel_run(folder, code):
    """The transistor channel's high-pass corner and passband, from the channel bench's own deck."""
    name = f"channel_code{code}"
    text = replace_once(deck("channel_ac.sp", {"code": code}), "\n.endc\n",
                        '\necho "hpf_khz = $&hpf" >> values.txt\necho "passband_db = $&passband" >> values.txt\n.endc\n',
                        "channel_ac.sp")
    values = simulate(folder, name, text)
    (folder / "channel_ac.dat").rename(folder / f"channel_code{code}.dat")
    return printed(values, "hpf_khz", name) * 1e3, printed(values, "passband_db", name)


def windows():
    """The sequencer's low-gain window and each stage's restore window in clocks, from the RTL's
    parameter defaults: (fast, coarse restore, fine restore)."""
    try:
        return bench_clock.windows()
    except (OSError, ValueError) as problem:
        raise BenchError(str(problem)) from problem


def parameters(folder, codes):
    runs = {code: stage_run(folder, code) for code in codes}
    levels = runs[codes[0]]["levels"]
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temperature": float(os.environ["SIGNOFF_TEMP"]),
              "stages": {}, "noise": {}}
    record["fast_cycles"], record["restore_coarse_cycles"], record["restore_fine_cycles"] = windows()
    for stage, count in (("coarse", 2), ("fine", 22)):
        r2 = {}
        for code, run in runs.items():
            r2[model.taps(code)[stage == "fine"]] = run[stage]["r2"]
        record["stages"][stage] = {
            "r1": float(np.mean([run[stage]["r1"] for run in runs.values()])),
            "abuf": float(np.mean([run[stage]["abuf"] for run in runs.values()])),
            "r2": {str(tap): value for tap, value in sorted(r2.items())}}
    out_levels = {"coarse": (levels["mid_cm"], levels["coarse_core_cm"]),
                  "fine": (levels["out_cm"], levels["fine_core_cm"])}
    miller_dc = {}
    for stage, (out_cm, core_cm) in out_levels.items():
        loop, frequency, noise, miller_dc[stage] = loop_run(folder, stage, out_cm, core_cm)
        record["stages"][stage].update(loop)
        record["noise"][f"{stage}_loop"] = noise.tolist()
    opamp_frequency, opamp = opamp_run(folder, 0.29)
    if not np.allclose(opamp_frequency, frequency):
        raise BenchError("the op-amp and loop noise runs used different frequencies")
    record["noise"]["frequency"] = frequency.tolist()
    record["noise"]["opamp"] = opamp.tolist()
    return record, runs, miller_dc


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", default="0,42", help="codes whose taps are measured, comma-separated")
    parser.add_argument("--compare", default="0,42", help="codes at which the transistor channel is run")
    parser.add_argument("--records", action="store_true",
                        help="also the records: gain error over every code, integrated noise, settling over every pair")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    codes = [int(code) for code in args.codes.split(",")]
    compare = [int(code) for code in args.compare.split(",") if code]

    try:
        record, runs, miller_dc = parameters(folder, codes)
        (folder / PARAMETER_FILE).write_text(json.dumps(record, indent=1) + "\n")
        channel = model.from_dict(record)
        transistor = {code: channel_run(folder, code) for code in compare}
    except (BenchError, OSError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)

    for name, stage in (("coarse", channel.coarse), ("fine", channel.fine)):
        print(f"{name}_gm_ms = {stage.gm * 1e3:.4f}")
        print(f"{name}_r1_kohm = {stage.r1 / 1e3:.4f}")
        print(f"{name}_abuf = {stage.abuf:.4f}")
        print(f"{name}_loop_gain = {stage.loop_gain():.3f}")
        print(f"{name}_r_sense_mohm = {stage.r_sense / 1e6:.4f}")
        print(f"{name}_r_bypass_kohm = {stage.r_bypass / 1e3:.3f}")
        print(f"{name}_c1_pf = {stage.c1 * 1e12:.4f}")
        print(f"{name}_cx_pf = {stage.cx * 1e12:.4f}")
        print(f"{name}_miller_high = {stage.miller_high:.3f}")
        print(f"{name}_miller_dc = {miller_dc[name]:.3f}")
        print(f"{name}_miller_low = {stage.miller_low:.4f}")
        print(f"{name}_y_swing_v = {stage.y_swing:.4f}")
        print(f"{name}_miller_pole_high_khz = {stage.miller_pole_high / 1e3:.3f}")
        print(f"{name}_miller_pole_low_mhz = {stage.miller_pole_low / 1e6:.3f}")
        print(f"{name}_corner_khz = {stage.corner() / 1e3:.4f}")
    errors = []
    for code in compare:
        corner = channel.hpf_corner(code)
        measured, passband = transistor[code]
        errors.append(abs(corner - measured) / measured * 100)
        print(f"hpf_model_code{code}_khz = {corner / 1e3:.4f}")
        print(f"hpf_transistor_code{code}_khz = {measured / 1e3:.4f}")
        print(f"gain_model_code{code}_db = {channel.gain_db(code):.4f}")
        print(f"gain_transistor_code{code}_db = {passband:.4f}")
        print(f"noise_model_code{code}_nv = {channel.input_noise(code, 1e6) * 1e9:.3f}")
    if errors:
        print(f"hpf_error_pct = {max(errors):.4f}")
    if args.records:
        try:
            records(channel, folder)
        except ValueError as problem:
            print(f"model: {problem}", file=sys.stderr)
            sys.exit(1)


def records(channel, folder, offset=20e-3):
    """Gain error against the 1 dB line, integrated input noise, and settling over every code pair."""
    codes = np.arange(model.CODE_MAX + 1)
    gains = np.array([channel.gain_db(code) for code in codes])
    error = gains - gains[0] - codes
    steps = np.diff(gains)
    with open(folder / "model_gain.csv", "w") as table:
        table.write("code,gain_db,error_db,step_db\n")
        for code in codes:
            step = f"{steps[code - 1]:.5f}" if code else ""
            table.write(f"{code},{gains[code]:.5f},{error[code]:.5f},{step}\n")
    print(f"gain_error_max_db = {np.max(np.abs(error)):.4f}")
    print(f"gain_error_worst_code = {int(np.argmax(np.abs(error)))}")
    print(f"step_min_db = {steps.min():.4f}")
    print(f"step_max_db = {steps.max():.4f}")

    for code in (0, 21, 42):
        print(f"noise_integrated_code{code}_uv = {channel.integrated_noise(code) * 1e6:.4f}")

    first, second = np.meshgrid(codes, codes, indexing="ij")
    times = channel.settling_time(first.ravel(), second.ravel(), offset, span=30e-6).reshape(first.shape)
    np.savetxt(folder / "model_settling.csv", times * 1e6, fmt="%.4f", delimiter=",",
               header="settling time in us after a change from the row's code to the column's code, 20 mV input offset; "
               "inf: still outside the 10 mV band 30 us after the change")
    print(f"settling_pairs_over_10us = {int(np.sum(times > 10e-6))}")
    print(f"settling_pairs_unsettled = {int(np.sum(np.isinf(times)))}")
    # the slowest pair that settles; the unsettled ones are counted above
    worst = np.unravel_index(np.argmax(np.where(np.isinf(times), -1.0, times)), times.shape)
    print(f"settling_worst_us = {times[worst] * 1e6:.4f}")
    print(f"settling_worst_from = {worst[0]}")
    print(f"settling_worst_to = {worst[1]}")
    print(f"settling_code5_to_35_us = {times[5, 35] * 1e6:.4f}")
    print(f"settling_code35_to_5_us = {times[35, 5] * 1e6:.4f}")


if __name__ == "__main__":
    main()
