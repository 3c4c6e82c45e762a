"""Behavioural model of the converter, its parameters taken from block simulations at one corner."""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import interp1d

from siacor import model_blocks as blocks
from siacor import sumnode
from siacor.wrdata import DataError

BOLTZMANN = 1.380649e-23
FULL_SCALE = blocks.FULL_SCALE
PERIOD = blocks.PERIOD
BITS = 8
CODES = 2 ** BITS
STAGES = 6
STAGE_VARIANTS = ("s1", "s2", "sq", "sq", "sq", "sq")
STAGE_CAPS = ("cap_s1", "cap_s2", "cap_sq", "cap_sq", "cap_sq", "cap_sq")

# kit mismatch of one cap_mim_m3_1 unit: 0.47 % over the square root of its area in um2
CAP_MISMATCH = 0.0047
# comparator offset sigma of the block's budget, drawn once with a fixed seed
COMPARATOR_SIGMA = 0.010
SEED = 20240611

# coherent test tone near fs/2: a prime number of cycles in the record
RECORD = 4096
CYCLES = 2039
AMPLITUDE = 0.97
RAMP_POINTS = 2 ** 17
RAMP_OVERDRIVE = 1.02

# summing-node parasitic over Cs + Cf of stages 2 to 6: the OTA's input pair and the switch
# junctions, an estimate; stage 1 takes its own from the core's extraction
PARASITIC_RATIO = 0.08


class ModelError(DataError):
    """The model cannot give a figure."""


@dataclasses.dataclass
class Stage:
    cs: tuple          # (+ side, - side) farads
    cf: tuple
    input_volts: object  # OTA differential input needed for a differential output, a function
    tau: float         # closed-loop time constant, seconds
    slew: float        # volts per second, differential
    amplify_time: float
    noise: float       # OTA and switch noise at the residue, volts rms
    high: float        # comparator thresholds, volts differential
    low: float
    parasitic: float = PARASITIC_RATIO  # summing-node parasitic over Cs + Cf


@dataclasses.dataclass
class Converter:
    stages: list
    flash: tuple
    vref: float
    temperature: float = 300.0
    sample_lag: object = None  # extra sampling lag against the input voltage, seconds


def residue(stage, vin, d, vref, settle=True):
    """Stage residue from charge conservation on the summing node, with the OTA's own transfer.

    Sampling puts -(Cs + Cf) vin on each side's summing node; in the amplify phase Cs goes to D vref
    and Cf to the output, while the OTA needs input_volts(vout) between its inputs.
    """
    vin = np.asarray(vin, dtype=float)
    d = np.asarray(d, dtype=float)
    sides = []
    for cs, cf in zip(stage.cs, stage.cf):
        total = (cs + cf) * (1 + stage.parasitic)
        ideal = ((cs + cf) * vin - cs * d * vref) / cf
        vout = ideal
        for _ in range(4):
            vout = ideal - total / cf * stage.input_volts(vout)
        sides.append(vout)
    vout = (sides[0] + sides[1]) / 2
    if settle:
        vout = vout - np.sign(vout) * settling_error(np.abs(vout), stage)
    return vout


def settling_error(step, stage):
    """Error left at the end of the amplify phase after a step from the reset output: slew, then one pole."""
    linear = stage.slew * stage.tau
    slewing = np.maximum(step - linear, 0) / stage.slew
    return np.minimum(step, linear) * np.exp(-np.maximum(stage.amplify_time - slewing, 0) / stage.tau)


def decide(value, high, low):
    """D of a 1.5-bit stage: +1 above the high threshold, -1 below the low one."""
    return np.where(value > high, 1, np.where(value > low, 0, -1))


def flash_count(value, thresholds):
    return sum((value > threshold).astype(int) for threshold in thresholds)


def convert(converter, vin, rng=None):
    """Output codes for held stage-1 input voltages; noise is drawn from rng when given."""
    value = np.asarray(vin, dtype=float)
    code = np.zeros(value.shape, dtype=int)
    for number, stage in enumerate(converter.stages, 1):
        if rng is not None:
            sampled = 2 * BOLTZMANN * converter.temperature / (stage.cs[0] + stage.cf[0])
            value = value + rng.normal(0, math.sqrt(sampled), value.shape)
        d = decide(value, stage.high, stage.low)
        code += (d + 1) * 2 ** (BITS - 1 - number)
        value = residue(stage, value, d, converter.vref)
        if rng is not None:
            value = value + rng.normal(0, stage.noise, value.shape)
    code += flash_count(value, converter.flash)
    return np.clip(code, 0, CODES - 1)


