"""The levels bench: every MOS device's saturation margin and the Miller outputs' room at one operating point."""

import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

from lulvga.settling_bench import ERRORS, FALLBACK

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
HIERARCHY = ("lulvga_stage_coarse", "lulvga_stage_fine", "lulvga_channel")
CHANNEL = "lulvga_channel"
INSTANCE = "xchannel"

RAILS = {"vdd", "0"}

# The bias cell's start-up is off once the bias runs (its pull-down sits in triode, its injector is
# cut off); bias_startup shows that it starts the cell, so it is not judged here.
STARTUP = {"xchannel.xbias.xmp3", "xchannel.xbias.xmn4", "xchannel.xbias.xmn3"}

# control ports and their per-stage variants
LOGIC_PORT = re.compile(r"(coarse_hi|fine_sel\d+|miller_low|loop_bypass)(_[a-z0-9]+)*")

MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "cparasitic"}
PARAMETERS = ("vds", "vgs", "vth", "vdss", "ids")

# level plan's nodes, p side
NODES = {
    "coarse_input_v": "inp",
    "coarse_sense_v": "xchannel.xcoarse.sensep",
    "coarse_follower_gate_v": "xchannel.xcoarse.gatep",
    "coarse_core_v": "xchannel.xcoarse.corep",
    "coarse_fold_v": "xchannel.xcoarse.xloop.foldp",
    "coarse_gm_tail_v": "xchannel.xcoarse.xloop.tail",
    "coarse_output_v": "xchannel.midp",
    "coarse_x_v": "xchannel.xcoarse.xloop.xp",
    "fine_input_v": "xchannel.midp",
    "fine_sense_v": "xchannel.xfine.sensep",
    "fine_follower_gate_v": "xchannel.xfine.gatep",
    "fine_core_v": "xchannel.xfine.corep",
    "fine_fold_v": "xchannel.xfine.xloop.foldp",
    "fine_gm_tail_v": "xchannel.xfine.xloop.tail",
    "fine_output_v": "outp",
    "fine_x_v": "xchannel.xfine.xloop.xp",
}
STAGES = {"coarse": "xchannel.xcoarse", "fine": "xchannel.xfine"}
MILLER_OUTPUTS = ("xloop.yp", "xloop.yn")

VALUES_FILE = "levels_values.txt"
WORST_COUNT = 5
TIMEOUT = 600


class BenchError(RuntimeError):
    pass


def environment(name):
    if name not in os.environ:
        raise BenchError(f"{name} is not set")
    return os.environ[name]


@dataclasses.dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: tuple     # (name, nodes, cell)


@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def name(self):
        """The kit's device inside the instance, as ngspice names it."""
        return f"n.{self.path}.nsg13_lv_{self.kind}"


@dataclasses.dataclass(frozen=True)
class Judged:
    margin: float
    device: Device
    vds: float
    vdss: float
    overdrive: float
    current: float


# Netlist text

