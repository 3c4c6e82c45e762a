"""Summing-node rules of stage 1, read from the flat capacitance extraction of the drawn core.

    python3 -m siacor.sumnode build/pex/stage1.spice

The wiring gain error comes from the charge balance of both summing nodes over every coupling
capacitance (C line) of the netlist, with Cs = Cf exactly and an OTA of infinite gain. The nets
in MOVES move by a known amount per volt of differential input between the sampling and the
amplify phase, and every other net is held. The pairs of nets that enter the gain are printed
below the figures with their coupling and the gain error's slope in it.
"""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from siacor.pex import NetlistError, logical_lines, value

CELL = "stage1"
SUMMING = ("sump", "sumn")
PLATES = {"sump": ("sp_bot", "fp_bot"), "sumn": ("sn_bot", "fn_bot")}
INPUTS = ("vinp", "vinn")

# (input part, output part) of each net's move per volt of differential input: a held input,
# D = 0 (both Cs bottom plates joined at the input's common mode), Cf flipped onto the OTA
# output, and the outputs shorted to their common mode while sampling
MOVES = {
    "sp_bot": (-0.5, 0.0),
    "sn_bot": (0.5, 0.0),
    "fp_bot": (-0.5, 0.5),
    "fn_bot": (0.5, -0.5),
    "resp": (0.0, 0.5),
    "resn": (0.0, -0.5),
}

# the same nets in the amplify phase, per volt of differential output (the joined Cs bottom
# plates sit at the common mode)
OUTPUTS = {"fp_bot": 0.5, "resp": 0.5, "fn_bot": -0.5, "resn": -0.5}

PORTS = "vinp vinn resp resn vcm vrefp vrefn th tl ib b1 b0 ps psb pse pseb pa pab cclk vdda vss".split()
KNOWN = set(PORTS) | set(SUMMING) | set(MOVES) | {"cinp", "cinn", "h", "l", "hb", "lb", "0"}

# leaf ports and the core nets they meet, from the instances of spice/stage1.spice
LEAVES = {
    "xsw": ("vinp vinn sp_bot fp_bot sn_bot fn_bot sump sumn outp outn "
            "vcm vrefp vrefn cinp cinn h l b1 b0 ps psb pse pseb pa pab vdda vss",
            "vinp vinn sp_bot fp_bot sn_bot fn_bot sump sumn resp resn "
            "vcm vrefp vrefn cinp cinn h l b1 b0 ps psb pse pseb pa pab vdda vss"),
    "xcap": ("sp_top sp_bot fp_top fp_bot sn_top sn_bot fn_top fn_bot vss",
             "sump sp_bot sump fp_bot sumn sn_bot sumn fn_bot vss"),
    "xota": ("inp inn outp outn vcm ib ps psb pa pab vdda vss",
             "sumn sump resp resn vcm ib ps psb pa pab vdda vss"),
}
ALIASES = {f"{leaf}{mark}{port}": core for leaf, (ports, nets) in LEAVES.items()
           for port, core in zip(ports.split(), nets.split()) for mark in "/_."}

# Magic names a substrate region that no tap ties to a labelled net after the kit's $SUB (VSUBS)
UNTIED = re.compile(r"substrate|(^|[/_.])[vp]?subs?\d*$")

# kit mim_m3_1 at tt: 2 fF/um2 of area and 0.19 fF/um of perimeter
MIM_AREA = 2.0e-15
MIM_PERIMETER = 0.19e-15

# Gate oxide of nfet_01v8 (toxe 4.148 nm) gives Cox = 8.3 fF/um2. The whole gate area is
# charged to the summing node, which covers the channel's 2/3 in saturation and both overlaps.
# Diffusions on the node are taken at zero bias, the larger of the standard and lvt models.
DEVICES = {  # cox F/um2, junction area F/um2, junction perimeter F/um, overlap F/um
    "nfet": (8.3e-15, 1.35e-15, 0.036e-15, 0.26e-15),
    "pfet": (8.2e-15, 0.77e-15, 0.099e-15, 0.10e-15),
}


class SumnodeError(Exception):
    """An extraction that cannot give the summing-node figures."""


def net(name):
    return ALIASES.get(name, name)


def number(text, line):
    try:
        return value(text.strip("'\"{}"))
    except NetlistError:
        raise SumnodeError(f"not a number in {line!r}") from None


def split_instance(line):
    """Nets, model and parameters of an X line."""
    fields = line.split()
    plain = [i for i, field in enumerate(fields) if "=" not in field]
    if len(plain) < 3 or plain[-1] != len(plain) - 1:
        raise SumnodeError(f"an instance without nets and a model: {line!r}")
    model = fields[plain[-1]]
    params = dict(field.split("=", 1) for field in fields[len(plain):])
    return [net(name) for name in fields[1:plain[-1]]], model, params


