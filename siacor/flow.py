"""The logic through the stock OpenROAD flow, and its routed slack and violations."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
RTL = ROOT / "rtl" / "siacor_logic.sv"
DESIGN = "siacor_logic"
PLATFORM = "sky130hd"
VARIANT = "base"
CORES = 2

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# worst_slack gives about 1e30 where a corner has no constrained path
UNCONSTRAINED = 1e6

DERATES = ("set_timing_derate -early 0.95", "set_timing_derate -late 1.05")

SLACK_LINE = re.compile(r"(\w+) (\w+) (\S+)")
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    """The flow failed, or one of its reports is missing or cannot be read."""


def parse_slack(text):
    """Worst setup and hold slack in ns over the slow and fast corners of a slack report.

    Each line of the report reads "corner check slack", as slack_report.tcl writes it.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"slack report line {number} is garbled: {line!r}")
        corner, check, value = match.groups()
        if check not in CHECKS:
            raise FlowError(f"slack report line {number} names no known check: {line!r}")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"slack report line {number} has no number: {line!r}") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED:
            raise FlowError(f"{corner} {check} is unconstrained or not a number ({value})")
        if (corner, check) in found:
            raise FlowError(f"slack report gives {corner} {check} twice")
        found[corner, check] = slack

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowError("slack report lacks " + ", ".join(missing))
    return {check: min(found[corner, check] for corner in CORNERS) for check in CHECKS}


def parse_route_violations(text):
    """Violations left after detailed routing, from the route step's metrics (JSON)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowError(f"route metrics lack {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{DRC_METRIC} is not a count: {count!r}")
    return count


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def check_derates(sdc_text):
    """Raises unless the routed design's constraints still carry the 5 % derates."""
    for line in DERATES:
        if not re.search(rf"^{re.escape(line)}0*\s*$", sdc_text, re.MULTILINE):
            raise FlowError(f"the routed constraints lack '{line}'")


def work_home():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"


def flow_makefile_dir():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    for folder in (Path(home), Path(home) / "flow"):
        if (folder / "Makefile").is_file() and (folder / "platforms").is_dir():
            return folder
    raise FlowError(f"no OpenROAD-flow-scripts Makefile under {home}")


def run_flow(work, target="finish"):
    """Runs the flow up to a target (the final report by default) in a fresh work folder."""
    flow_dir = flow_makefile_dir()

    # a clean start every time, so that no step is kept from a run with other settings
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log_path = work / "flow.log"

    env = dict(os.environ, NUM_CORES=str(CORES), WORK_HOME=str(work), FLOW_VARIANT=VARIANT)
    command = ["make", "-C", str(flow_dir), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}", target]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = read_text(log_path).splitlines()[-30:]
        raise FlowError(f"the flow stopped with status {result.returncode}, see {log_path}:\n"
                        + "\n".join(tail))


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT

    check_derates(read_text(results / "6_final.sdc"))
    slack = parse_slack(read_text(reports / "6_slack.rpt"))
    violations = parse_route_violations(read_text(logs / "5_2_route.json"))
    return slack["setup"], slack["hold"], violations


def instance_count(work):
    path = work / "logs" / PLATFORM / DESIGN / VARIANT / "6_report.json"
    try:
        return json.loads(path.read_text()).get("finish__design__instance__count")
    except (OSError, json.JSONDecodeError):
        return None


# gate netlist on transistors

SUPPLIES = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}

ESCAPED = r"\\\S+\s"
NET = rf"(?:{ESCAPED}|[A-Za-z_][\w$]*(?:\s*\[\d+\])?)"
INSTANCE = re.compile(rf"(sky130_fd_sc_hd__\w+)\s+({ESCAPED}|[A-Za-z_][\w$]*)\s*\((.*?)\)\s*;", re.DOTALL)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*({NET})?\s*\)")
ASSIGN = re.compile(rf"\bassign\s+({NET})\s*=\s*({NET})\s*;")
DECLARATION = re.compile(r"(?:(input|output)\s+(?:logic\s+|wire\s+)?)?(?:\[(\d+):(\d+)\]\s*)?([A-Za-z_]\w*)")


def module_ports(rtl_text, module=DESIGN):
    """Port bits of a module in declaration order, buses most significant bit first.

    Returns (verilog_name, spice_name) pairs, such as ("t[2]", "t2").
    """
    header = re.search(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;", rtl_text, re.DOTALL)
    if not header:
        raise FlowError(f"no module {module} header")
    text = re.sub(r"//[^\n]*", "", header.group(1))

    ports, direction, bus = [], None, None
    for item in text.split(","):
        match = DECLARATION.fullmatch(" ".join(item.split()))
        if not match:
            raise FlowError(f"cannot read port declaration {item.strip()!r}")
        new_direction, high, low, name = match.groups()
        if new_direction:
            direction, bus = new_direction, (int(high), int(low)) if high is not None else None
        elif high is not None or direction is None:
            raise FlowError(f"cannot read port declaration {item.strip()!r}")
        if bus is None:
            ports.append((name, name))
        else:
            step = -1 if bus[0] >= bus[1] else 1
            ports.extend((f"{name}[{bit}]", f"{name}{bit}") for bit in range(bus[0], bus[1] + step, step))
    return ports


def kit_cells(spice_text):
    """Subcircuits of the kit's cell library by name: (pins, body lines)."""
    cells, name = {}, None
    for line in spice_text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] or words[:1] == [".SUBCKT"]:
            name, pins, body = words[1], words[2:], [line]
        elif name is not None:
            body.append(line)
            if words[:1] and words[0].lower() == ".ends":
                cells[name] = (pins, body)
                name = None
    return cells


