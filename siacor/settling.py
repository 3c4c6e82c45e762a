"""Post script of the settling bench: last exit of the stage-1 residue from its final band."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from siacor.stimulus import SETTLING_CASES, STRETCHED_LOW
from siacor.wrdata import DataError, crossings, read_wrdata

DATA_FILE = "settling.txt"
RESIDUE = "res"
CLOCK = "p2"

# 0.1 % of the 1.6 V differential full scale
TOLERANCE = 1.6e-3
STEPS = len(SETTLING_CASES)

# the final value is read just before the amplify clock falls, ahead of its charge injection
FINAL_LEAD = 1e-9

# a stretched phase is told from a normal one (about 45 ns) by its length
STRETCHED_MIN = STRETCHED_LOW / 2

# a residue still leaving the band in the second half of its 1 us phase has not settled
SETTLED_BY = 0.5


class SettlingError(DataError):
    """The residue's waveform cannot give a settling figure."""


def high_phases(time, clock):
    """(start, end) of each complete high phase of a clock; raises on one cut by the data's end."""
    if clock.max() - clock.min() < 0.5:
        raise SettlingError("the amplify clock does not swing")
    level = (clock.max() + clock.min()) / 2
    rises = crossings(time, clock, level, True)
    falls = crossings(time, clock, level, False)
    phases = []
    for start in rises:
        later = falls[falls > start]
        if later.size == 0:
            raise SettlingError(f"the amplify phase from {start * 1e9:.1f} ns is not complete")
        phases.append((float(start), float(later[0])))
    return phases


def last_exit(time, wave, start, end, tol, final):
    """Time from start to the last exit of wave from final +- tol within [start, end].

    Returns 0 when the wave is inside the band from start on.
    """
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    error = np.interp(t, time, wave) - final
    outside = np.flatnonzero(np.abs(error) > tol)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise SettlingError("the residue is outside its band at the end of the phase")
    e0, e1 = error[last], error[last + 1]
    edge = np.copysign(tol, e0)
    exit_time = t[last] + (e0 - edge) / (e0 - e1) * (t[last + 1] - t[last])
    return float(exit_time - start)


def step_figures(time, residue, clock, tol=TOLERANCE, steps=STEPS):
    """(start, final value, settle time) of each stretched amplify phase, in seconds and volts."""
    phases = [(s, e) for s, e in high_phases(time, clock) if e - s >= STRETCHED_MIN]
    if len(phases) != steps:
        raise SettlingError(f"{len(phases)} complete stretched amplify phases, {steps} expected")

    figures = []
    for number, (start, end) in enumerate(phases, 1):
        stop = end - FINAL_LEAD
        final = float(np.interp(stop, time, residue))
        settle = last_exit(time, residue, start, stop, tol, final)
        if settle > SETTLED_BY * (stop - start):
            raise SettlingError(f"step {number}: the residue never settles "
                                f"(last exit {settle * 1e9:.1f} ns into a {(stop - start) * 1e9:.0f} ns phase)")
        figures.append((start, final, settle))
    return figures


def judge(directory):
    data = read_wrdata(Path(directory) / DATA_FILE, [RESIDUE, CLOCK])
    return step_figures(data["time"], data[RESIDUE], data[CLOCK])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacor.settling")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("error: no run folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    try:
        figures = judge(directory)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for number, ((previous, stepped), (start, final, settle)) in enumerate(zip(SETTLING_CASES, figures), 1):
        print(f"step {number}: {previous:+.2f} V then {stepped:+.2f} V, amplify from {start * 1e9:.1f} ns")
        print(f"step{number}_final_mv = {final * 1e3:.2f}")
        print(f"step{number}_settle_ns = {settle * 1e9:.2f}")
    print(f"settle_ns = {max(settle for _, _, settle in figures) * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
