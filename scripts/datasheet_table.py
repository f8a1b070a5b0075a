"""Write the datasheet's electrical characteristics from the run folders of a whole signoff run.

Usage: datasheet_table.py SPEC_FOLDER RUN_NAME OUTPUT, where SPEC_FOLDER is build/signoff/lulvga/spec
of that run. Minimum and maximum are taken over the typical, slow_cold and fast_hot corners (and the
mismatch samples where a row names them); typical is the typical corner's value.
"""

import argparse
import pathlib
import re
import sys

CORNERS = ("typical", "slow_cold", "fast_hot")
FOLDER = re.compile(r"^(typical|slow_cold|fast_hot)(?:_code_(\d+))?(?:_vos_([^_]+))?(?:_sample_(\d+))?$")

ZERO_CODES = (0, 42)
LEVEL_CODES = (0, 21, 42)
OFFSETS = ("-20m", "20m")

# parameter, conditions, bench, figure, codes, offsets, samples, unit, decimals, netlist
# codes and offsets pool the runs at those values; None takes the runs without that parameter
ROWS = [
    ("Gain", "code 0, 1 MHz", "gain_steps", "gain_code0_db", None, None, False, "dB", 2, "extracted core"),
    ("Gain", "code 42, 1 MHz", "gain_steps", "gain_code42_db", None, None, False, "dB", 2, "extracted core"),
    ("Gain step, smallest", "codes 0 to 42", "gain_steps", "step_min_db", None, None, False, "dB", 3,
     "extracted core"),
    ("Gain step, largest", "codes 0 to 42", "gain_steps", "step_max_db", None, None, False, "dB", 3,
     "extracted core"),
    ("Bandwidth, -3 dB", "code 0, 1 pF differential", "channel_ac", "bw_mhz", (0,), None, False, "MHz", 0,
     "extracted core"),
    ("Bandwidth, -3 dB", "code 42, 1 pF differential, each corner at its own temperature", "channel_ac", "bw_mhz",
     (42,), None, False, "MHz", 1, "extracted core"),
    ("High-pass corner", "code 0, tracking", "channel_ac", "hpf_khz", (0,), None, False, "kHz", 2, "extracted core"),
    ("High-pass corner", "code 42, tracking", "channel_ac", "hpf_khz", (42,), None, False, "kHz", 2,
     "extracted core"),
    ("High-pass corner", "codes 0 and 42, -20 and +20 mV input offset", "channel_ac", "hpf_khz", ZERO_CODES,
     OFFSETS, False, "kHz", 2, "extracted core"),
    ("High-pass corner", "code 0, 10 mismatch samples", "channel_ac", "hpf_khz", (0,), None, True, "kHz", 2,
     "extracted core"),
    ("Settling to 10 mV", "5 to 35 and back, 20 mV input offset", "settling", "settle_us", None, None, False,
     "us", 2, "extracted core"),
    ("Settling to 10 mV", "as above, 5 mismatch samples", "settling", "settle_us", None, None, True, "us", 2,
     "extracted core"),
    ("Settling to 10 mV", "21 to 20 and back, 20 mV input offset", "settling_21_20", "settle_us", None, None,
     False, "us", 2, "extracted core"),
    ("Settling to 10 mV", "0 to 42 and back, 20 mV input offset", "settling_0_42", "settle_us", None, None,
     False, "us", 2, "extracted core"),
    ("Output offset", "code 42, 20 mismatch samples", "offset", "offset_mv", None, None, True, "mV", 2,
     "extracted core"),
    ("HD3", "0.4 Vppd out, 2 MHz, code 0", "distortion", "hd3_dbc", (0,), None, False, "dBc", 1, "extracted core"),
    ("HD3", "0.4 Vppd out, 2 MHz, code 42", "distortion", "hd3_dbc", (42,), None, False, "dBc", 1,
     "extracted core"),
    ("Input noise", "code 42, 1 MHz", "noise", "input_nv", None, None, False, "nV/rtHz", 1, "extracted core"),
    ("Supply power", "", "power", "power_mw", None, None, False, "mW", 2, "extracted core"),
    ("Saturation margin", "every judged device, codes 0, 21 and 42, -20 and +20 mV input offset", "levels",
     "saturation_margin_v", LEVEL_CODES, OFFSETS, False, "V", 3, "extracted core"),
    ("Miller outputs from the rails", "codes 0, 21 and 42, -20 and +20 mV input offset", "levels",
     "miller_room_v", LEVEL_CODES, OFFSETS, False, "V", 3, "extracted core"),
    ("Phase margin, V-I loop", "worst code", "vi_loop", "pm_deg", None, None, False, "deg", 1, "extracted core"),
    ("Phase margin, CMFB loop", "", "cmfb_loop", "pm_deg", None, None, False, "deg", 1, "extracted core"),
    ("Phase margin, Miller amplifier", "high and low gain", "miller_amp", "pm_deg", None, None, False, "deg", 1,
     "schematic"),
    ("Phase margin, offset loop", "tracking, low gain, restore", "offset_loop", "pm_deg", None, None, False, "deg",
     1, "extracted core"),
    ("Bias start-up", "from a dead supply", "bias_startup", "settle_us", None, None, False, "us", 2,
     "extracted core"),
    ("Output offset after power-up", "codes 0 and 42", "power_up", "offset_mv", None, None, False, "mV", 2,
     "extracted core"),
    ("Output offset after power-up", "codes 0 and 42, 5 mismatch samples", "power_up", "offset_mv", None, None,
     True, "mV", 2, "extracted core"),
    ("Model high-pass corner error", "codes 0 and 42", "model", "hpf_error_pct", None, None, False, "%", 2,
     "model against extracted core"),
]