def net_name(text):
    return re.sub(r"\s+", "", text.lstrip("\\"))


def gates_to_spice(verilog_text, rtl_text, cells):
    """SPICE subcircuit of a flat sky130_fd_sc_hd netlist with the RTL's ports plus vddd and vss.

    Returns (text, cell count, transistor count).
    """
    verilog_text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)|//[^\n]*", "", verilog_text, flags=re.DOTALL)
    if re.search(r"\d'[bhd]", verilog_text):
        raise FlowError("the gate netlist has constants outside tie cells")

    ports = module_ports(rtl_text)
    spice_port = dict(ports)

    # nets joined by assign statements take one name, a port's where there is one
    alias = {}

    def root(net):
        while net in alias:
            net = alias[net]
        return net

    for left, right in ASSIGN.findall(verilog_text):
        left, right = root(net_name(left)), root(net_name(right))
        if left == right:
            continue
        if left in spice_port and right in spice_port:
            raise FlowError(f"ports {left} and {right} are joined")
        if right in spice_port:
            left, right = right, left
        alias[right] = left

    names = {}

    def spice_net(net):
        net = root(net_name(net))
        if net in spice_port:
            return spice_port[net]
        if net not in names:
            name = "n_" + re.sub(r"\W", "_", net).strip("_")
            if name in names.values():
                raise FlowError(f"net names collide on {name}")
            names[net] = name
        return names[net]

    lines, used, instances, transistors = [], {}, set(), 0
    for cell, instance, body in INSTANCE.findall(verilog_text):
        if cell not in cells:
            raise FlowError(f"{cell} is not in the kit's cell library")
        pins, cell_body = cells[cell]
        instance = "x" + re.sub(r"\W", "_", net_name(instance))
        if instance in instances:
            raise FlowError(f"instance names collide on {instance}")
        instances.add(instance)
        connections = {}
        found = CONNECTION.findall(body)
        if len(found) != len(re.findall(r"\.\w+\s*\(", body)):
            raise FlowError(f"cannot read the connections of {instance}")
        for pin, net in found:
            if pin not in pins:
                raise FlowError(f"{instance} connects {pin}, which {cell} lacks")
            connections[pin] = spice_net(net) if net.strip() else None
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                nodes.append(connections[pin])
            else:
                nodes.append(f"nc_{instance}_{pin.lower()}")
        lines.append(" ".join([instance, *nodes, cell]))
        used[cell] = cell_body
        transistors += sum(1 for line in cell_body if re.match(r"X\S*\s.*sky130_fd_pr__[np]fet", line))

    if not lines:
        raise FlowError("the gate netlist has no sky130_fd_sc_hd cells")
    reached = {node for line in lines for node in line.split()[1:-1]}
    missing = [spice for _, spice in ports if spice not in reached]
    if missing:
        raise FlowError("ports reach no cell: " + " ".join(missing))

    header = [spice for _, spice in ports] + ["vddd", "vss"]
    text = [f"* {DESIGN} in sky130_fd_sc_hd gates from synthesis: {len(lines)} cells, {transistors} transistors",
            "",
            f".subckt {DESIGN} " + " ".join(header),
            *lines,
            ".ends",
            "",
            "* kit cells"]
    for cell in sorted(used):
        text.extend(used[cell])
    return "\n".join(text) + "\n", len(lines), transistors


def write_gates(out):
    """Synthesises the logic with the flow's own settings and writes its gates as SPICE."""
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow_gates" if signoff_dir else ROOT / "build" / "flow_gates"
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

    run_flow(work, "synth")
    netlist = work / "results" / PLATFORM / DESIGN / VARIANT / "1_2_yosys.v"
    text, count, transistors = gates_to_spice(read_text(netlist), read_text(RTL), kit_cells(read_text(library)))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return count, transistors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gates", metavar="SPICE", help="write the synthesised gates as a SPICE subcircuit instead")
    args = parser.parse_args()

    if args.gates:
        try:
            count, transistors = write_gates(args.gates)
        except FlowError as error:
            print(f"flow: {error}", file=sys.stderr)
            return 1
        print(f"{args.gates}: {count} cells, {transistors} transistors")
        return 0

    work = work_home()
    start = time.monotonic()
    try:
        run_flow(work)
        setup, hold, violations = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    minutes = (time.monotonic() - start) / 60
    print(f"flow: {instance_count(work)} instances in {minutes:.1f} minutes, work in {work}", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
