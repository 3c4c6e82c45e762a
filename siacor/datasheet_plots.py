"""The datasheet's plots, drawn from the run folders that `make datasheet` leaves under build/datasheet."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from siacor import model, plots, settling, sine
from siacor.wrdata import DataError, read_wrdata

DPI = 80
NOTE_SIZE = 7
plt.rcParams["axes.titlesize"] = 10
LOOP_FILE = "loop.txt"

# the rebuilt model must give its run's own printed SNDR to this many dB
REBUILD_TOLERANCE = 0.01

# the written curve must give the run's printed phase margin to this many degrees
LOOP_TOLERANCE = 0.5


def note(figure, text):
    figure.text(0.01, 0.005, text, fontsize=NOTE_SIZE, color="0.3", ha="left", va="bottom")


def save(figure, out):
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def run_label(folder, commit, source):
    return f"{source}\nrun {folder}, commit {commit}"


def bench_folder(root, bench, corner):
    folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        raise DataError(f"{folder} is missing")
    return folder


def param(folder, name, deck="run.sp"):
    path = Path(folder) / deck
    if not path.is_file():
        raise DataError(f"{path} is missing")
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", path.read_text(errors="replace"), re.MULTILINE)
    if not match:
        raise DataError(f"{path} sets no {name}")
    return float(match[1])


# model: worst corner, its spectrum and its linearity

def worst_model_corner(root):
    """(corner, sndr) of the lowest printed model SNDR among the corner folders of a model run."""
    corners = Path(root) / "spec" / "model"
    if not corners.is_dir():
        raise DataError(f"{corners} is missing")
    figures = {}
    for folder in sorted(corners.iterdir()):
        if folder.is_dir():
            printed = sine.read_figures(folder / "command.log")
            if "sndr_db" not in printed:
                raise DataError(f"{folder / 'command.log'} prints no sndr_db")
            figures[folder.name] = printed["sndr_db"]
    if not figures:
        raise DataError(f"{corners} holds no corner")
    corner = min(figures, key=figures.get)
    return corner, figures[corner], figures


def model_records(folder):
    """The model's 4096-point tone and its fine ramp, as siacor.model draws them for its figures."""
    converter, rng, _ = sine.model_run(folder)
    times = np.arange(model.RECORD) * model.PERIOD
    hz = model.CYCLES / model.RECORD / model.PERIOD
    tone = lambda t: model.AMPLITUDE * model.FULL_SCALE * np.sin(2 * math.pi * hz * t)
    tone_codes = model.convert(converter, model.sample(converter, tone, times), rng)
    ramp = np.linspace(-model.RAMP_OVERDRIVE, model.RAMP_OVERDRIVE, model.RAMP_POINTS) * model.FULL_SCALE
    ramp_codes = model.convert(converter, ramp, rng)

    printed = sine.read_figures(Path(folder) / "command.log").get("sndr_db")
    rebuilt = sine.sndr_db(tone_codes, model.CYCLES)
    if printed is None or abs(rebuilt - printed) > REBUILD_TOLERANCE:
        raise DataError(f"the model rebuilt from {folder} gives {rebuilt:.2f} dB where its run printed {printed}")
    return tone_codes, ramp_codes, rebuilt


def spectrum_db(codes):
    """One-sided power spectrum in dB against a full-scale sine, no window."""
    codes = np.asarray(codes, dtype=float)
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) / codes.size * 2
    amplitude[-1] /= 2
    return 20 * np.log10(np.maximum(amplitude, 1e-12) / (model.CODES / 2))


def spectrum_plot(codes, sndr, out, label):
    power = spectrum_db(codes)
    megahertz = np.arange(power.size) / codes.size / model.PERIOD / 1e6
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(megahertz[1:], power[1:], linewidth=0.6)
    axes.set_ylim(-110, 5)
    axes.set_xlim(0, megahertz[-1])
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    hz = model.CYCLES / model.RECORD / model.PERIOD
    axes.set_title(f"{hz / 1e6:.3f} MHz tone at {20 * math.log10(model.AMPLITUDE):.2f} dBFS, "
                   f"{codes.size} points, SNDR {sndr:.2f} dB")
    note(figure, label)
    save(figure, out)


def linearity(ramp_codes):
    """DNL of the inner codes and INL at their transitions, from a ramp's histogram."""
    dnl = model.dnl(ramp_codes)
    return dnl, model.inl(dnl)