def spice_lines(text):
    """Lines of a SPICE text in lower case, continuations joined, comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subcircuits(text, where):
    """Every .subckt of a netlist text by name."""
    cells, current = {}, None
    for line in spice_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise BenchError(f"{where}: .subckt {words[1]} inside {current['name']}")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = {"name": words[1], "ports": ports, "instances": []}
        elif words[0] == ".ends":
            if current is None:
                raise BenchError(f"{where}: .ends outside a subcircuit")
            subcircuit = Subcircuit(current["name"], current["ports"], tuple(current["instances"]))
            # a schematic netlist can repeat a shared cell, harmless only where its connections are the same
            if cells.get(subcircuit.name, subcircuit) != subcircuit:
                raise BenchError(f"{where}: {subcircuit.name} is defined twice, differently")
            cells[subcircuit.name] = subcircuit
            current = None
        elif current is None or words[0].startswith("."):
            continue
        elif words[0][0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise BenchError(f"{where}: instance with no cell: {line!r}")
            current["instances"].append((words[0], tuple(nodes[:-1]), nodes[-1]))
        elif words[0][0] in "mn":
            # a MOS outside the kit's subcircuits would not be named as the kit names them
            raise BenchError(f"{where}: device {words[0]} in {current['name']} is not a kit subcircuit instance")
    if current is not None:
        raise BenchError(f"{where}: {current['name']} has no .ends")
    return cells


def flatten(cells, cell, path, nets):
    """The MOS devices under one instance, with their terminals on the nets of the top level."""
    subcircuit = cells[cell]
    if len(nets) != len(subcircuit.ports):
        raise BenchError(f"{path} connects {len(nets)} nets to {cell}'s {len(subcircuit.ports)} ports")
    local = dict(zip(subcircuit.ports, nets))

    def net(node):
        return "0" if node in ("0", "gnd") else local.get(node, f"{path}.{node}")

    devices = []
    for name, nodes, child in subcircuit.instances:
        inner = f"{path}.{name}"
        if child in MOS:
            if len(nodes) != 4:
                raise BenchError(f"{inner} has {len(nodes)} terminals, not four")
            devices.append(Device(inner, MOS[child], *(net(node) for node in nodes)))
        elif child in cells:
            devices += flatten(cells, child, inner, [net(node) for node in nodes])
        elif child not in PASSIVES:
            raise BenchError(f"{inner} is an instance of {child}, which is neither defined nor a known device")
    return devices


def channel_devices(hierarchy_text, netlist_text):
    """Every MOS device of the channel as the deck instantiates it."""
    cells = parse_subcircuits(netlist_text, "netlist")
    for name, subcircuit in parse_subcircuits(hierarchy_text, "hierarchy").items():
        if name in cells:
            raise BenchError(f"{name} is defined both in the netlist and in the hierarchy")
        cells[name] = subcircuit
    if CHANNEL not in cells:
        raise BenchError(f"{CHANNEL} is not defined")
    devices = flatten(cells, CHANNEL, INSTANCE, top_nets(cells[CHANNEL].ports))
    if not devices:
        raise BenchError("no MOS device found in the channel")
    return devices


def top_nets(ports):
    """The deck's nets on the channel's ports: each port's own name, vss on ground."""
    return ["0" if port == "vss" else port for port in ports]


def control_nets(hierarchy_text):
    """The top-level nets on the channel's control ports."""
    ports = parse_subcircuits(hierarchy_text, "hierarchy")[CHANNEL].ports
    return {net for port, net in zip(ports, top_nets(ports)) if LOGIC_PORT.fullmatch(port)}


# Classification

def logic_nets(devices, control):
    """The control nets and every net that an inverter on them drives, to a fixed point."""
    logic = set(control)
    grown = True
    while grown:
        grown = False
        for device in devices:
            if device.gate not in logic:
                continue
            # either terminal may be the source: the extracted layout does not keep the order
            for output, rail in ((device.drain, device.source), (device.source, device.drain)):
                if rail in RAILS and output not in RAILS and output not in logic:
                    logic.add(output)
                    grown = True
    return logic


def classify(devices, control):
    """Each device's class: judged, start-up, dummy, diode (saturated by its connection), tied (gate on a
    rail) or switch (gate on a logic net)."""
    if not control:
        raise BenchError("the channel has no control port")
    logic = logic_nets(devices, control)
    classes = {}
    for device in devices:
        if device.path in STARTUP:
            classes[device] = "start-up"
        elif device.drain == device.source:
            classes[device] = "dummy"
        elif device.gate in (device.drain, device.source):
            # an extraction may write a diode's drain and source the other way round
            classes[device] = "diode"
        elif device.gate in RAILS:
            classes[device] = "tied"
        elif device.gate in logic:
            classes[device] = "switch"
        else:
            classes[device] = "judged"
    return classes, logic - set(control)


# Values from ngspice

