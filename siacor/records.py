"""Record tables of the runs too long for CI: the comparator's 300-sample spread and the crossings."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

LIMIT_FILES = [
    "signoff/siacor.limits.toml",
    "signoff/siacor.toml",
    "signoff/comp.toml",
    "signoff/cap_s1.toml",
    "signoff/ota_s1.toml",
    "signoff/sw_s1.toml",
    "signoff/stage1.toml",
]
COMPARATOR_FIGURES = ["high_error_mv", "low_error_mv"]
CI_SAMPLES = 20

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")


class RecordError(Exception):
    """A run's output cannot give its record."""


@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: list = field(default_factory=list)
    samples: int = 0
    statistic: str = ""
    stretch: bool = False
    source: str = ""
    signoff_corners: frozenset = frozenset()

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def value_name(self):
        return self.figure.split(".", 1)[1]

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            if self.minimum == -self.maximum:
                return f"+-{fmt(self.maximum)} {self.unit}".strip()
            return f"{fmt(self.minimum)} to {fmt(self.maximum)} {self.unit}".strip()
        if self.minimum is not None:
            return f">= {fmt(self.minimum)} {self.unit}".strip()
        return f"<= {fmt(self.maximum)} {self.unit}".strip()

    def holds(self, value):
        if math.isnan(value):
            return False
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None and value > self.maximum:
            return False
        return True

    def margin(self, value):
        """Distance inside the limit; negative when outside."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def every_corner(self):
        return not self.corners or self.signoff_corners <= set(self.corners)


def fmt(value):
    if value is None:
        return ""
    if isinstance(value, float) and math.isnan(value):
        return "nan"
    return f"{value:.4g}"


def read_rows(root, files=LIMIT_FILES):
    """Every [[spec]] row with a limit in the given configuration files."""
    rows, corners = [], set()
    for name in files:
        path = Path(root) / name
        if not path.is_file():
            raise RecordError(f"{path}: limit file missing")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{path}: {error}") from error
        corners |= {corner["name"] for corner in data.get("corner", [])}
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                continue
            if "." not in spec.get("figure", ""):
                raise RecordError(f"{path}: row {spec.get('name')} has no BENCH.NAME figure")
            rows.append(Row(
                name=spec["name"],
                figure=spec["figure"],
                minimum=spec.get("min"),
                maximum=spec.get("max"),
                unit=spec.get("unit", ""),
                corners=spec.get("corners", []),
                samples=spec.get("samples", 0),
                statistic=spec.get("statistic", ""),
                stretch=spec.get("stretch", False),
                source=name,
            ))
    for row in rows:
        row.signoff_corners = frozenset(corners)
    return rows


def parse_figures(text, source="log"):
    """{name: [values]} of every "name = number" line; a word where a number belongs is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError as error:
            raise RecordError(f"{source}: {name} reads {word!r}, not a number") from error
        figures.setdefault(name, []).append(value)
    return figures


def read_run(folder):
    """Figures of one run folder, the deck's run.log and a post script's post.log together."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise RecordError(f"{log}: missing")
    figures = parse_figures(log.read_text(errors="replace"), str(log))
    post = folder / "post.log"
    if post.is_file():
        for name, values in parse_figures(post.read_text(errors="replace"), str(post)).items():
            figures.setdefault(name, []).extend(values)
    return figures


# comparator spread

@dataclass
class Spread:
    count: int
    mean: float
    sigma: float
    low: float
    high: float
    least: float
    least_sample: int
    greatest: float
    greatest_sample: int
    outside: int

    @property
    def worst(self):
        """(value, sample) of the sample farthest from zero."""
        if abs(self.least) > abs(self.greatest):
            return self.least, self.least_sample
        return self.greatest, self.greatest_sample


def spread(samples, row):
    """Statistics of {sample number: value}: sigma with n - 1, and samples outside the row's limit."""
    if len(samples) < 2:
        raise RecordError(f"{row.figure}: {len(samples)} samples, at least 2 needed")
    numbers = sorted(samples)
    values = [samples[number] for number in numbers]
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    least = min(numbers, key=lambda number: (samples[number], number))
    greatest = max(numbers, key=lambda number: (samples[number], -number))
    return Spread(
        count=count,
        mean=mean,
        sigma=sigma,
        low=mean - 3 * sigma,
        high=mean + 3 * sigma,
        least=samples[least],
        least_sample=least,
        greatest=samples[greatest],
        greatest_sample=greatest,
        outside=sum(not row.holds(value) for value in values),
    )


