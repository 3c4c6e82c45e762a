"""Post script of the ramp bench: code errors, TEST frame errors and stage-6 and flash decision errors."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from siacor import stimulus
from siacor.wrdata import DataError, crossings, read_wrdata

DATA_FILE = "ramp.txt"
PERIOD = stimulus.PERIOD
# stage bits are ports of the analog top, so they take the macro's net names
PROBE = "xdut."
ANALOG = "xdut.xadc."
DOUT = [f"dout{bit}" for bit in range(7, -1, -1)]
STAGE_BITS = [f"{PROBE}{bit}_{stage}" for stage in range(1, 7) for bit in ("b1", "b0")]
FLASH = [f"{PROBE}th{number}" for number in range(3)]
STAGE6_INPUT = "x6"
FLASH_INPUT = "x7"
STAGE6_LATCH = f"{ANALOG}p2e"
FLASH_LATCH = f"{ANALOG}p1e"
COLUMNS = DOUT + STAGE_BITS + FLASH + [STAGE6_INPUT, FLASH_INPUT, STAGE6_LATCH, FLASH_LATCH]

# DOUT is read well after the bridge's edge; stage bits are read on the logic's capture edge
DOUT_READ = 40e-9

# a logic level must be outside the middle 40 % of the supply to count
UNDECIDED_LOW, UNDECIDED_HIGH = 0.3, 0.7

# differential thresholds: stage 6 (high, low) and the flash (th0, th1, th2)
STAGE_THRESHOLDS = (0.2, -0.2)
FLASH_THRESHOLDS = (-0.4, 0.0, 0.4)
DECISION_MARGIN = 0.075

# a latch edge is looked for this close to its nominal instant
LATCH_WINDOW = 10e-9

FRAME_BITS = 14

# the logic's reset synchroniser: it first updates on the second rising edge after the one that
# samples RST_N high
SYNCHRONISER_STAGES = 2


class Capture:
    """A ramp run's waveforms, read as logic levels and voltages at given instants."""

    def __init__(self, data, vddd):
        self.data = data
        self.vddd = vddd

    def level(self, name, time):
        return float(np.interp(time, self.data["time"], self.data[name]))

    def bit(self, name, time):
        """0 or 1, or None when the level is neither."""
        fraction = self.level(name, time) / self.vddd
        if fraction < UNDECIDED_LOW:
            return 0
        if fraction > UNDECIDED_HIGH:
            return 1
        return None

    def dout(self, edge):
        """DOUT after the rising edge at that index, as a list of bits, most significant first."""
        time = edge * PERIOD + DOUT_READ
        if time > self.data["time"][-1]:
            raise DataError(f"the run ends before DOUT is read after edge {edge}")
        bits = [self.bit(name, time) for name in DOUT]
        if None in bits:
            raise DataError(f"DOUT is not a logic level {DOUT_READ * 1e9:.0f} ns after edge {edge}")
        return bits

    def stage_bits(self, conversion):
        """The 14 raw bits of one conversion as the logic should capture them (None for an undecided bit)."""
        sampled = (conversion + 0.5) * PERIOD
        bits = []
        for stage in range(1, 7):
            time = sampled + stage * PERIOD / 2
            bits += [self.bit(f"{PROBE}b1_{stage}", time), self.bit(f"{PROBE}b0_{stage}", time)]
        thermometer = [self.bit(name, sampled + 3.5 * PERIOD) for name in FLASH]
        if None in thermometer:
            return bits + [None, None]
        count = sum(thermometer)
        return bits + [count >> 1, count & 1]

    def latch_instant(self, name, nominal):
        """The falling edge of a latch clock nearest its nominal instant."""
        wave = self.data[name]
        falls = crossings(self.data["time"], wave, (wave.max() + wave.min()) / 2, False)
        near = falls[np.abs(falls - nominal) < LATCH_WINDOW]
        if near.size == 0:
            raise DataError(f"{name} does not fall within {LATCH_WINDOW * 1e9:.0f} ns of {nominal * 1e9:.1f} ns")
        return float(near[np.argmin(np.abs(near - nominal))])


def code_of(bits):
    return int("".join(str(bit) for bit in bits), 2)


def code_errors(capture, codes=stimulus.RAMP_CODES, first=stimulus.RAMP_FIRST):
    """(conversion, ideal code, code on DOUT) for each ramp level."""
    rows = []
    for conversion, ideal in enumerate(codes, first):
        edge = round(conversion + stimulus.LATENCY + 0.5)
        rows.append((conversion, ideal, code_of(capture.dout(edge))))
    return rows