def figure(folder, name):
    """The value a run printed as 'name = number', from its ngspice or command log."""
    found = []
    for log in ("run.log", "command.log", "post.log"):
        path = folder / log
        if path.is_file():
            found += re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        raise ValueError(f"the logs in {folder} printed {name} {len(found)} times")
    return float(found[0])


def values(spec, bench, name, codes, offsets, samples):
    """{corner: [values]} over the runs of a bench at the codes and offsets and with the sample choice."""
    found = {}
    bench_folder = spec / bench
    if not bench_folder.is_dir():
        raise ValueError(f"{bench_folder} is missing")
    for folder in sorted(bench_folder.iterdir()):
        match = FOLDER.match(folder.name)
        if not match or not folder.is_dir():
            continue
        corner, run_code, run_offset, sample = match.groups()
        if (run_code is None) != (codes is None) or (codes is not None and int(run_code) not in codes):
            continue
        if (run_offset is None) != (offsets is None) or (offsets is not None and run_offset not in offsets):
            continue
        if bool(sample) != samples:
            continue
        found.setdefault(corner, []).append(figure(folder, name))
    if not found:
        raise ValueError(f"no run of {bench} for {name}")
    return found


def number(value, decimals):
    return "" if value is None else f"{value:.{decimals}f}"


def table(spec, run):
    lines = [f".. generated by scripts/datasheet_table.py from {run}; do not edit", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 26 28 9 9 9 9 20", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - From"]
    for parameter, conditions, bench, name, codes, offsets, samples, unit, decimals, netlist in ROWS:
        found = values(spec, bench, name, codes, offsets, samples)
        every = [value for corner in found for value in found[corner]]
        typical = found.get("typical")
        typ = None if typical is None or len(typical) != 1 else typical[0]
        if samples:
            conditions = f"{conditions}, at {', '.join(corner for corner in CORNERS if corner in found)}"
        elif set(found) != set(CORNERS):
            conditions = f"{conditions}, {', '.join(corner for corner in CORNERS if corner in found)} only".lstrip(", ")
        lines += [f"   * - {parameter}", f"     - {conditions}", f"     - {number(min(every), decimals)}",
                  f"     - {number(typ, decimals)}", f"     - {number(max(every), decimals)}", f"     - {unit}",
                  f"     - {netlist}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path)
    parser.add_argument("run")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args()
    try:
        text = table(args.spec, args.run)
    except (OSError, ValueError) as problem:
        sys.exit(f"datasheet_table: {problem}")
    args.output.write_text(text)


if __name__ == "__main__":
    main()
