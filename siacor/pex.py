"""Simulation netlist of a drawn cell: Magic's flat extraction with its parallel fingers merged.

Magic writes each transistor finger as its own instance. Fingers in parallel (the same gate, the
same pair of source and drain nets in either order, the same body, model, width and length) are
one device of m fingers to the simulator, but each instance costs a model evaluation at every
time point: the drawn ota_s1 holds 338 fingers of 49 such devices. This module writes them as one
instance each with m = the number of fingers, and the drain and source areas and perimeters of
all of them, divided by m, on the nets that they are drawn on, so that each net keeps the same
junction area and perimeter. A transistor with all four terminals on one net carries no current
and no charge, and is left out. Capacitors, resistors and MIM capacitors are kept as drawn; so is
every coupling capacitance, except those of zero value.

    python -m siacor.pex build/pex/CELL.magic.spice build/xschem/CELL.spice build/pex/CELL.spice

The ports are written in the schematic's order; a port missing on either side is an error.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

GEOMETRY = ("ad", "as", "pd", "ps")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    """A netlist that cannot be read or merged."""


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """The netlist's lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $", 1)[0].strip()  # Magic marks a floating net with "$ **FLOATING"
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(lines, path):
    """The name and ports of the one .subckt in lines, and the lines of its body."""
    heads = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    if not heads:
        raise NetlistError(f"{path}: no .subckt")
    start = heads[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")]
    if not ends:
        raise NetlistError(f"{path}: .subckt without .ends")
    head = lines[start].split()
    if len(head) < 2:
        raise NetlistError(f"{path}: .subckt line without a name")
    ports = [p for p in head[2:] if "=" not in p]
    return head[1], ports, lines[start + 1:ends[0]]


def parse_mos(line):
    """A transistor line: name, (d, g, s, b), model, its parameters in order."""
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"a transistor with too few fields: {line!r}")
    params = OrderedDict()
    for field in fields[6:]:
        key, sep, val = field.partition("=")
        if not sep or not val:
            raise NetlistError(f"a transistor parameter without a value: {line!r}")
        params[key.lower()] = val
    for key in GEOMETRY + ("w", "l"):
        if key not in params:
            raise NetlistError(f"a transistor without {key}: {line!r}")
    return fields[0], tuple(fields[1:5]), fields[5], params


def is_mos(line):
    fields = line.split()
    return line[0] in "Xx" and len(fields) >= 6 and "fet" in fields[5].lower()