def device_keys(device):
    return {parameter: f"@{device.name}[{parameter}]" for parameter in PARAMETERS}


def node_key(net):
    return f"v({net})"


def read_values(text, keys):
    """The printed values of keys from 'key = number' lines; every line must parse and every key appear once."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"unreadable line in the values: {line!r}")
        key, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise BenchError(f"{key} printed as {number!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{key} printed as {number}")
        if key in values:
            raise BenchError(f"{key} printed twice")
        values[key] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise BenchError(f"{len(missing)} values missing, the first {missing[0]}")
    return values


# Margins and figures

def margin(vds, vdss):
    """Saturation margin from PSP's printed values.

    PSP prints vds and vdss from the device's own source, the lower terminal of an NMOS and the
    higher of a PMOS, so both are positive in either type and in either terminal order. A
    negative vds means the values are not as PSP prints them.
    """
    if vds < -1e-3:
        raise BenchError(f"vds of {vds} V: not from PSP's own source")
    return vds - vdss


def group(device):
    """The channel's block that holds a device: coarse, fine, bias."""
    block = device.path.split(".")[1]
    return block[1:] if block.startswith("x") else block


def measure(devices, classes, values):
    """Figures, and the worst judged devices, one for each set of parallel devices, with the set's size."""
    judged = []
    for device in devices:
        if classes[device] != "judged":
            continue
        keys = device_keys(device)
        vds, vdss = values[keys["vds"]], values[keys["vdss"]]
        judged.append(Judged(margin(vds, vdss), device, vds, vdss, values[keys["vgs"]] - values[keys["vth"]],
                             values[keys["ids"]]))
    if not judged:
        raise BenchError("no device left to judge")
    judged.sort(key=lambda row: row.margin)

    figures = {"saturation_margin_v": judged[0].margin}
    blocks = {}
    for row in judged:
        blocks.setdefault(group(row.device), row.margin)
    for stage in STAGES:
        if stage not in blocks:
            raise BenchError(f"no judged device in the {stage} stage")
    for block, worst in sorted(blocks.items()):
        figures[f"{block}_saturation_margin_v"] = worst

    supply = values[node_key("vdd")]
    rooms = {}
    for stage, path in STAGES.items():
        outputs = [values[node_key(f"{path}.{node}")] for node in MILLER_OUTPUTS]
        rooms[stage] = min(min(level, supply - level) for level in outputs)
        figures[f"{stage}_miller_v"] = sum(outputs) / len(outputs)
    figures["miller_room_v"] = min(rooms.values())
    for stage, room in rooms.items():
        figures[f"{stage}_miller_room_v"] = room
    for name, net in NODES.items():
        figures[name] = values[node_key(net)]

    figures["judged_devices"] = len(judged)
    figures["skipped_devices"] = len(devices) - len(judged)

    # fingers of one drawn transistor are separate devices in the extracted layout
    worst = {}
    for row in judged:
        device = row.device
        key = (device.kind, device.gate, device.bulk, frozenset((device.drain, device.source)))
        worst.setdefault(key, [row, 0])[1] += 1
    return figures, [tuple(entry) for entry in worst.values()][:WORST_COUNT]


# The deck

