"""Command bench of the logic: the cocotb cases and the reset test in Icarus, against the correction model."""

import argparse
import json
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "siacor_logic.sv"
BENCH_DIR = ROOT / "tests" / "logic"
TOPLEVEL = "siacor_logic"
SEED = 20240611

CASES_MODULE = "logic_cases"
RESET_MODULE = "reset_cases"
CASES_FILE = "logic_results.json"
RESET_FILE = "reset_results.json"
CASES = ["random_codes", "ideal_codes", "bubbles", "early_bits", "test_frames", "mid_reset", "release_phases"]
RESET_CASES = ["power_up"]

FULL_SCALE = 0.8
STAGES = 6

# clock in ns: falling edges at 100 m, rising edges at 100 n + 50
PERIOD = 100
HALF = PERIOD // 2

# bits change this long after the edge that starts their window
BIT_DELAY = 1

# TEST is set ahead of the rising edge that samples it
TEST_LEAD = 30

# DOUT is read well inside the high phase
READ_DELAY = 25

# a sample's code leaves on the fourth rising edge after its stage 1 is captured
LATENCY = 4

# flops between RST_N and the rest of the logic
SYNCHRONISER_STAGES = 2


class ResultsError(Exception):
    """A results file is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Sample:
    """One conversion: B1 B0 of stages 1 to 6, and the flash thermometer with T[i] on bit i."""

    bits: tuple
    thermometer: int

    def flash_count(self):
        return bin(self.thermometer & 7).count("1")

    def code(self):
        pairs = [2 * self.bits[2 * stage] + self.bits[2 * stage + 1] for stage in range(STAGES)]
        return sum(pair << (STAGES - stage) for stage, pair in enumerate(pairs)) + self.flash_count()

    def frame_bits(self):
        count = self.flash_count()
        return list(self.bits) + [count >> 1, count & 1]

    def frame(self):
        """The two TEST words that carry this sample."""
        bits = self.frame_bits()
        first = 0x80 | int("".join(map(str, bits[:7])), 2)
        second = int("".join(map(str, bits[7:])), 2)
        return first, second


def encode(high, low):
    """B1 B0 from a stage's two comparators; the bubble (high without low) reads as 10."""
    return int(high), int(low and not high)


def quantize(volts, high=0.25, low=-0.25):
    """Stage bits and thermometer of an ideal converter for a differential input."""
    x = volts / FULL_SCALE
    bits = []
    for _ in range(STAGES):
        b1, b0 = encode(x > high, x > low)
        bits += [b1, b0]
        x = 2 * x - (2 * b1 + b0 - 1)
    thermometer = int(x > -0.5) | int(x > 0) << 1 | int(x > 0.5) << 2
    return Sample(tuple(bits), thermometer)


def code_centre(code):
    return FULL_SCALE * ((code + 0.5) / 128 - 1)


def rising(edge):
    return PERIOD * edge + HALF


