"""Electrical characteristics of the datasheet, from one sign-off run of signoff/siacor.toml."""

import argparse
import csv
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
MODEL_LOG = Path("spec") / "model" / "{corner}" / "command.log"


class TableError(Exception):
    """A run that cannot give the table."""


@dataclass(frozen=True)
class Line:
    parameter: str
    unit: str
    source: str
    bench: str
    row: str = ""  # values.csv row
    printed: str = ""  # or a figure the model prints at each corner
    pick: str = "span"  # span, worst_high, worst_low or bounds
    digits: int = 2


LINES = (
    Line("SNDR, full-scale sine near fs/2", "dB", "model", "model", row="sndr", pick="worst_low"),
    Line("DNL, largest magnitude", "LSB", "model", "model", row="dnl_stretch", pick="worst_high", digits=3),
    Line("INL, largest magnitude", "LSB", "model", "model", printed="inl_max_lsb", pick="worst_high", digits=3),
    Line("code error on the 32-step ramp", "LSB", "transistors, stage-1 core extracted", "ramp",
         row="ramp_corners", pick="worst_high", digits=0),
    Line("stage-1 closed-loop gain error, 20 mismatch samples", "%", "stage-1 core extracted", "stage1",
         row="stage1_gain_error", digits=3),
    Line("stage-1 settling to 1.6 mV, worst step", "ns", "stage-1 core extracted", "settling",
         row="stage1_settling", pick="worst_high", digits=1),
    Line("stage-1 high threshold error, mean +- 3 sigma of 20 samples", "mV", "stage-1 core extracted",
         "comparator", row="comparator_high_threshold", pick="bounds", digits=1),
    Line("stage-1 low threshold error, mean +- 3 sigma of 20 samples", "mV", "stage-1 core extracted",
         "comparator", row="comparator_low_threshold", pick="bounds", digits=1),
    Line("stage-1 comparator lag behind the MDAC (aperture skew)", "ns", "stage-1 core extracted", "aperture",
         row="aperture_skew", pick="worst_high", digits=3),
    Line("OTA output common mode 2 us after power-up, worst variant", "mV", "ota_s1 extracted, others schematic",
         "startup", row="startup", pick="worst_high", digits=1),
    Line("supply power, VDDA and VDDD", "mW", "transistors, stage-1 core extracted", "power",
         row="supply_power", pick="worst_high", digits=2),
    Line("model against transistors, stage-1 residue at five inputs", "mV", "model and stage-1 core extracted",
         "model", row="model_agreement", pick="worst_high", digits=2),
)

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def corner_of(where):
    """The corner of a values.csv place such as 'ss_cold sample 3' or 'tt, 3sigma of 20 samples'."""
    head = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
    if head not in CORNERS:
        raise TableError(f"values.csv: no corner in {where!r}")
    return head


def read_values(path):
    """Row name -> corner -> every value printed under it."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from error
    values = {}
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise TableError(f"{path}: not a values.csv (header {header!r})")
        for number, fields in enumerate(reader, start=2):
            if len(fields) < 3 or not NUMBER.match(fields[2].strip()):
                raise TableError(f"{path}:{number}: unreadable line {fields!r}")
            values.setdefault(fields[0], {}).setdefault(corner_of(fields[1]), []).append(float(fields[2]))
    return values


def read_printed(run, name):
    """Corner -> the figure NAME as the model printed it in its run at that corner."""
    found = {}
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    for corner in CORNERS:
        path = Path(run) / str(MODEL_LOG).format(corner=corner)
        try:
            text = path.read_text()
        except OSError as error:
            raise TableError(f"cannot read {path}: {error.strerror}") from error
        hits = [pattern.match(line) for line in text.splitlines()]
        hits = [hit.group(1) for hit in hits if hit]
        if len(hits) != 1 or not NUMBER.match(hits[0]):
            raise TableError(f"{path}: expected one number for {name}, found {hits!r}")
        found[corner] = [float(hits[0])]
    return found


def summary(line, by_corner):
    """min, typ and max over the corners, None where not judged. typ is the tt figure: its worst for a
    worst-case line, the mean of its samples for a span, the middle of its two bounds."""
    if not by_corner:
        raise TableError(f"no values for {line.row or line.printed}")
    every = [value for values in by_corner.values() for value in values]
    typical = by_corner.get("tt")
    if line.pick == "bounds":
        # each corner gives the lower and the upper 3-sigma bound
        if any(len(values) != 2 for values in by_corner.values()):
            raise TableError(f"{line.row}: expected a lower and an upper bound at each corner")
        typ = sum(typical) / 2 if typical else None
        return min(every), typ, max(every)
    if line.pick == "worst_high":
        return None, max(typical) if typical else None, max(every)
    if line.pick == "worst_low":
        return min(every), min(typical) if typical else None, None
    return min(every), statistics.fmean(typical) if typical else None, max(every)


def corners_run(by_corner):
    return ", ".join(corner for corner in CORNERS if corner in by_corner)


def table(run, label):
    values = read_values(Path(run) / "spec" / "values.csv")
    rows = []
    for line in LINES:
        if line.row:
            if line.row not in values:
                raise TableError(f"values.csv has no row {line.row}")
            by_corner = values[line.row]
        else:
            by_corner = read_printed(run, line.printed)
        low, typ, high = summary(line, by_corner)
        cells = ["" if value is None else f"{value:.{line.digits}f}" for value in (low, typ, high)]
        rows.append([line.parameter, *cells, line.unit, line.source, f"{line.bench} ({corners_run(by_corner)})"])

    out = [f".. generated by python3 -m siacor.datasheet_table from {label}; do not edit", "",
           ".. list-table::", "   :header-rows: 1", "   :widths: 34 8 8 8 6 20 16", "",
           "   * - parameter", "     - min", "     - typ", "     - max", "     - unit", "     - source",
           "     - bench (corners)"]
    for row in rows:
        out.append(f"   * - {row[0]}")
        out.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacor.datasheet_table")
    parser.add_argument("run", help="folder of a sign-off run of signoff/siacor.toml (build/signoff/siacor)")
    parser.add_argument("--label", required=True, help="the run's name as the datasheet gives it")
    parser.add_argument("--out", required=True, help="reStructuredText file to write")
    args = parser.parse_args(argv)
    try:
        text = table(args.run, args.label)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
