import os
import pathlib
import subprocess
import sys

import pytest

from lulvga import levels_bench
from lulvga.levels_bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
HIERARCHY = (CASES / "levels_hierarchy.spice").read_text()
NETLIST = (CASES / "levels_netlist.spice").read_text()
VALUES = (CASES / "levels_values.txt").read_text()


def channel(netlist=NETLIST):
    devices = levels_bench.channel_devices(HIERARCHY, netlist)
    classes, inverted = levels_bench.classify(devices, levels_bench.control_nets(HIERARCHY))
    return devices, classes, inverted


def keys(devices):
    return [key for device in devices for key in levels_bench.device_keys(device).values()]


def measure(text=VALUES):
    devices, classes, _ = channel()
    return levels_bench.measure(devices, classes, levels_bench.read_values(text, keys(devices)))


def with_value(text, key, value):
    """The values text with one printed value replaced."""
    lines = [f"{key} = {value}" if line.split(" = ")[0] == key else line for line in text.splitlines()]
    assert lines != text.splitlines()
    return "\n".join(lines) + "\n"


def device_key(path, kind, parameter):
    return f"@n.xchannel.{path}.nsg13_lv_{kind}[{parameter}]"


# Known answer

def test_margins_and_room_of_the_known_case():
    # The worst is the coarse PMOS pair, 0.31 - 0.25. Twice vdss would read -0.19, a PMOS taken
    # with the NMOS's sign -0.06, and any skipped device judged would read below -0.05.
    figures, worst = measure()
    assert figures["saturation_margin_v"] == pytest.approx(0.06, abs=1e-9)
    assert figures["coarse_saturation_margin_v"] == pytest.approx(0.06, abs=1e-9)
    assert figures["fine_saturation_margin_v"] == pytest.approx(0.08, abs=1e-9)
    assert "bias_saturation_margin_v" not in figures
    assert figures["miller_room_v"] == pytest.approx(0.25, abs=1e-9)
    assert figures["coarse_miller_room_v"] == pytest.approx(0.25, abs=1e-9)
    assert figures["fine_miller_room_v"] == pytest.approx(0.54, abs=1e-9)
    assert figures["coarse_miller_v"] == pytest.approx(0.625, abs=1e-9)
    assert figures["fine_output_v"] == pytest.approx(0.2925, abs=1e-9)
    assert figures["judged_devices"] == 8
    assert figures["skipped_devices"] == 13
    row, parallel = worst[0]
    assert (row.device.path, row.device.kind, row.vds, row.vdss, parallel) == ("xchannel.xcoarse.xmin", "pmos",
                                                                               0.31, 0.25, 1)
    assert [(row.device.path, parallel) for row, parallel in worst] == [
        ("xchannel.xcoarse.xmin", 1), ("xchannel.xfine.xmload", 2), ("xchannel.xfine.xmin", 1),
        ("xchannel.xcoarse.xmtail", 1), ("xchannel.xcoarse.xmload", 2)]


def test_device_names_as_ngspice_prints_them():
    devices, _, _ = channel()
    names = {device.path: device.name for device in devices}
    assert names["xchannel.xcoarse.xmin"] == "n.xchannel.xcoarse.xmin.nsg13_lv_pmos"
    assert names["xchannel.xbias.xmn1"] == "n.xchannel.xbias.xmn1.nsg13_lv_nmos"


@pytest.mark.parametrize("coarse, fine, worst", [(0.10, 0.20, "xchannel.xcoarse.xmload"),
                                                  (0.20, 0.10, "xchannel.xfine.xmin")])
def test_worst_is_found_in_either_order(coarse, fine, worst):
    text = with_value(VALUES, device_key("xcoarse.xmin", "pmos", "vds"), 0.60)
    text = with_value(text, device_key("xcoarse.xmload", "nmos", "vds"), 0.15 + coarse)
    text = with_value(text, device_key("xfine.xmload", "nmos", "vds"), 0.60)
    text = with_value(text, device_key("xfine.xmload2", "nmos", "vds"), 0.60)
    text = with_value(text, device_key("xfine.xmin", "pmos", "vds"), 0.25 + fine)
    figures, rows = measure(text)
    assert figures["saturation_margin_v"] == pytest.approx(min(coarse, fine), abs=1e-9)
    assert figures["coarse_saturation_margin_v"] == pytest.approx(coarse, abs=1e-9)
    assert figures["fine_saturation_margin_v"] == pytest.approx(fine, abs=1e-9)
    assert rows[0][0].device.path == worst


def test_negative_pmos_vds_is_not_psp_convention():
    with pytest.raises(BenchError, match="vds"):
        measure(with_value(VALUES, device_key("xfine.xmin", "pmos", "vds"), -0.40))


# Devices left out

def test_switch_keeper_inverter_and_dummy_are_left_out():
    devices, classes, inverted = channel()
    kinds = {device.path: classes[device] for device in devices}
    assert inverted == {"xchannel.xcoarse.high", "xchannel.xfine.high"}
    for stage in ("xcoarse", "xfine"):
        assert kinds[f"xchannel.{stage}.xmsw"] == "switch"
        assert kinds[f"xchannel.{stage}.xminvp"] == "switch"
        assert kinds[f"xchannel.{stage}.xminvn"] == "switch"
        assert kinds[f"xchannel.{stage}.xmgain"] == "switch"
        assert kinds[f"xchannel.{stage}.xmdummy"] == "dummy"
        for name in ("xmtail", "xmin", "xmload"):
            assert kinds[f"xchannel.{stage}.{name}"] == "judged"
    assert kinds["xchannel.xbias.xmp3"] == "start-up"
    assert kinds["xchannel.xbias.xmn1"] == "diode"
    assert kinds["xchannel.xbias.xmp1"] == "diode"