def read_samples(folder, bench, corner, expected=None):
    """{figure: {sample: value}} of a mismatch run; every sample must print each figure once."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise RecordError(f"{runs}: missing")
    figures = {name: {} for name in COMPARATOR_FIGURES}
    numbers = []
    for path in runs.iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if not match or match["corner"] != corner:
            continue
        number = int(match["number"])
        printed = read_run(path)
        if expected is None and not any(name in printed for name in COMPARATOR_FIGURES):
            continue
        numbers.append(number)
        for name in COMPARATOR_FIGURES:
            values = printed.get(name, [])
            if len(values) != 1:
                raise RecordError(f"{path / 'run.log'}: {name} printed {len(values)} times, once expected")
            figures[name][number] = values[0]
    if not numbers:
        raise RecordError(f"{runs}: no {corner} samples")
    if expected is not None and sorted(numbers) != list(range(1, expected + 1)):
        raise RecordError(f"{runs}: {len(numbers)} {corner} samples, 1 to {expected} expected")
    return figures


def comparator_record(root, folder, corners, expected):
    rows = {row.value_name: row for row in read_rows(root) if row.bench == "comparator"}
    missing = [name for name in COMPARATOR_FIGURES if name not in rows]
    if missing:
        raise RecordError(f"no comparator row for {', '.join(missing)}")
    record = []
    for corner in corners:
        figures = read_samples(Path(folder) / corner, "comparator", corner, expected)
        for name in COMPARATOR_FIGURES:
            row = rows[name]
            samples = figures[name]
            ci = {number: value for number, value in samples.items() if number <= CI_SAMPLES}
            record.append((corner, row, spread(samples, row), spread(ci, row)))
    return record


def comparator_table(record):
    header = ["corner", "row", "limit", "samples", "mean", "sigma", "mean +- 3 sigma",
              "worst sample", "outside limit", "samples 1 to 20, mean +- 3 sigma", "verdict"]
    lines = []
    for corner, row, full, ci in record:
        worst, number = full.worst
        met = row.holds(full.low) and row.holds(full.high)
        lines.append([
            corner, row.name, row.limit_text(), str(full.count), f"{full.mean:+.2f}",
            f"{full.sigma:.2f}", f"{full.low:+.2f} / {full.high:+.2f}",
            f"{worst:+.1f} (sample {number})", str(full.outside),
            f"{ci.low:+.2f} / {ci.high:+.2f}", "met" if met else "missed",
        ])
    return header, lines


# crossings

@dataclass
class Judged:
    row: Row
    value: float | None
    count: int
    met: bool | None
    note: str = ""


@dataclass
class BenchRun:
    bench: str
    corner: str
    failed: str = ""
    view: str = ""
    figures: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)


def read_bench_run(folder, corner, bench):
    """One crossing run: its figures, or why it gave none."""
    run = BenchRun(bench=bench, corner=corner)
    netlists = Path(folder) / corner / bench / "netlists"
    schematic = sorted(path.name.removesuffix(".schematic.spice") for path in netlists.glob("*.schematic.spice"))
    run.view = f"schematic of {', '.join(schematic)}" if schematic else "no schematic cells"
    exits = run_exits(folder)
    if (corner, bench) not in exits:
        run.failed = "not run"
        return run
    if exits[(corner, bench)] != "0":
        run.failed = f"signoff sim exit {exits[(corner, bench)]}"
    run_folder = Path(folder) / corner / bench / "spec" / bench / corner
    try:
        run.figures = read_run(run_folder)
        text = (run_folder / "run.log").read_text(errors="replace")
        run.checks = [line.strip().removeprefix("check failed: ") for line in text.splitlines()
                      if line.strip().startswith("check failed:")]
    except RecordError as error:
        run.failed = run.failed or str(error).replace(str(run_folder) + "/", "")
    return run


def judge(run, rows):
    """Each row on the run's bench against the worst value that the run printed for it."""
    judged = []
    for row in rows:
        if row.bench != run.bench or row.stretch:
            continue
        values = run.figures.get(row.value_name, [])
        note = "" if row.every_corner() else f"row held at {', '.join(row.corners)} only"
        if row.samples:
            note = "; ".join(filter(None, [note, "nominal, no mismatch"]))
        if not values:
            judged.append(Judged(row, None, 0, False, "; ".join(filter(None, ["not printed", note]))))
            continue
        worst = min(values, key=lambda value: -math.inf if math.isnan(value) else row.margin(value))
        judged.append(Judged(row, worst, len(values), all(row.holds(value) for value in values), note))
    return judged


