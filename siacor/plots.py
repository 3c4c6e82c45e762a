"""Plots for the README, drawn from a run folder of the ramp bench."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from siacor import ramp, stimulus
from siacor.wrdata import DataError, read_wrdata


def ramp_plot(directory, vddd, out, label):
    capture = ramp.Capture(read_wrdata(Path(directory) / ramp.DATA_FILE, ramp.COLUMNS), vddd)
    rows = ramp.code_errors(capture)
    volts = [stimulus.code_centre(ideal) for _, ideal, _ in rows]
    ideal = [ideal for _, ideal, _ in rows]
    codes = [code for _, _, code in rows]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(volts, ideal, "-", color="0.6", label="ideal, code centres")
    top.plot(volts, codes, "o", markersize=4, label="DOUT")
    top.set_ylabel("code")
    top.legend(loc="upper left")
    top.set_title(f"32-step ramp, {label}")
    bottom.stem(volts, [code - want for code, want in zip(codes, ideal)])
    bottom.set_ylim(-2.5, 2.5)
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("differential input (V)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacor.plots")
    parser.add_argument("--ramp", required=True, help="run folder of the ramp bench")
    parser.add_argument("--vddd", type=float, required=True, help="logic supply of that run, in volts")
    parser.add_argument("--label", required=True, help="the run, named in the title")
    parser.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)
    try:
        ramp_plot(args.ramp, args.vddd, args.out, args.label)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