def test_project_channel_classes():
    # the project's schematics, with the offset loop's gain switch behind its inverter
    netlist = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in
                        ("bias", "vi_opamp", "coarse_core", "fine_core", "cmfb_amp", "out_buffer", "miller_amp",
                         "offset_loop"))
    hierarchy = levels_bench.hierarchy_text()
    devices = levels_bench.channel_devices(hierarchy, netlist)
    classes, inverted = levels_bench.classify(devices, levels_bench.control_nets(hierarchy))
    kinds = {device.path: classes[device] for device in devices}
    assert {"xchannel.xcoarse.xloop.high", "xchannel.xfine.xloop.high"} <= inverted
    assert kinds["xchannel.xcoarse.xloop.xmgain"] == "switch"
    assert kinds["xchannel.xfine.xloop.xmbypp"] == "switch"
    assert kinds["xchannel.xfine.xloop.xmretp"] == "judged"
    assert kinds["xchannel.xbias.xmn3"] == "start-up"
    assert kinds["xchannel.xbias.xmn4"] == "start-up"
    assert kinds["xchannel.xbias.xmn2"] == "judged"
    assert kinds["xchannel.xfine.xloop.xampp.xmload1"] == "diode"
    assert kinds["xchannel.xfine.xloop.xampp.xmload2"] == "judged"
    assert kinds["xchannel.xcoarse.xopp.xmp2"] == "judged"


# Input that must fail

@pytest.mark.parametrize("change", ["missing", "garbled", "nan", "text", "twice", "empty"])
def test_bad_values_fail(change):
    key = device_key("xcoarse.xmin", "pmos", "vdss")
    text = {
        "missing": "\n".join(line for line in VALUES.splitlines() if not line.startswith(key)),
        "garbled": VALUES.replace(f"{key} = ", f"{key[:20]}\n{key[20:]} = "),
        "nan": with_value(VALUES, key, "nan"),
        "text": with_value(VALUES, key, "2.5e-01V"),
        "twice": VALUES + f"{key} = 0.25\n",
        "empty": "",
    }[change]
    with pytest.raises(BenchError):
        measure(text)


def test_no_device_fails():
    with pytest.raises(BenchError, match="no MOS device"):
        levels_bench.channel_devices(HIERARCHY, NETLIST.replace("sg13_lv_pmos", "rppd").replace("sg13_lv_nmos", "rppd"))


def test_unknown_cell_fails():
    with pytest.raises(BenchError, match="sg13_hv_nmos"):
        levels_bench.channel_devices(HIERARCHY, NETLIST.replace("xmload first nbias vss vss sg13_lv_nmos",
                                                                "xmload first nbias vss vss sg13_hv_nmos"))


def test_identical_repeat_is_accepted_and_a_different_one_fails():
    bias = NETLIST[NETLIST.index(".subckt bias"):NETLIST.index(".ends bias") + len(".ends bias")]
    devices, _, _ = channel(NETLIST + "\n" + bias + "\n")
    assert len(devices) == len(channel()[0])
    with pytest.raises(BenchError, match="bias is defined twice"):
        channel(NETLIST + "\n" + bias.replace("xmn1 nbias nbias vss", "xmn1 nbias pbias vss") + "\n")


def test_missing_leaf_fails():
    with pytest.raises(BenchError, match="bias"):
        levels_bench.channel_devices(HIERARCHY, NETLIST.replace(".subckt bias", ".subckt bias_old"))


@pytest.mark.parametrize("log", ["Error: no such device or model name n.xchannel.x1.nsg13_lv_nmos",
                                 "Warning from checkvalid: vector @n.x[vds] is not available or has zero length.",
                                 "Note: Transient op started\nNote: Transient op finished successfully"])
def test_bad_logs_fail(log):
    with pytest.raises(BenchError):
        levels_bench.check_log("Circuit: * levels bench\n" + log + "\n", 0)


def test_clean_log_passes_and_exit_code_counts():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 1\n"
    levels_bench.check_log(log, 0)
    with pytest.raises(BenchError):
        levels_bench.check_log(log, 1)


@pytest.mark.parametrize("script", ["exit 0", "echo 'Transient op started'; exit 0", "exit 1"])
def test_failed_run_prints_no_figures(tmp_path, script):
    # a stand-in ngspice, on the project's schematics
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(0o755)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in
                                 ("bias", "vi_opamp", "coarse_core", "fine_core", "cmfb_amp", "out_buffer",
                                  "miller_amp", "offset_loop")))
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_VDD="1.2", SIGNOFF_CODE="42", SIGNOFF_VOS="20m")
    done = subprocess.run([sys.executable, "-m", "lulvga.levels_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("levels:")
    assert "code=42 vos=0.02" in (tmp_path / "levels.sp").read_text()


def test_spice_numbers():
    assert levels_bench.spice_number("-20m") == pytest.approx(-0.02)
    assert levels_bench.spice_number("42") == 42
    assert levels_bench.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(BenchError):
        levels_bench.spice_number("20 mV")


def test_diode_with_drain_and_source_swapped_is_a_diode():
    netlist = NETLIST.replace("xmn1 nbias nbias vss vss", "xmn1 vss nbias nbias vss")
    devices, classes, _ = channel(netlist)
    kinds = {device.path: classes[device] for device in devices}
    assert kinds["xchannel.xbias.xmn1"] == "diode"
    assert kinds["xchannel.xcoarse.xmload2"] == "judged"
