"""Post script of the sine bench: SNDR and ENOB of 64 coherent codes, and the model's figure beside it."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from siacor import model, model_blocks, ramp, stimulus
from siacor.wrdata import DataError, read_wrdata

DATA_FILE = "sine.txt"
COLUMNS = ramp.DOUT + ["vin"]
PERIOD = stimulus.PERIOD
BITS = 8

# 31 cycles in 64 conversions, 0.97 of full scale, as benches/sine.sp drives it
RECORD = 64
CYCLES = 31
AMPLITUDE = 0.97
HZ = CYCLES / RECORD / PERIOD
FIRST = stimulus.RAMP_FIRST

LIMIT_DB = 46.0
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def sndr_db(codes, signal_bin):
    """The model's SNDR of a coherent record, its errors read as errors of the data."""
    try:
        return model.sndr_db(codes, signal_bin)
    except model.ModelError as error:
        raise DataError(str(error)) from None


def enob(sndr):
    return (sndr - 1.76) / 6.02


def quantise(volts, bits=BITS):
    """Codes of an ideal converter over the +-0.8 V differential range."""
    levels = 2 ** bits
    codes = np.floor((np.asarray(volts) / stimulus.FULL_SCALE + 1) * levels / 2)
    return np.clip(codes, 0, levels - 1).astype(int)


def read_codes(directory, vddd):
    """The 64 codes on DOUT, and the differential input at each nominal sampling instant."""
    data = read_wrdata(Path(directory) / DATA_FILE, COLUMNS)
    capture = ramp.Capture(data, vddd)
    conversions = range(FIRST, FIRST + RECORD)
    codes = [ramp.code_of(capture.dout(round(number + stimulus.LATENCY + 0.5))) for number in conversions]
    instants = [(number + 0.5) * PERIOD for number in conversions]
    return np.array(codes), np.interp(instants, data["time"], data["vin"])


def read_header(directory):
    """(vdd, temperature in C) of a model run from the header it simulated."""
    path = Path(directory) / "header.spice"
    if not path.is_file():
        raise DataError(f"{path} is missing")
    text = path.read_text(errors="replace")
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not vdd or not temp:
        raise DataError(f"{path} names no vdd or no temperature")
    return float(vdd[1]), float(temp[1])


def read_figures(path):
    """{name: value} of the 'name = number' lines of a log."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise DataError(f"{path}: {match[1]} has no number") from None
    return figures


def model_run(directory):
    """The model's converter, built again from the block runs in one of its run folders.

    The noise and mismatch draws follow siacor.model's own order, so the tone and ramp drawn next
    from the returned generator are the ones behind its printed figures.
    """
    directory = Path(directory)
    netlist = directory / "cells.spice"
    if not netlist.is_file():
        raise DataError(f"{netlist} is missing")
    vdd, temp = read_header(directory)
    figures = {name: model_blocks.read_log(directory / f"{name}.log")
               for name in ("sampling", "passives", "ota", "stage1_run")}
    figures["units"] = model.read_units(str(netlist))
    figures["stage1_parasitic"] = model.stage1_parasitic(str(netlist))
    passives = figures["passives"]
    sampling = model_blocks.read_sampling(directory, vdd, passives["cap_s1_sp_ff"] / passives["cap_s1_fp_ff"])
    curves = model_blocks.read_ota_sweep(directory / "ota_sweep.txt")
    rng = np.random.default_rng(model.SEED)
    converter = model.build_converter(figures, curves, sampling, temp + 273.15, rng)
    return converter, rng, sampling


def model_sndr(directory):
    """The model's SNDR for this bench's tone and record, sampled where stage 1 samples."""
    converter, rng, sampling = model_run(directory)
    times = np.arange(FIRST, FIRST + RECORD) * PERIOD + sampling["sample_instant"]
    tone = lambda t: AMPLITUDE * stimulus.FULL_SCALE * np.sin(2 * math.pi * HZ * t)
    codes = model.convert(converter, model.sample(converter, tone, times), rng)
    return sndr_db(codes, CYCLES)


RECORD_TEXT = """\
Whole-converter sine on transistors
===================================

The sine bench (benches/sine.sp) drives the whole converter at tt (1.8 V, 27 C) with a
differential sine of {amplitude:.3f} V peak, 0.97 of full scale, at {hz_mhz:.5f} MHz, so 31 cycles
fall in 64 conversions at 10 MS/s. Each side is driven through 100 ohm about VCM. Clocks,
supplies, reference, bias and loads are those of the ramp bench, and the logic runs in Icarus
through d_cosim. Stage 1 is the drawn core's flat extraction, and every other block is simulated
from its schematic leaves. Conversions {first} to {last} are read from DOUT after the pipeline
latency, and SNDR is taken from their FFT with no window, the signal in its one bin and DC left
out.