def sample(converter, waveform, times):
    """The input held at each sampling instant, later where the switch's on-resistance is higher."""
    first = waveform(times)
    if converter.sample_lag is None:
        return first
    return waveform(times - converter.sample_lag(first))


def ideal_converter(vref=FULL_SCALE):
    """A converter with exact capacitors, an infinite gain and exact thresholds."""
    unit = 0.5e-12
    stage = Stage(cs=(unit, unit), cf=(unit, unit), input_volts=lambda vout: 0 * vout, tau=1e-12,
                  slew=1e12, amplify_time=40e-9, noise=0.0, high=vref / 4, low=-vref / 4)
    return Converter(stages=[stage] * STAGES, flash=(-vref / 2, 0.0, vref / 2), vref=vref)


# figures

def sndr_db(codes, signal_bin):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16 or not 0 < signal_bin < codes.size // 2:
        raise ModelError("the record is too short or the signal bin is outside it")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    if codes.size % 2 == 0:
        power[-1] /= 2
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ModelError("the record holds no signal or no error to measure")
    return 10 * math.log10(signal / rest)


def dnl(codes, codes_count=CODES):
    """DNL of every inner code from a ramp's histogram; the two end codes are left out."""
    counts = np.bincount(np.asarray(codes, dtype=int), minlength=codes_count)[1:codes_count - 1]
    if counts.sum() == 0:
        raise ModelError("the ramp gave no inner code")
    return counts / counts.mean() - 1


def inl(nonlinearity):
    """INL at every transition from the inner codes' DNL, zero at both ends of the ramp."""
    return np.concatenate(([0.0], np.cumsum(nonlinearity)))


def worst(values):
    """The value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite value to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


# parameters from the block decks

def ota_transfer(curve):
    """OTA input voltage against differential output from the DC sweep, extrapolated past its ends."""
    out, into = curve[0], curve[1]
    return interp1d(out, into, kind="linear", fill_value="extrapolate", assume_sorted=True)


def build_converter(figures, curves, sampling, temperature, rng):
    passives, ota = figures["passives"], figures["ota"]
    vref = passives["vref_v"]
    high = passives["high_threshold_v"]
    outer = passives["outer_threshold_v"]
    units = figures["units"]

    stages = []
    for number, (variant, cell) in enumerate(zip(STAGE_VARIANTS, STAGE_CAPS), 1):
        caps = {}
        for name in ("sp", "fp", "sn", "fn"):
            count = units[cell][name]
            value = passives[f"{cell}_{name}_ff"] * 1e-15
            if rng is None or count == 0:
                caps[name] = value
            else:
                sigma = CAP_MISMATCH / math.sqrt(units[cell]["area_um2"])
                caps[name] = value / count * np.sum(1 + rng.normal(0, sigma, count))
        offsets = (0.0, 0.0) if rng is None else rng.normal(0, COMPARATOR_SIGMA, 2)
        stages.append(Stage(
            cs=(caps["sp"], caps["sn"]), cf=(caps["fp"], caps["fn"]),
            input_volts=ota_transfer(curves[variant]),
            tau=1 / (2 * math.pi * ota[f"ota_{variant}_f3db_mhz"] * 1e6),
            slew=ota[f"ota_{variant}_slew_v_per_us"] * 1e6,
            amplify_time=sampling["amplify_time"],
            noise=ota[f"ota_{variant}_output_noise_uv"] * 1e-6,
            high=high + offsets[0], low=-high + offsets[1],
            parasitic=figures["stage1_parasitic"] if number == 1 else PARASITIC_RATIO))
    flash_offsets = (0.0,) * 3 if rng is None else tuple(rng.normal(0, COMPARATOR_SIGMA, 3))
    flash = tuple(level + offset for level, offset in zip((-outer, 0.0, outer), flash_offsets))

    # Ron(V) of each side, averaged for the differential lag, about its value at vcm
    capacitance = passives["cap_s1_sp_ff"] * 1e-15 + passives["cap_s1_fp_ff"] * 1e-15
    volts, ohms = sampling["ron_volts"], sampling["ron_ohm"]

    def lag(vdiff):
        mean = (np.interp(blocks.VCM + vdiff / 2, volts, ohms) + np.interp(blocks.VCM - vdiff / 2, volts, ohms)) / 2
        return capacitance * (mean - np.interp(blocks.VCM, volts, ohms))

    return Converter(stages=stages, flash=flash, vref=vref, temperature=temperature, sample_lag=lag)


def read_units(netlist):
    """{cell: {capacitor: units, area_um2: unit area}} of cap_s1, cap_s2 and cap_sq in a netlist.

    Reads the schematic and Magic's flat extraction alike. A unit counts for the capacitor whose
    bottom plate it holds when its top plate is on that side's summing node (sp_top or fp_top for
    Cs+ and Cf+), as the MDAC joins them; a unit with both plates on one net is a dummy.
    """
    text = Path(netlist).read_text(errors="replace").replace("\n+", " ")
    found, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            cell = words[1].lower() if words[1].lower() in STAGE_CAPS else None
            if cell:
                found[cell] = {"sp": 0, "fp": 0, "sn": 0, "fn": 0, "area_um2": 0.0}
                ports = {word.lower() for word in words[2:]}
                if any(f"{name}_{plate}" not in ports for name in blocks.CAPACITORS for plate in ("top", "bot")):
                    raise ModelError(f"{netlist}: {cell} lacks a plate port of its capacitors")
        elif head.startswith(".ends"):
            cell = None
        elif cell and head.startswith("x") and "cap_mim_m3_1" in line.lower():
            found[cell]["area_um2"] = unit_area(netlist, cell, words, found[cell]["area_um2"])
            top, bottom = words[1].lower(), words[2].lower()
            if top == bottom:
                continue
            owner = [name for name in blocks.CAPACITORS if bottom == f"{name}_bot" and top in
                     {f"{other}_top" for other in blocks.CAPACITORS if blocks.SIDE[other] == blocks.SIDE[name]}]
            if not owner:
                raise ModelError(f"{netlist}: {cell} unit {words[0]} joins {top} and {bottom}, no capacitor of the MDAC")
            found[cell][owner[0]] += 1
    if set(found) != set(STAGE_CAPS) or any(found[cell][name] == 0 for cell in found for name in blocks.CAPACITORS):
        raise ModelError(f"{netlist}: cap_s1, cap_s2 and cap_sq with their units were not all found")
    return found


def unit_area(netlist, cell, words, area):
    """Area of one cap_mim_m3_1 unit line in um2, which must equal the cell's other units within 1 %."""
    if len(words) < 4 or "cap_mim_m3_1" not in words[3].lower():
        raise ModelError(f"{netlist}: {cell} unit {words[0]} is not two plates and a cap_mim_m3_1")
    size = {}
    for word in words[4:]:
        key, _, value = word.partition("=")
        if key.lower() in ("w", "l"):
            try:
                size[key.lower()] = float(value)
            except ValueError:
                raise ModelError(f"{netlist}: {cell} unit {words[0]} has {word}") from None
    if set(size) != {"w", "l"} or min(size.values()) <= 0:
        raise ModelError(f"{netlist}: {cell} unit {words[0]} lacks its w and l")
    unit = size["w"] * size["l"]
    if area and abs(unit / area - 1) > 0.01:
        raise ModelError(f"{netlist}: {cell} unit {words[0]} is {unit:.2f} um2 against {area:.2f} um2")
    return unit