@dataclass
class Scenario:
    """What a case drives: a sample per falling edge, TEST per rising edge and RST_N low intervals (ns).

    samples[m] is sampled on the falling edge at 100 m ns. test[n] is the level that the rising
    edge n sees. A reset interval starts anywhere and ends at any instant but a rising edge. With
    unknown_in_reset, every input is unknown while RST_N is low, and so is every sample taken
    before the logic runs again.
    """

    samples: list
    test: list
    resets: list = field(default_factory=list)
    unknown_in_reset: bool = False
    bit_delay: int = BIT_DELAY

    def __post_init__(self):
        # a release on the edge itself is a race that the simulator settles by event order
        for low, high in self.resets:
            if high <= low:
                raise ValueError(f"reset interval ({low}, {high}) ns ends before it starts")
            if (high - HALF) % PERIOD == 0:
                raise ValueError(f"RST_N rises at {high} ns, on a rising edge of CLK")

    @property
    def edges(self):
        return len(self.test)

    def sample(self, index):
        """The sample, or None where its bits are unknown."""
        if not 0 <= index < len(self.samples):
            return None
        if self.unknown_in_reset and not self.running(index):
            return None
        return self.samples[index]

    def reset_low(self, start, end):
        """True when RST_N is low at any instant of [start, end]."""
        return any(low <= end and high >= start for low, high in self.resets)

    def running(self, edge):
        """The logic updates on this rising edge: RST_N high through the synchroniser's edges before it."""
        if edge < SYNCHRONISER_STAGES:
            return False
        return not self.reset_low(rising(edge - SYNCHRONISER_STAGES), rising(edge))

    def first_running(self, release):
        """The first rising edge on which the logic updates after RST_N rises at that instant (ns)."""
        edge = -(-(release - HALF) // PERIOD)
        while not self.running(edge):
            edge += 1
            if edge >= self.edges:
                return None
        return edge

    def expected(self):
        """DOUT read at each rising edge plus READ_DELAY."""
        words, first = [], None
        for edge in range(self.edges):
            if not self.running(edge) or self.reset_low(rising(edge), rising(edge) + READ_DELAY):
                words.append(0)
                first = None
                continue
            if first is None:
                first = edge
            frame_start = edge - (edge - first) % 2
            if self.test[frame_start]:
                index = frame_start - LATENCY
            else:
                index = edge - LATENCY
            sample = self.sample(index)
            if index < first:
                words.append(0)
            elif sample is None:
                raise ValueError(f"rising edge {edge} shows sample {index}, which the scenario lacks")
            elif not self.test[frame_start]:
                words.append(sample.code())
            else:
                words.append(sample.frame()[edge - frame_start])
        return words

    def frame_edges(self):
        """Rising edges that the logic takes as frame starts."""
        starts, first = [], None
        for edge in range(self.edges):
            if not self.running(edge):
                first = None
                continue
            if first is None:
                first = edge
            if (edge - first) % 2 == 0:
                starts.append(edge)
        return starts


def count_failures(expected, observed):
    """Words that differ; an unreadable word (None) or a missing one differs too."""
    failures = abs(len(expected) - len(observed))
    for want, got in zip(expected, observed):
        if got is None or got != want:
            failures += 1
    return failures


def write_results(path, case, count, checks, completed):
    """Add one case's entry to a results file that other cases of the same run may have written."""
    path = Path(path)
    results = json.loads(path.read_text()) if path.exists() else {"cases": {}}
    results["cases"][case] = {"count": int(count), "checks": int(checks), "completed": bool(completed)}
    path.write_text(json.dumps(results, indent=1))


def read_results(path, cases):
    """The sum of the cases' counts, and a line on each; a case that stopped early or is absent adds one."""
    path = Path(path)
    try:
        results = json.loads(path.read_text())
    except FileNotFoundError:
        raise ResultsError(f"{path} was not written") from None
    except (OSError, ValueError) as error:
        raise ResultsError(f"{path} cannot be read: {error}") from None
    if not isinstance(results, dict) or not isinstance(results.get("cases"), dict):
        raise ResultsError(f"{path} has no cases")

    total, lines = 0, []
    for case in cases:
        entry = results["cases"].get(case)
        if entry is None:
            total += 1
            lines.append(f"case {case}: did not run")
            continue
        try:
            count, checks, completed = entry["count"], entry["checks"], entry["completed"]
        except (KeyError, TypeError):
            raise ResultsError(f"{path}: case {case} is garbled") from None
        whole = all(isinstance(value, int) and not isinstance(value, bool) for value in (count, checks))
        if not whole or count < 0 or checks < 0 or not isinstance(completed, bool):
            raise ResultsError(f"{path}: case {case} is garbled")
        total += count if completed else count + 1
        lines.append(f"case {case}: {count} in {checks} checks" + ("" if completed else ", stopped early"))
    return total, lines


def simulate(work, module, results_name):
    """Runs one cocotb module on a fresh build; returns its results file, or raises on a tool failure."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = work / "sim_build"
    runner.build(sources=[RTL], hdl_toplevel=TOPLEVEL, build_dir=build, always=True,
                 timescale=("1ns", "1ps"), log_file=work / "build.log")

    results = work / results_name
    results.unlink(missing_ok=True)

    # the runner hands its own sys.path to the simulator's Python
    for folder in (str(ROOT), str(BENCH_DIR)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner.test(test_module=module, hdl_toplevel=TOPLEVEL, build_dir=build, test_dir=work,
                seed=SEED, results_xml=str(work / f"{module}.xml"), log_file=work / f"{module}.log",
                extra_env={"SIACOR_LOGIC_RESULTS": str(results)})
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacor.logicbench")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    directory = os.environ.get("SIGNOFF_DIR") or args.dir
    if not directory:
        print("error: no work folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    work = Path(directory).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # the tools report a missing simulator with SystemExit
    try:
        cases_file = simulate(work, CASES_MODULE, CASES_FILE)
        failures, case_lines = read_results(cases_file, CASES)
        reset_file = simulate(work, RESET_MODULE, RESET_FILE)
        unknown, reset_lines = read_results(reset_file, RESET_CASES)
    except ResultsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except (Exception, SystemExit) as error:
        print(f"error: the simulation did not run: {error}", file=sys.stderr)
        return 1

    print("words wrong:")
    for line in case_lines:
        print(f"  {line}")
    print("unknown DOUT bits:")
    for line in reset_lines:
        print(f"  {line}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