def spice_number(text):
    """A SPICE number such as 20m or -1.5e-3."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\s*", text.lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def hierarchy_text():
    return "\n".join((CELLS / f"{name}.spice").read_text() for name in HIERARCHY)


def deck(code, vos, devices, hierarchy):
    """The deck's text and its node keys; hierarchy is the text of the HIERARCHY cells."""
    ports = parse_subcircuits(hierarchy, "hierarchy")[CHANNEL].ports
    lines = [
        "* levels bench",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        *(f".include {CELLS / name}.spice" for name in HIERARCHY),
        f".param code={code} vos={vos!r}",
        "",
        "* input at 0.29 V through 1 kohm per side",
        "vdd vdd 0 {vdd}",
        "vsp sp 0 {0.29+vos/2}",
        "vsn sn 0 {0.29-vos/2}",
        "rsp sp inp 1k",
        "rsn sn inn 1k",
        f".include {BENCHES / 'switch_levels.spice'}",
        f"{INSTANCE} {' '.join(top_nets(ports))} {CHANNEL}",
        "cload outp outn 1p",
        f".include {BENCHES / 'node_shunt.spice'}",
        "",
        ".control",
        "* a failed operating point stops the run, not the transient fallback",
        "optran 1 1 1 0 10u 0",
        "op",
    ]
    nets = ["vdd", *sorted(set(NODES.values()) | {f"{path}.{node}" for path in STAGES.values()
                                                     for node in MILLER_OUTPUTS})]
    lines.append(f"print {' '.join(node_key(net) for net in nets)} > {VALUES_FILE}")
    for device in devices:
        lines.append(f"print {' '.join(device_keys(device).values())} >> {VALUES_FILE}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [node_key(net) for net in nets]


def check_log(text, returncode):
    """Raises on a failed run, an error line or the transient fallback."""
    found = [line.strip() for line in text.splitlines()
             if ERRORS.search(line) or "is not available or has zero length" in line]
    if FALLBACK in text:
        found.append("the operating point fell back to ngspice's transient op")
    if returncode != 0:
        found.append(f"exit code {returncode}")
    if found:
        raise BenchError(f"ngspice failed: {found[0]}")


def simulate(folder, text):
    """Run the deck in folder; return the values file's text."""
    (folder / "levels.sp").write_text(text)
    values = folder / VALUES_FILE
    values.unlink(missing_ok=True)
    log = folder / "levels.log"
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", "levels.sp"], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice ran over {TIMEOUT} s; see {log}") from None
    try:
        check_log(log.read_text(errors="replace"), done.returncode)
    except BenchError as problem:
        raise BenchError(f"{problem}; see {log}") from None
    if not values.is_file():
        raise BenchError(f"ngspice wrote no {VALUES_FILE}; see {log}")
    return values.read_text()


def report(figures, worst, classes, inverted):
    kinds = ("switch", "tied", "dummy", "diode", "start-up")
    counts = {kind: sum(1 for value in classes.values() if value == kind) for kind in kinds}
    print(f"skipped: {counts['switch']} switches or logic, {counts['tied']} gates on a rail, "
          f"{counts['dummy']} dummies, {counts['diode']} diodes, {counts['start-up']} start-up devices")
    print("inverter outputs taken as logic: " + (", ".join(sorted(inverted)) or "none"))
    for rank, (row, parallel) in enumerate(worst, 1):
        print(f"worst {rank}: {row.device.path} {row.device.kind} vds {row.vds:.4f} V, vdss {row.vdss:.4f} V, "
              f"margin {row.margin:+.4f} V, vgs-vth {row.overdrive:+.4f} V, ids {row.current * 1e6:.2f} uA"
              + (f" ({parallel} in parallel)" if parallel > 1 else ""))
    for name, value in figures.items():
        if name.endswith("_devices"):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.5f}")


def main():
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        code = spice_number(os.environ.get("SIGNOFF_CODE", "42"))
        if code != int(code):
            raise BenchError(f"code {code} is not a whole number")
        code = int(code)
        vos = spice_number(os.environ.get("SIGNOFF_VOS", "0"))
        netlist = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text()
        hierarchy = hierarchy_text()
        devices = channel_devices(hierarchy, netlist)
        classes, inverted = classify(devices, control_nets(hierarchy))
        text, node_keys = deck(code, vos, devices, hierarchy)
        keys = node_keys + [key for device in devices for key in device_keys(device).values()]
        values = read_values(simulate(folder, text), keys)
        figures, worst = measure(devices, classes, values)
    except (BenchError, OSError) as problem:
        print(f"levels: {problem}", file=sys.stderr)
        sys.exit(1)
    report(figures, worst, classes, inverted)


if __name__ == "__main__":
    main()