def stage1_parasitic(netlist):
    """Stage 1's summing-node parasitic over Cs + Cf from the core's flat extraction in the netlist.

    With equal units, 1 / beta = (Cs + Cf + parasitic) / Cf, so the ratio is 1 / (2 beta) - 1.
    """
    try:
        couplings, mim, devices, _ = sumnode.read(netlist)
        beta = sumnode.feedback_factor(couplings, sumnode.unit_capacitor(mim), devices)
    except sumnode.SumnodeError as error:
        raise ModelError(f"stage 1's summing node: {error}") from None
    if not 0.2 < beta < 0.5:
        raise ModelError(f"stage 1's feedback factor from {netlist} is {beta:.3f}, outside 0.2 to 0.5")
    return 1 / (2 * beta) - 1


# the run at one corner

def simulate(directory, header, netlist, root):
    """Every block deck, then the stage-1 transistor run; returns figures, curves, sampling and the run."""
    directory = Path(directory)
    figures = blocks.run_decks(directory, {
        "sampling": blocks.sampling_deck(header, netlist),
        "passives": blocks.passives_deck(header, netlist),
    })
    figures["units"] = read_units(netlist)
    figures["stage1_parasitic"] = stage1_parasitic(netlist)
    nominal = figures["passives"]
    cs_over_cf = nominal["cap_s1_sp_ff"] / nominal["cap_s1_fp_ff"]
    sampling = blocks.read_sampling(directory, float(os.environ.get("SIGNOFF_VDD", 1.8)), cs_over_cf)

    # the sine's zero crossing sits on p1e's falling edge of the sampling deck
    conversion = blocks.WARMUP + len(blocks.HELD_INPUTS)
    crossing = conversion * PERIOD + sampling["sample_edge"]
    figures |= blocks.run_decks(directory, {
        "ota": blocks.ota_deck(header, netlist),
        "stage1_run": blocks.agreement_deck(header, netlist, root, crossing),
    })
    curves = blocks.read_ota_sweep(directory / "ota_sweep.txt")
    measured = blocks.read_agreement(directory, float(os.environ.get("SIGNOFF_VDD", 1.8)))
    return figures, curves, sampling, crossing, measured