def read(path):
    """Couplings by pair of nets, MIM capacitance by (summing node, plate), device capacitance by
    summing node, and every net of the stage1 subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise SumnodeError(f"no file {path}")
    text = re.sub(r"[ \t];.*", "", path.read_text(errors="replace").lower())
    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise SumnodeError(f"{path}: {error}") from None
    heads = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", CELL]]
    if not heads:
        raise SumnodeError(f"{path}: no .subckt {CELL}")

    couplings = defaultdict(float)
    mim = defaultdict(float)
    devices = defaultdict(float)
    gates = set()
    nets = {net(name) for name in lines[heads[0]].split()[2:] if "=" not in name}
    for line in lines[heads[0] + 1:]:
        if line.startswith(".ends"):
            break
        if line[0] == "c":
            fields = line.split()
            if len(fields) != 4:
                raise SumnodeError(f"{path}: a capacitor line that is not 'C a b value': {line!r}")
            first, second = net(fields[1]), net(fields[2])
            capacitance = number(fields[3], line)
            if capacitance < 0:
                raise SumnodeError(f"{path}: a negative capacitance: {line!r}")
            nets |= {first, second}
            if first != second:
                couplings[frozenset((first, second))] += capacitance
        elif line[0] == "x":
            terminals, model, params = split_instance(line)
            nets |= set(terminals)
            if not model.startswith("sky130_fd_pr__"):
                raise SumnodeError(f"{path}: {line.split()[0]} is an instance of {model}, "
                                   f"not a kit device: the extraction is not flat")
            if "cap_mim" in model:
                add_mim(mim, terminals, params, line)
            elif "fet" in model:
                add_device(devices, gates, terminals, model, params, line)
        elif line[0] in "rdm":
            nets |= {net(name) for name in line.split()[1:3]}

    missing = [node for node in SUMMING if node not in nets]
    if missing:
        raise SumnodeError(f"{path}: no summing node {' or '.join(missing)} in {CELL}")
    bare = [node for node in SUMMING if node not in gates]
    if bare:
        raise SumnodeError(f"{path}: no transistor has its gate on {' or '.join(bare)}, "
                           f"so the OTA's input is missing")
    return dict(couplings), mim, devices, nets


def add_mim(mim, terminals, params, line):
    if len(terminals) != 2 or "w" not in params or "l" not in params:
        raise SumnodeError(f"a MIM capacitor without two plates, w and l: {line!r}")
    width, length = number(params["w"], line), number(params["l"], line)
    count = number(params.get("m", "1"), line) * number(params.get("mf", "1"), line)
    capacitance = (MIM_AREA * width * length + MIM_PERIMETER * 2 * (width + length)) * count
    for node in SUMMING:
        if node in terminals:
            plate = [name for name in terminals if name != node]
            if not plate or plate[0] not in PLATES[node]:
                raise SumnodeError(f"a MIM capacitor from {node} to no plate of the MDAC: {line!r}")
            mim[node, plate[0]] += capacitance


def add_device(devices, gates, terminals, model, params, line):
    if len(terminals) != 4:
        raise SumnodeError(f"a transistor without four terminals: {line!r}")
    drain, gate, source, _ = terminals
    if not {drain, gate, source} & set(SUMMING):
        return
    cox, area, perimeter, overlap = DEVICES["pfet" if "pfet" in model else "nfet"]
    count = number(params.get("m", "1"), line) * number(params.get("mult", "1"), line)
    if "w" not in params or "l" not in params:
        raise SumnodeError(f"a transistor without w and l on a summing node: {line!r}")
    width, length = number(params["w"], line), number(params["l"], line)
    if gate in SUMMING:
        gates.add(gate)
        devices[gate] += cox * width * length * count
    for node, junction, edge in ((drain, "ad", "pd"), (source, "as", "ps")):
        if node in SUMMING:
            if junction not in params or edge not in params:
                raise SumnodeError(f"a transistor without {junction} and {edge} on {node}: {line!r}")
            devices[node] += (area * number(params[junction], line) + perimeter * number(params[edge], line)
                              + overlap * width) * count


def loads(couplings, node):
    """Capacitance from a summing node to every other net, the other summing node left out."""
    found = defaultdict(float)
    for pair, capacitance in couplings.items():
        if node in pair:
            (other,) = pair - {node}
            found[other] += capacitance
    found.pop(SUMMING[1] if node == SUMMING[0] else SUMMING[0], None)
    return found


def unit_capacitor(mim):
    """Cs = Cf, the mean of the four drawn capacitors."""
    absent = [f"{node}-{plate}" for node in SUMMING for plate in PLATES[node] if mim.get((node, plate), 0) <= 0]
    if absent:
        raise SumnodeError(f"no MIM capacitor on {', '.join(absent)}")
    return sum(mim.values()) / 4


def gain(couplings, unit):
    """Residue gain per volt of differential input, D = 0. The summing nodes move together by
    dv (the OTA's gain is infinite) and the output by vo; each node keeps its charge."""
    matrix = np.zeros((2, 2))
    rhs = np.zeros(2)
    for row, node in enumerate(SUMMING):
        around = loads(couplings, node)
        for plate in PLATES[node]:
            around[plate] += unit
        for other, capacitance in around.items():
            moves_in, moves_out = MOVES.get(other, (0.0, 0.0))
            # C (dv - moves_in - moves_out vo) = 0, summed over the node
            matrix[row] += capacitance * np.array([1.0, -moves_out])
            rhs[row] += capacitance * moves_in
    _, output = np.linalg.solve(matrix, rhs)
    return output


def gain_error_pct(couplings, unit):
    return (gain(couplings, unit) / 2 - 1) * 100


def feedback_factor(couplings, unit, devices):
    """Differential summing-node voltage per volt of differential output, the OTA open."""
    cross = couplings.get(frozenset(SUMMING), 0.0)
    matrix = np.zeros((2, 2))
    rhs = np.zeros(2)
    for row, node in enumerate(SUMMING):
        around = loads(couplings, node)
        for plate in PLATES[node]:
            around[plate] += unit
        matrix[row, row] = sum(around.values()) + cross + devices.get(node, 0.0)
        matrix[row, 1 - row] = -cross
        rhs[row] = sum(capacitance * OUTPUTS.get(other, 0.0) for other, capacitance in around.items())
    plus, minus = np.linalg.solve(matrix, rhs)
    return plus - minus


def figures(path):
    couplings, mim, devices, nets = read(path)
    unit = unit_capacitor(mim)

    def between(first, second):
        return couplings.get(frozenset((first, second)), 0.0)

    results = {
        "wiring_gain_error_pct": gain_error_pct(couplings, unit),
        "feedback_factor": feedback_factor(couplings, unit, devices),
        "sum_to_vss_mismatch_ff": abs(between("sump", "vss") - between("sumn", "vss")) * 1e15,
        "input_to_sum_ff": max(between(name, node) for name in INPUTS for node in SUMMING) * 1e15,
        "untied_substrate_nodes": sum(1 for name in nets if UNTIED.search(name)),
    }

    pairs = [(node, other) for node in SUMMING for other in MOVES]
    pairs.append(SUMMING)
    pairs += [(node, name) for node in SUMMING for name in INPUTS]
    pairs += sorted((node, other) for node in SUMMING for other, capacitance in loads(couplings, node).items()
                    if other not in KNOWN and capacitance > 0.1e-15)
    rows = [(first, second, between(first, second), slope(couplings, unit, frozenset((first, second))))
            for first, second in pairs]
    return results, rows, unit


def slope(couplings, unit, pair, step=0.01e-15):
    """Change of the gain error in % per fF more on one pair, about the extracted couplings."""
    errors = []
    for sign in (1, -1):
        changed = dict(couplings)
        changed[pair] = changed.get(pair, 0.0) + sign * step
        errors.append(gain_error_pct(changed, unit))
    return (errors[0] - errors[1]) / (2 * step * 1e15)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacor.sumnode")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="flat capacitance extraction of the core, with .subckt stage1 "
                             "(default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("error: give the netlist or set SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        results, rows, unit = figures(args.netlist)
    except (SumnodeError, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"wiring_gain_error_pct = {results['wiring_gain_error_pct']:+.4f}")
    print(f"feedback_factor = {results['feedback_factor']:.4f}")
    print(f"sum_to_vss_mismatch_ff = {results['sum_to_vss_mismatch_ff']:.3f}")
    print(f"input_to_sum_ff = {results['input_to_sum_ff']:.4f}")
    print(f"untied_substrate_nodes = {results['untied_substrate_nodes']}")
    print(f"pair of nets, coupling fF, gain error % per fF more (Cs and Cf {unit * 1e15:.1f} fF each)")
    for first, second, capacitance, change in rows:
        print(f"{first:6s} {second:24s} {capacitance * 1e15:9.4f} {change:+9.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