def crossing_plan(corners, benches, extra):
    """{corner: benches}, the block benches first and the longer extra ones after them."""
    return {corner: list(benches) + list(extra) for corner in corners}


def crossing_record(root, folder, plan):
    rows = read_rows(root)
    record = {}
    for corner, benches in plan.items():
        record[corner] = []
        for bench in benches:
            run = read_bench_run(folder, corner, bench)
            record[corner].append((run, judge(run, rows) if not run.failed else []))
    return record


def crossing_lines(runs):
    """Table lines of one crossing: figure, limit, value, verdict."""
    lines = []
    for run, judged in runs:
        if run.failed == "not run":
            lines.append([run.bench, "", "", "not run", "open"])
            continue
        if run.failed:
            lines.append([run.bench, "", "", f"run failed ({run.failed})", "missed"])
            continue
        # a bench voids what its own checks reject, often by printing 0 under the row's name
        for check in run.checks:
            lines.append([run.bench, "bench check", "", check, "missed"])
        if not judged:
            lines.append([run.bench, "none", "", f"ran, {len(run.figures)} figures in its log", "not judged"])
            continue
        for item in judged:
            value = "not printed" if item.value is None else f"{fmt(item.value)} {item.row.unit}".strip()
            if item.count > 1:
                value += f" (worst of {item.count})"
            verdict = "met" if item.met else "missed"
            if item.note:
                verdict += f" ({item.note})"
            lines.append([item.row.figure, item.row.name, item.row.limit_text(), value, verdict])
    return lines