def agreement(converter, sampling, crossing):
    """The model's stage-1 residue and D at the five compared inputs, without noise or mismatch."""
    stage = converter.stages[0]
    conversion = blocks.WARMUP + len(blocks.HELD_INPUTS)
    instant = conversion * PERIOD + sampling["sample_instant"]
    slope = 2 * math.pi * blocks.SINE_HZ
    sine = FULL_SCALE * math.sin(slope * (instant - crossing))
    held = np.array([x * FULL_SCALE for x in blocks.HELD_INPUTS] + [sine])
    d = decide(held, stage.high, stage.low)
    return residue(stage, held, d, converter.vref), d, held


def performance(converter, rng):
    """SNDR of a coherent tone near fs/2 and the DNL of a fine ramp, noise included."""
    hz = CYCLES / RECORD / PERIOD
    times = np.arange(RECORD) * PERIOD
    tone = lambda t: AMPLITUDE * FULL_SCALE * np.sin(2 * math.pi * hz * t)
    codes = convert(converter, sample(converter, tone, times), rng)
    ramp = np.linspace(-RAMP_OVERDRIVE, RAMP_OVERDRIVE, RAMP_POINTS) * FULL_SCALE
    return sndr_db(codes, CYCLES), dnl(convert(converter, ramp, rng))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacor.model")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cell netlists (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not (directory and header and netlist):
        print("error: set SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST, or give --dir, --header and --netlist",
              file=sys.stderr)
        return 2
    root = Path(__file__).resolve().parent.parent
    temperature = float(os.environ.get("SIGNOFF_TEMP", 27)) + 273.15

    try:
        figures, curves, sampling, crossing, measured = simulate(directory, header, netlist, root)
        nominal = build_converter(figures, curves, sampling, temperature, None)
        modelled, model_d, held = agreement(nominal, sampling, crossing)
        transistor = np.array([value for value, _ in measured])
        transistor_d = np.array([d for _, d in measured])
        if np.any(transistor_d != model_d):
            raise ModelError(f"stage 1 decided D = {list(transistor_d)} where the model decided {list(model_d)}")
        errors = 1e3 * (modelled - transistor)

        rng = np.random.default_rng(SEED)
        sndr, nonlinearity = performance(build_converter(figures, curves, sampling, temperature, rng), rng)
        ideal_sndr, _ = performance(nominal, None)
    except (DataError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    ota, passives = figures["ota"], figures["passives"]
    print("input mV   model residue mV   transistor residue mV   difference mV")
    for volts, model_value, value, error in zip(held, modelled, transistor, errors):
        print(f"{volts * 1e3:9.2f}  {model_value * 1e3:17.3f}  {value * 1e3:22.3f}  {error:14.3f}")
    print(f"vref_v = {passives['vref_v']:.6f}")
    print(f"cs_over_cf_s1 = {passives['cap_s1_sp_ff'] / passives['cap_s1_fp_ff']:.5f}")
    print(f"stage1_parasitic_ratio = {figures['stage1_parasitic']:.4f}")
    for variant in blocks.VARIANTS:
        transfer = ota_transfer(curves[variant])
        print(f"ota_{variant}_swing_gain_db = {20 * math.log10(0.8 / abs(transfer(0.4) - transfer(-0.4))):.2f}")
        print(f"ota_{variant}_slew_v_per_us = {ota[f'ota_{variant}_slew_v_per_us']:.1f}")
        print(f"ota_{variant}_closed_loop_mhz = {ota[f'ota_{variant}_f3db_mhz']:.1f}")
    print(f"ota_noise_uv_estimate = {ota['ota_s1_output_noise_uv'] / 2:.1f}")
    print(f"sample_instant_ns = {sampling['sample_instant'] * 1e9:.3f}")
    print(f"amplify_ns = {sampling['amplify_time'] * 1e9:.2f}")
    print(f"sndr_static_db = {ideal_sndr:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"dnl_max_lsb = {abs(worst(nonlinearity)):.3f}")
    print(f"inl_max_lsb = {abs(worst(inl(nonlinearity))):.3f}")
    print(f"residue_error_mv = {abs(worst(errors)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