def expected_frames(timing, reset_edge=stimulus.RESET_EDGE, end=None):
    """Rising edges that start a frame, from the first boundary after TEST rises to the end of the run."""
    edge = reset_edge + SYNCHRONISER_STAGES
    while edge * PERIOD <= timing["test_rise"]:
        edge += 2
    edges = []
    while (edge + 1) * PERIOD + DOUT_READ <= end:
        edges.append(edge)
        edge += 2
    return edges


def frame_errors(capture, edges):
    """Differing bits plus FRAME_BITS for each expected frame that is not decoded, and the frames decoded."""
    errors, decoded = 0, 0
    for edge in edges:
        first, second = capture.dout(edge), capture.dout(edge + 1)
        if first[0] != 1 or second[0] != 0:
            errors += FRAME_BITS
            continue
        decoded += 1
        conversion = round(edge - stimulus.LATENCY - 0.5)
        probed = capture.stage_bits(conversion)
        sent = first[1:] + second[1:]
        errors += sum(1 for was, got in zip(probed, sent) if was is None or was != got)
    return errors, decoded


def contradicts(decision, volts, threshold):
    """A decision against its own input by more than the margin; an undecided latch always counts."""
    if decision is None:
        return True
    return (decision == 1 and volts < threshold - DECISION_MARGIN) or \
           (decision == 0 and volts > threshold + DECISION_MARGIN)


def decision_errors(capture, conversions):
    """Stage-6 and flash decisions that contradict their own input, probed at each latch instant."""
    errors = 0
    for conversion in conversions:
        sampled = (conversion + 0.5) * PERIOD
        latch = capture.latch_instant(STAGE6_LATCH, sampled + 2.5 * PERIOD)
        volts = capture.level(STAGE6_INPUT, latch)
        read = sampled + 3 * PERIOD
        high = capture.bit(f"{PROBE}b1_6", read)
        low_not_high = capture.bit(f"{PROBE}b0_6", read)
        low = None if high is None or low_not_high is None else high | low_not_high
        errors += contradicts(high, volts, STAGE_THRESHOLDS[0])
        errors += contradicts(low, volts, STAGE_THRESHOLDS[1])

        latch = capture.latch_instant(FLASH_LATCH, sampled + 3 * PERIOD)
        volts = capture.level(FLASH_INPUT, latch)
        for name, threshold in zip(FLASH, FLASH_THRESHOLDS):
            errors += contradicts(capture.bit(name, sampled + 3.5 * PERIOD), volts, threshold)
    return errors


def judge(directory, vddd):
    data = read_wrdata(Path(directory) / DATA_FILE, COLUMNS)
    capture = Capture(data, vddd)
    timing = stimulus.ramp_timing()
    end = data["time"][-1]
    if end < timing["stop"] - PERIOD:
        raise DataError(f"the run ends at {end * 1e9:.0f} ns, before {timing['stop'] * 1e9:.0f} ns")

    codes = code_errors(capture)
    edges = expected_frames(timing, end=end)
    if not edges:
        raise DataError("no frame fits in the run")
    frames, decoded = frame_errors(capture, edges)
    first = stimulus.RAMP_FIRST
    decisions = decision_errors(capture, range(first, first + len(stimulus.ramp_levels())))
    return codes, (frames, decoded, len(edges)), decisions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacor.ramp")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vddd", type=float, help="logic supply in volts (default $SIGNOFF_VDDD)")
    args = parser.parse_args(argv)

    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    vddd = args.vddd or os.environ.get("SIGNOFF_VDDD")
    if not directory or not vddd:
        print("error: no run folder or logic supply: set SIGNOFF_DIR and SIGNOFF_VDDD, or give --dir and --vddd",
              file=sys.stderr)
        return 2
    try:
        codes, (frames, decoded, expected), decisions = judge(directory, float(vddd))
    except (DataError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("conversion  input mV  ideal  code  error")
    for conversion, ideal, code in codes:
        print(f"{conversion:10d}  {stimulus.code_centre(ideal) * 1e3:8.1f}  {ideal:5d}  {code:4d}  {code - ideal:+5d}")
    print(f"frames decoded: {decoded} of {expected}")
    print(f"max_code_error_lsb = {max(abs(code - ideal) for _, ideal, code in codes)}")
    print(f"test_frame_errors = {frames}")
    print(f"decision_errors = {decisions}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