def merge(body):
    """The body's lines with parallel transistor fingers merged and inert ones dropped."""
    groups = OrderedDict()
    others = []
    for line in body:
        if line[0] in "Cc":
            fields = line.split()
            if len(fields) != 4:
                raise NetlistError(f"a capacitor line that is not 'C a b value': {line!r}")
            if value(fields[3]) == 0.0:
                continue
            others.append(line)
        elif is_mos(line):
            name, (d, g, s, b), model, params = parse_mos(line)
            if d == g == s == b:
                continue
            rest = tuple((k, v) for k, v in params.items() if k not in GEOMETRY and k != "m")
            key = (frozenset((d, s)), g, b, model, rest)
            fingers = float(params.get("m", "1"))
            if fingers != int(fingers) or fingers < 1:
                raise NetlistError(f"a transistor with a multiplier that is not a whole count: {line!r}")
            group = groups.setdefault(key, {"name": name, "d": d, "s": s, "g": g, "b": b,
                                            "model": model, "rest": rest, "m": 0,
                                            "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            # areas and perimeters go to the net they are drawn on, whichever way the finger faces
            if d == group["d"]:
                a_d, a_s, p_d, p_s = (value(params[k]) for k in GEOMETRY)
            else:
                a_s, a_d, p_s, p_d = (value(params[k]) for k in GEOMETRY)
            group["m"] += int(fingers)
            group["ad"] += a_d * fingers
            group["as"] += a_s * fingers
            group["pd"] += p_d * fingers
            group["ps"] += p_s * fingers
        elif line[0] in "XxRrMm":
            others.append(line)
        else:
            raise NetlistError(f"a line that is not a device or capacitor: {line!r}")
    merged = []
    for group in groups.values():
        m = group["m"]
        rest = " ".join(f"{k}={v}" for k, v in group["rest"])
        geometry = " ".join(f"{k}={group[k] / m:.10g}" for k in GEOMETRY)
        merged.append(f"{group['name']} {group['d']} {group['g']} {group['s']} {group['b']} "
                      f"{group['model']} {geometry} {rest} m={m}")
    return merged + others


def totals(body):
    """Width times fingers by (model, length), and junction area and perimeter by net."""
    width, junction = {}, {}
    for line in body:
        if not is_mos(line):
            continue
        _, (d, g, s, b), model, params = parse_mos(line)
        if d == g == s == b:
            continue
        m = float(params.get("m", "1"))
        key = (model, value(params["l"]))
        width[key] = width.get(key, 0.0) + m * value(params["w"])
        for net, area, perimeter in ((d, "ad", "pd"), (s, "as", "ps")):
            a, p = junction.get(net, (0.0, 0.0))
            junction[net] = (a + m * value(params[area]), p + m * value(params[perimeter]))
    return width, junction


def nodes_of(fields):
    """The indices of a line's node fields: between the name and the value or model."""
    plain = [i for i, field in enumerate(fields) if "=" not in field]
    return plain[1:-1]


def flat_names(body, path):
    """The body with Magic's hierarchical net names (xota.cmc, xota/cmc) written as the flattened
    schematic names them (xota_cmc), so that a deck reaches the same node in either view."""
    lines = [line.split() for line in body]
    nets = {fields[i] for fields in lines for i in nodes_of(fields)}
    renamed = {net: re.sub(r"[./]", "_", net) for net in nets if re.search(r"[./]", net)}
    clashes = sorted(net for net in renamed if renamed[net] in nets)
    if clashes:
        raise NetlistError(f"{path}: renaming {clashes[0]} would join it to {renamed[clashes[0]]}")
    out = []
    for fields in lines:
        for i in nodes_of(fields):
            fields[i] = renamed.get(fields[i], fields[i])
        out.append(" ".join(fields))
    return out


def close(a, b):
    return abs(a - b) <= 1e-7 * max(1.0, abs(a), abs(b))


def build(magic_path, schematic_path):
    """The merged netlist's text from Magic's extraction and the cell's schematic."""
    for path in (magic_path, schematic_path):
        if not Path(path).is_file():
            raise NetlistError(f"no file {path}")
    extracted_name, ports, body = subckt(logical_lines(Path(magic_path).read_text()), magic_path)
    cell, schematic_ports, _ = subckt(logical_lines(Path(schematic_path).read_text()), schematic_path)
    if set(ports) != set(schematic_ports):
        raise NetlistError(f"{magic_path} has ports {' '.join(sorted(ports))}, the schematic of "
                           f"{cell} has {' '.join(sorted(schematic_ports))}")
    body = flat_names(body, magic_path)
    merged = merge(body)
    # the merge keeps every device's width and every net's junction area and perimeter
    before, after = totals(body), totals(merged)
    for kind, b, a in (("width", before[0], after[0]), ("junction", before[1], after[1])):
        if b.keys() != a.keys() or any(not close(x, y) for key in b
                                       for x, y in zip(*(([v] if kind == "width" else v)
                                                         for v in (b[key], a[key])))):
            raise NetlistError(f"the merge changed the {kind} totals of {magic_path}")
    fingers = sum(1 for line in body if is_mos(line))
    devices = sum(1 for line in merged if is_mos(line))
    head = [f"* {cell}: Magic's flat extraction ({Path(magic_path).name}, cell {extracted_name}),",
            f"* {fingers} transistor fingers merged into {devices} devices by siacor.pex; generated, not edited",
            f".subckt {cell} {' '.join(schematic_ports)}"]
    return "\n".join(head + merged + [f".ends {cell}", ""]), fingers, devices


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("magic", help="Magic's flat extraction, build/pex/CELL.magic.spice")
    parser.add_argument("schematic", help="the cell's schematic netlist, for its name and port order")
    parser.add_argument("out", help="the merged netlist to write")
    args = parser.parse_args(argv)
    try:
        text, fingers, devices = build(args.magic, args.schematic)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(out.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    print(f"wrote {out}: {fingers} fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