def linearity_plot(ramp_codes, out, label):
    dnl, inl = linearity(ramp_codes)
    codes = np.arange(1, dnl.size + 1)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(codes, dnl, linewidth=0.8)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"DNL max {np.max(np.abs(dnl)):.3f} LSB, INL max {np.max(np.abs(inl)):.3f} LSB")
    # INL at each transition, from the bottom of code 1 to the top of code 254
    bottom.plot(np.arange(inl.size) + 0.5, inl, linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.axhline(0, color="0.6", linewidth=0.5)
    note(figure, label)
    save(figure, out)


# ota_s1 loop gain, as the loop bench writes it

def read_loop(path):
    """(hertz, magnitude, phase in degrees) of a loop curve."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3 or [name.lower() for name in lines[0]] != ["frequency", "tm", "tp"]:
        raise DataError(f"{path} is not a loop curve with frequency, tm and tp")
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    if rows.shape[1] != 3 or not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise DataError(f"{path} is garbled")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def crossover(hertz, magnitude, phase):
    """(crossover in Hz, phase margin in degrees) where the loop gain first falls through 1."""
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if below.size == 0:
        raise DataError("the loop gain never falls through 1")
    index = below[0]
    fraction = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
    frequency = math.exp(math.log(hertz[index]) + fraction * math.log(hertz[index + 1] / hertz[index]))
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return frequency, 180 + phase_at


def loop_plot(curve_file, printed, out, label):
    hertz, magnitude, phase = read_loop(curve_file)
    frequency, margin = crossover(hertz, magnitude, phase)
    if abs(margin - printed["phase_margin_deg"]) > LOOP_TOLERANCE:
        raise DataError(f"the loop curve gives {margin:.2f} deg where its run printed "
                        f"{printed['phase_margin_deg']:.2f}")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.semilogx(hertz, 20 * np.log10(magnitude))
    top.axhline(0, color="0.6", linewidth=0.5)
    top.axvline(frequency, color="0.6", linewidth=0.5, linestyle="--")
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"ota_s1 loop at beta {printed['beta']:.3f}: crossover {frequency / 1e6:.0f} MHz, "
                  f"margin {margin:.1f} deg")
    bottom.semilogx(hertz, phase)
    bottom.axvline(frequency, color="0.6", linewidth=0.5, linestyle="--")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    note(figure, label)
    save(figure, out)


# stage-1 residue after the worst step

def settling_plot(folder, out, label):
    data = read_wrdata(Path(folder) / settling.DATA_FILE, [settling.RESIDUE, settling.CLOCK])
    steps = settling.step_figures(data["time"], data[settling.RESIDUE], data[settling.CLOCK])
    number = max(range(len(steps)), key=lambda index: steps[index][2])
    start, final, settle = steps[number]
    previous, stepped = settling.SETTLING_CASES[number]

    window = (data["time"] >= start) & (data["time"] <= start + 60e-9)
    nanoseconds = (data["time"][window] - start) * 1e9
    error = (data[settling.RESIDUE][window] - final) * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(nanoseconds, data[settling.RESIDUE][window])
    top.set_ylabel("residue (V)")
    top.set_title(f"stage-1 residue, input {previous:+.2f} V then {stepped:+.2f} V: "
                  f"settled in {settle * 1e9:.1f} ns")
    bottom.plot(nanoseconds, error)
    band = settling.TOLERANCE * 1e3
    for level in (-band, band):
        bottom.axhline(level, color="0.6", linewidth=0.5, linestyle="--")
    bottom.axvline(settle * 1e9, color="0.6", linewidth=0.5)
    bottom.set_ylim(-8 * band, 8 * band)
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("time from the amplify phase's start (ns)")
    note(figure, label)
    save(figure, out)
    return settle


# the drawn core

def layout_plot(picture, out, label):
    picture = Path(picture)
    if not picture.is_file():
        raise DataError(f"{picture} is missing")
    image = plt.imread(picture)
    figure, axes = plt.subplots(figsize=(5, 4.2))
    axes.imshow(image)
    axes.set_axis_off()
    axes.set_title("stage-1 core as drawn")
    note(figure, label)
    save(figure, out)


def draw_all(runs, commit, out, loop_corner, settling_corner):
    runs, out = Path(runs), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    drawn = []

    corner, worst, figures = worst_model_corner(runs / "model")
    folder = bench_folder(runs / "model", "model", corner)
    tone_codes, ramp_codes, _ = model_records(folder)
    spread = ", ".join(f"{name} {value:.2f}" for name, value in sorted(figures.items()))
    label = run_label(folder, commit, f"model at {corner}, the lowest SNDR of {spread} dB")
    spectrum_plot(tone_codes, worst, out / "model_spectrum.png", label)
    linearity_plot(ramp_codes, out / "model_linearity.png", run_label(folder, commit, f"model at {corner}"))
    drawn += ["model_spectrum.png", "model_linearity.png"]

    folder = bench_folder(runs / "ramp", "ramp", "tt")
    plots.ramp_plot(folder, param(folder, "vddd"), out / "ramp_tt.png",
                    f"transistors, stage-1 core extracted, tt\n{folder}, commit {commit}")
    drawn.append("ramp_tt.png")

    folder = bench_folder(runs / "ota_s1_loop", "ota_s1_loop", loop_corner)
    loop_plot(folder / LOOP_FILE, sine.read_figures(folder / "run.log"), out / "ota_s1_loop.png",
              run_label(folder, commit, f"ota_s1 extracted at {loop_corner}"))
    drawn.append("ota_s1_loop.png")

    folder = bench_folder(runs / "settling", "settling", settling_corner)
    settling_plot(folder, out / "settling.png",
                  run_label(folder, commit, f"stage-1 core extracted at {settling_corner}"))
    drawn.append("settling.png")

    layout_plot(runs / "layout_stage1.png", out / "layout_stage1.png",
                f"drawn layout\nbuild/layout/stage1.gds through siacor.layout_png, commit {commit}")
    drawn.append("layout_stage1.png")
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacor.datasheet_plots")
    parser.add_argument("--runs", required=True, help="folder of the datasheet's runs (build/datasheet)")
    parser.add_argument("--commit", required=True, help="commit of the runs, named on each plot")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--loop-corner", default="ff_hot")
    parser.add_argument("--settling-corner", default="ff_hot")
    args = parser.parse_args(argv)
    try:
        drawn = draw_all(args.runs, args.commit, args.out, args.loop_corner, args.settling_corner)
    except (DataError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in drawn:
        print(f"wrote {Path(args.out) / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