def list_table(header, lines, indent="   "):
    out = [f"{indent}.. list-table::", f"{indent}   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"{indent}   * - {line[0]}")
        out += [f"{indent}     - {cell}" for cell in line[1:]]
    return out


def run_commit(folder):
    """The commit that a record's runs were made at, as its make rule wrote it into the folder."""
    path = Path(folder) / "commit.txt"
    try:
        text = path.read_text().strip()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from error
    if not re.fullmatch(r"[0-9a-f]{7,40}", text):
        raise RecordError(f"{path} holds no commit: {text!r}")
    return text


def commit(root):
    result = subprocess.run(["git", "-C", str(root), "log", "-1", "--format=%h"],
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def run_exits(folder):
    """{(corner, bench): exit status} from the make target's times.txt."""
    exits = {}
    path = Path(folder) / "times.txt"
    if path.is_file():
        for line in path.read_text().splitlines():
            words = line.split()
            if "exit" in words:
                exits[(words[0], words[1])] = words[words.index("exit") + 1]
    return exits


def run_times(folder):
    """{(corner, bench): seconds} from the make target's times.txt."""
    times = {}
    path = Path(folder) / "times.txt"
    if path.is_file():
        for line in path.read_text().splitlines():
            words = line.split()
            if "seconds" in words:
                times[(words[0], words[1])] = int(words[words.index("seconds") + 1])
    return times


def corner_text(root, config, corner):
    data = tomllib.loads((Path(root) / config).read_text())
    for entry in data.get("corner", []):
        if entry["name"] == corner:
            passives = f", res and cap {entry['res']}" if "res" in entry else ""
            return f"{entry['process']}, {entry['vdd']} V, {entry['temp']} C{passives}"
    raise RecordError(f"{config}: no corner {corner}")


def comparator_section(root, folder, corners, expected, revision):
    out = ["Comparator spread over 300 samples", "-" * 34, ""]
    record, gaps = [], []
    for corner in corners:
        try:
            record += comparator_record(root, folder, [corner], expected)
        except RecordError as error:
            try:
                partial = comparator_record(root, folder, [corner], None)
            except RecordError:
                gaps.append(f"The {corner} run has no finished sample yet ({error}).")
                continue
            record += partial
            count = partial[0][2].count
            log = Path(folder) / f"{corner}.log"
            if log.is_file() and log.read_text(errors="replace").strip():
                gaps.append(f"The {corner} run ended with {count} samples that printed their figures, "
                            f"and its rows below hold those alone ({error}).")
            else:
                gaps.append(f"The {corner} run is not complete, and its rows below hold the "
                            f"{count} samples finished when this page was written ({error}).")
    out += [
        "The comparator bench ran on the extracted stage-1 core (its OTA and both comparators in the",
        "core's flat extraction, clkgen, refnet and bias as schematic) with 300 fixed-seed mismatch",
        f"samples at {' and at '.join(corners)}, through ``signoff sim signoff/siacor.toml comparator",
        f"--corner CORNER --samples {expected} --out {folder}/CORNER`` (``make comparator300``, one",
        f"thread a run) at commit {revision}.",
        "Sigma is the sample standard deviation (n - 1), and the rows hold mean +- 3 sigma to their",
        "limit. Samples 1 to 20 carry seeds 1 to 20 and repeat the draws of a 20-sample run, so their",
        "column is the figure that CI gives on the same netlists.",
        "",
    ]
    out += [" ".join(gaps), ""] if gaps else []
    if not record:
        return out
    out += list_table(*comparator_table(record), indent="")
    out.append("")
    missed = [f"{row.name} at {corner}" for corner, row, full, _ in record
              if not (row.holds(full.low) and row.holds(full.high))]
    outside = [f"{full.outside} at {corner} on {row.name}" for corner, row, full, _ in record if full.outside]
    if missed:
        out += [f"Missed: {', '.join(missed)}.", ""]
    else:
        out += ["Every mean +- 3 sigma in the table lies inside its row's limit.", ""]
    if outside:
        out += [f"Samples outside the limit: {', '.join(outside)}.", ""]
    return out


def crossings_section(root, folder, plan, revision):
    out = ["Corner crossings", "-" * 16, ""]
    record = crossing_record(root, folder, plan)
    times = run_times(folder)
    total = sum(times.get((corner, bench), 0) for corner, benches in plan.items() for bench in benches)
    out += [
        "Each block's shortest bench ran once at every crossing below, with no mismatch, through",
        f"``signoff sim records/crossings.toml BENCH --corner CORNER --samples 0 --out {folder}/CORNER/BENCH",
        f"-j 1`` (``make crossings``) at commit {revision}. The netlists are those of",
        "signoff/siacor.toml: the stage-1 core, ota_s1 and sw_s1 from the project's extraction, comp",
        "and cap_s1 from the sign-off's, and the cells that each run names below as schematic. Limits",
        "are the specification rows on each figure, and a row with samples is held by its nominal value",
        "here. The whole-converter ramp and power benches are left out, because their rows are held at",
        "the four sign-off corners and their runs would take most of the crossings' CPU budget.",
        f"The runs took {total / 60:.0f} minutes of one core in all.",
        "",
    ]
    views = {}
    for runs in record.values():
        for run, _ in runs:
            if run.view.startswith("schematic"):
                views.setdefault(run.bench, run.view.removeprefix("schematic of "))
    unjudged = sorted({run.bench for runs in record.values() for run, judged in runs
                       if not run.failed and not judged})
    if unjudged:
        out += [f"No specification row judges {' or '.join(unjudged)}, so the tables only show that "
                f"{'they' if len(unjudged) > 1 else 'it'} ran, and the figures stand in each run's log.", ""]
    if views:
        out += ["The cells that each bench simulates as schematic, as signoff sim names them:", ""]
        out += list_table(["bench", "schematic"], [[bench, cells] for bench, cells in views.items()], indent="")
        out.append("")
    missed_all = []
    for corner, runs in record.items():
        title = f"{corner} ({corner_text(root, 'records/crossings.toml', corner)})"
        out += [title, "~" * len(title), ""]
        lines = crossing_lines(runs)
        out += list_table(["figure", "row", "limit", "value", "verdict"], lines, indent="")
        out.append("")
        for line in lines:
            case = f"{line[0]} at {corner}"
            if line[-1].startswith("missed") and case not in missed_all:
                missed_all.append(case)
    if missed_all:
        out += ["Missed, and listed without a change to the circuits (doc/design_notes.rst): "
                + ", ".join(missed_all) + ".", ""]
    else:
        out += ["Every judged figure is met at every crossing.", ""]
    return out


def write_doc(args):
    if not args.comparator and not args.crossings:
        raise RecordError("doc needs --comparator, --crossings or both")
    out = []
    if args.comparator and args.crossings:
        out += ["Records outside CI", "=" * 18, ""]
        out += [
            "These records are too long for CI and are run by hand before the corners count as closed.",
            "Each is rebuilt from its run folders by ``make records_doc``.",
            "",
        ]
    else:
        target = "records_doc_comparator" if args.comparator else "records_doc_crossings"
        out += [f".. generated by make {target} (python3 -m siacor.records doc) from its run folders; do not edit", ""]
    if args.comparator:
        out += comparator_section(args.root, args.comparator, args.corners, args.samples,
                                  args.commit or run_commit(args.comparator))
    if args.crossings:
        plan = crossing_plan(args.crossing_corners, args.benches, args.extra_benches)
        out += crossings_section(args.root, args.crossings, plan, args.commit or run_commit(args.crossings))
    Path(args.out).write_text("\n".join(out).rstrip() + "\n")


def print_table(header, lines):
    widths = [max(len(str(line[i])) for line in [header] + lines) for i in range(len(header))]
    for line in [header] + lines:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacor.records")
    parser.add_argument("--root", default=".")
    sub = parser.add_subparsers(dest="command", required=True)

    comparator = sub.add_parser("comparator")
    comparator.add_argument("folder")
    comparator.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    comparator.add_argument("--samples", type=int, default=300,
                            help="samples expected a corner; 0 takes those present")

    crossings = sub.add_parser("crossings")
    crossings.add_argument("folder")

    doc = sub.add_parser("doc")
    doc.add_argument("--comparator")
    doc.add_argument("--crossings")
    doc.add_argument("--out", required=True)
    doc.add_argument("--commit", help="commit of both records' runs (default: each folder's commit.txt)")
    doc.add_argument("--samples", type=int, default=300)
    doc.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])

    for each in (crossings, doc):
        each.add_argument("--crossing-corners", nargs="+", required=each is crossings)
        each.add_argument("--benches", nargs="+", required=each is crossings)
        each.add_argument("--extra-benches", nargs="*", default=[])
    args = parser.parse_args(argv)
    if args.command == "doc" and args.crossings and not (args.crossing_corners and args.benches):
        parser.error("doc --crossings needs --crossing-corners and --benches")

    try:
        if args.command == "comparator":
            record = comparator_record(args.root, args.folder, args.corners, args.samples or None)
            print_table(*comparator_table(record))
        elif args.command == "crossings":
            plan = crossing_plan(args.crossing_corners, args.benches, args.extra_benches)
            record = crossing_record(args.root, args.folder, plan)
            for corner, runs in record.items():
                print(f"== {corner}")
                print_table(["figure", "row", "limit", "value", "verdict"], crossing_lines(runs))
        else:
            write_doc(args)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