.. list-table::
   :header-rows: 1

   * - source
     - record
     - SNDR (dB)
     - ENOB (bits)
   * - transistors, stage-1 core extracted
     - 64 codes
     - {sndr:.2f}
     - {enob:.2f}
   * - model at tt, the bench's tone and sampling instants
     - 64 codes
     - {model_sndr:.2f}
     - {model_enob:.2f}
   * - ideal 8-bit quantiser, input at the clock's falling edges
     - 64 codes
     - {ideal:.2f}
     - {ideal_enob:.2f}
   * - model at tt, its own {model_hz_mhz:.3f} MHz tone (the sndr row's figure)
     - {model_record} codes
     - {model_own:.2f}
     - {model_own_enob:.2f}

The transistor figure {verdict} the 46 dB limit of the sndr row. A record of 64 codes sets a
coarse noise floor, so the figure can move by about a decibel with the tone's phase. The model
figure beside it is drawn with the model's noise and mismatch seed, so it is one draw, not a mean.

Runs
----

Transistors, {minutes:.1f} minutes of wall time on one thread, folder {folder}:

.. code-block:: text

   {command}

Model, folder {model_folder}, its converter built again from that run's block simulations:

.. code-block:: text

   {model_command}

Both runs were made at commit {commit}.
"""


def write_record(path, figures, runs):
    sndr = figures["sndr"]
    text = RECORD_TEXT.format(
        amplitude=AMPLITUDE * stimulus.FULL_SCALE, hz_mhz=HZ / 1e6, first=FIRST, last=FIRST + RECORD - 1,
        sndr=sndr, enob=enob(sndr), model_sndr=figures["model"], model_enob=enob(figures["model"]),
        ideal=figures["ideal"], ideal_enob=enob(figures["ideal"]),
        model_hz_mhz=model.CYCLES / model.RECORD / PERIOD / 1e6, model_record=model.RECORD,
        model_own=figures["model_own"], model_own_enob=enob(figures["model_own"]),
        verdict="meets" if sndr >= LIMIT_DB else "misses", **runs)
    Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacor.sine")
    parser.add_argument("--dir", help="run folder of the sine bench (default $SIGNOFF_DIR)")
    parser.add_argument("--vddd", type=float, help="logic supply in volts (default $SIGNOFF_VDDD)")
    parser.add_argument("--model", help="run folder of the model at tt, for its SNDR beside the codes'")
    parser.add_argument("--record", help="reStructuredText file to write the record into (needs --model)")
    parser.add_argument("--command", default="", help="the sine run's command, for the record")
    parser.add_argument("--model-command", default="", help="the model run's command, for the record")
    parser.add_argument("--commit", default="", help="commit of the runs, for the record")
    parser.add_argument("--seconds", type=float, default=0.0, help="wall time of the sine run, for the record")
    args = parser.parse_args(argv)

    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    vddd = args.vddd or os.environ.get("SIGNOFF_VDDD")
    if not directory or not vddd:
        print("error: no run folder or logic supply: set SIGNOFF_DIR and SIGNOFF_VDDD, or give --dir and --vddd",
              file=sys.stderr)
        return 2
    if args.record and not args.model:
        print("error: --record needs --model", file=sys.stderr)
        return 2
    try:
        codes, volts = read_codes(directory, float(vddd))
        sndr = sndr_db(codes, CYCLES)
        ideal = sndr_db(quantise(volts), CYCLES)
        modelled = model_sndr(args.model) if args.model else None
    except (DataError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("conversion  input mV at CLK fall  ideal  code")
    for number, (value, code) in enumerate(zip(volts, codes), FIRST):
        print(f"{number:10d}  {value * 1e3:20.1f}  {quantise(value):5d}  {code:4d}")
    print(f"sndr_ideal_db = {ideal:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"enob = {enob(sndr):.2f}")
    if modelled is not None:
        print(f"model_sndr_db = {modelled:.2f}")
    if args.record:
        runs = {"command": args.command, "folder": directory, "commit": args.commit,
                "minutes": args.seconds / 60, "model_command": args.model_command, "model_folder": args.model}
        own = read_figures(Path(args.model) / "command.log").get("sndr_db")
        if own is None:
            print(f"error: {args.model}/command.log prints no sndr_db", file=sys.stderr)
            return 1
        write_record(args.record, {"sndr": sndr, "model": modelled, "ideal": ideal, "model_own": own}, runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
