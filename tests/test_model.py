import math
from pathlib import Path

import numpy as np
import pytest

from siacor import model
from siacor import model_blocks as blocks
from siacor.wrdata import DataError

SWEEP_NAMES = [f"{quantity}_{k}" for k in blocks.VARIANTS for quantity in ("out", "in", "cm")]


def ideal_quantizer(volts):
    return np.clip(np.floor(CODES_PER_VOLT * (volts + model.FULL_SCALE)), 0, model.CODES - 1).astype(int)


CODES_PER_VOLT = model.CODES / (2 * model.FULL_SCALE)


def coherent_tone(amplitude=1.0):
    times = np.arange(model.RECORD)
    return amplitude * model.FULL_SCALE * np.sin(2 * math.pi * model.CYCLES * times / model.RECORD)


# sndr

def test_ideal_quantizer_gives_its_known_sndr():
    expected = 6.02 * model.BITS + 1.76
    assert model.sndr_db(ideal_quantizer(coherent_tone(0.999)), model.CYCLES) == pytest.approx(expected, abs=0.2)


def test_sndr_falls_by_the_missing_bit():
    coarse = 2 * (ideal_quantizer(coherent_tone(0.999)) // 2)
    assert model.sndr_db(coarse, model.CYCLES) == pytest.approx(6.02 * 7 + 1.76, abs=0.3)


def test_sndr_of_the_wrong_bin_fails_low():
    assert model.sndr_db(ideal_quantizer(coherent_tone(0.999)), model.CYCLES + 2) < 0


def test_sndr_refuses_a_short_record():
    with pytest.raises(model.ModelError):
        model.sndr_db([1, 2, 3], 1)


# transfer function

def test_ideal_converter_matches_the_plan_codes():
    converter = model.ideal_converter()
    volts = np.array([-0.8, -0.21, 0.003, 0.19, 0.79])
    assert list(model.convert(converter, volts)) == [0, 94, 128, 158, 254]


def test_ideal_converter_is_the_ideal_quantizer():
    # the grid steps off the code edges, since 0 V itself is the 127/128 transition
    volts = np.linspace(-0.799, 0.799, 5001) + 1e-6
    assert np.array_equal(model.convert(model.ideal_converter(), volts), ideal_quantizer(volts))


def test_residue_has_the_sign_of_2x_minus_d():
    stage = model.ideal_converter().stages[0]
    x = np.array([-0.95, -0.3, 0.0, 0.3, 0.95])
    d = model.decide(x * model.FULL_SCALE, stage.high, stage.low)
    assert list(d) == [-1, -1, 0, 1, 1]
    expected = (2 * x - d) * model.FULL_SCALE
    assert np.allclose(model.residue(stage, x * model.FULL_SCALE, d, model.FULL_SCALE), expected, atol=1e-9)


def test_flipped_residue_sign_is_caught():
    stage = model.ideal_converter().stages[0]
    x = np.array([-0.95, -0.3, 0.3, 0.95]) * model.FULL_SCALE
    d = model.decide(x, stage.high, stage.low)
    flipped = -model.residue(stage, x, d, model.FULL_SCALE)
    assert not np.allclose(flipped, 2 * x - d * model.FULL_SCALE, atol=1e-3)


def test_finite_gain_pulls_the_residue_in():
    stage = model.ideal_converter().stages[0]
    stage = model.Stage(**{**stage.__dict__, "input_volts": lambda vout: vout / 1000})
    out = model.residue(stage, np.array([0.3]), np.array([0]), model.FULL_SCALE)
    assert 0.59 < out[0] < 0.6


def test_short_feedback_capacitor_raises_the_stage_gain():
    stage = model.ideal_converter().stages[0]
    short = model.Stage(**{**stage.__dict__, "cf": (0.75 * stage.cf[0], 0.75 * stage.cf[1])})
    out = model.residue(short, np.array([0.1]), np.array([0]), model.FULL_SCALE)
    assert out[0] == pytest.approx(0.1 * (1 + 1 / 0.75))


def test_settling_error_is_left_after_a_short_phase():
    stage = model.ideal_converter().stages[0]
    slow = model.Stage(**{**stage.__dict__, "tau": 10e-9, "amplify_time": 10e-9})
    out = model.residue(slow, np.array([0.3]), np.array([0]), model.FULL_SCALE)
    assert out[0] == pytest.approx(0.6 * (1 - math.exp(-1)), rel=1e-6)


# dnl and the worst of a set

def test_dnl_of_an_ideal_ramp_is_zero_and_a_wide_code_shows():
    ramp = np.linspace(-0.8, 0.8, 2 ** 16, endpoint=False)
    assert np.max(np.abs(model.dnl(ideal_quantizer(ramp)))) < 0.01
    codes = ideal_quantizer(ramp)
    codes[codes == 101] = 100
    wide = model.dnl(codes)
    assert wide[99] == pytest.approx(1, abs=0.02)
    assert wide[100] == pytest.approx(-1, abs=0.02)


def test_inl_is_the_running_sum_of_dnl():
    ramp = np.linspace(-0.8, 0.8, 2 ** 16, endpoint=False)
    codes = ideal_quantizer(ramp)
    assert np.max(np.abs(model.inl(model.dnl(codes)))) < 0.01

    # code 100 takes all of code 101's width: the transition between them is 1 LSB late
    codes[codes == 101] = 100
    bent = model.inl(model.dnl(codes))
    assert bent[100] == pytest.approx(1, abs=0.02)
    assert bent[99] == pytest.approx(0, abs=0.02)
    assert bent[101] == pytest.approx(0, abs=0.02)

    # codes bowed 2 LSB high in the middle: those transitions come 2 LSB early
    lsb = 2 * model.FULL_SCALE / model.CODES
    bowed = ideal_quantizer(ramp + 2 * lsb * (1 - (ramp / 0.8) ** 2))
    assert model.worst(model.inl(model.dnl(bowed))) == pytest.approx(-2, abs=0.1)


@pytest.mark.parametrize("values", [[0.1, -0.4, 0.2], [0.2, -0.4, 0.1], [-0.4, 0.2, 0.1]])
def test_worst_is_found_in_any_order(values):
    assert model.worst(values) == -0.4


@pytest.mark.parametrize("values", [[0.3, 0.5], [0.5, 0.3]])
def test_worst_of_two_unequal_values(values):
    assert model.worst(values) == 0.5


def test_worst_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.worst([])
    with pytest.raises(model.ModelError):
        model.worst([0.1, math.nan])


# block data

def write_sweep(path, rows):
    lines = [" time " + " ".join(SWEEP_NAMES)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sweep_rows():
    rows = []
    for sweep in np.linspace(-0.2, 0.2, 41):
        out = -sweep / 0.225
        rows.append([sweep] + [out, out / 5000, 0.9] * len(blocks.VARIANTS))
    return rows


def test_sweep_reads_and_gives_the_gain(tmp_path):
    path = tmp_path / "ota_sweep.txt"
    write_sweep(path, sweep_rows())
    curves = blocks.read_ota_sweep(path)
    transfer = model.ota_transfer(curves["s1"])
    assert 0.8 / (transfer(0.4) - transfer(-0.4)) == pytest.approx(5000, rel=1e-6)


def test_truncated_sweep_fails(tmp_path):
    path = tmp_path / "ota_sweep.txt"
    write_sweep(path, sweep_rows())
    text = path.read_text()
    path.write_text(text[: len(text) - 40])
    with pytest.raises(DataError):
        blocks.read_ota_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(DataError):
        blocks.read_ota_sweep(tmp_path / "ota_sweep.txt")


def test_sweep_short_of_the_swing_fails(tmp_path):
    path = tmp_path / "ota_sweep.txt"
    write_sweep(path, sweep_rows()[10:31])
    with pytest.raises(blocks.SimulationError):
        blocks.read_ota_sweep(path)


def test_missing_stage1_run_fails(tmp_path):
    with pytest.raises(DataError):
        blocks.read_agreement(tmp_path, 1.8)


def test_log_with_an_error_fails(tmp_path):
    path = tmp_path / "ota.log"
    path.write_text("ota_s1_slew_v_per_us = 134.1\nError: no such vector cmc\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_log(path)


def test_log_with_an_empty_figure_fails(tmp_path):
    path = tmp_path / "ota.log"
    path.write_text("ota_s1_output_noise_uv = nothing\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_log(path)


# capacitor units from a netlist

CAP_CELL = """.subckt {cell} sp_top sp_bot fp_top fp_bot sn_top sn_bot fn_top fn_bot vss
{units}.ends
"""


def cap_netlist(cf_units=4):
    text = ""
    for cell in model.STAGE_CAPS[:3]:
        units = ""
        for name in ("sp", "fp", "sn", "fn"):
            count = cf_units if name[0] == "f" and cell == "cap_s1" else 4
            for number in range(count):
                units += f"XC{name}{number} {name}_top {name}_bot sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1 m=1\n"
        units += "XCD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1 m=1\n"
        text += CAP_CELL.format(cell=cell, units=units)
    return text


def test_units_are_counted(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cap_netlist())
    units = model.read_units(path)
    assert units["cap_s1"]["fp"] == 4 and units["cap_s1"]["area_um2"] == pytest.approx(7.755 ** 2)


def test_a_missing_cf_unit_is_seen(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cap_netlist(cf_units=3))
    units = model.read_units(path)
    assert (units["cap_s1"]["sp"], units["cap_s1"]["fp"]) == (4, 3)


EXTRACTED_S1 = """* cap_s1, extracted by Magic
.subckt cap_s1 sp_top sp_bot fp_top fp_bot sn_top sn_bot fn_top fn_bot
+ vss
{units}Cw0 fp_bot sp_top 6.9594e-16
Cw1 sp_top untied_substrate 3.03622e-15
Rsubstrate untied_substrate 0 1m
.ends cap_s1
"""


def extracted_netlist(units):
    """cap_s1 as Magic's flat extraction writes it, after cap_s2 and cap_sq from the schematic."""
    lines = "".join(f"X{number} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76\n"
                    for number, (top, bottom) in enumerate(units))
    schematic = cap_netlist().split(".ends\n", 1)[1]
    return EXTRACTED_S1.format(units=lines) + schematic


def array_units(moved=None):
    units = [(f"{name}_top", f"{name}_bot") for name in ("sp", "fp", "sn", "fn") for _ in range(4)]
    units += [("vss", "vss")] * 20
    if moved:
        units[units.index(("fp_top", "fp_bot"))] = moved
    return units


def test_extracted_array_is_read(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(extracted_netlist(array_units()))
    units = model.read_units(path)["cap_s1"]
    assert [units[name] for name in ("sp", "fp", "sn", "fn")] == [4, 4, 4, 4]
    assert units["area_um2"] == pytest.approx(7.76 ** 2)


def test_cf_unit_on_the_cs_bottom_plate_counts_for_cs(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(extracted_netlist(array_units(moved=("fp_top", "sp_bot"))))
    units = model.read_units(path)["cap_s1"]
    assert (units["sp"], units["fp"], units["sn"]) == (5, 3, 4)


def test_unit_across_the_sides_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(extracted_netlist(array_units(moved=("sn_top", "fp_bot"))))
    with pytest.raises(model.ModelError):
        model.read_units(path)


@pytest.mark.parametrize("garbled", [
    "X9 sp_top sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76\n",
    "X9 sp_top sp_bot sky130_fd_pr__cap_mim_m3_1 l=7.76\n",
    "X9 sp_top sp_bot sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.7.6\n",
    "X9 sp_top sp_bot sky130_fd_pr__cap_mim_m3_1 l=15.51 w=15.51\n",
])
def test_garbled_extracted_unit_fails(tmp_path, garbled):
    path = tmp_path / "cells.spice"
    text = extracted_netlist(array_units())
    path.write_text(text.replace("Cw0 ", garbled + "Cw0 ", 1))
    with pytest.raises(model.ModelError):
        model.read_units(path)


def test_capacitors_are_driven_with_both_top_plates_on_the_summing_node():
    deck = blocks.passives_deck("header.spice", "cells.spice")
    instance = next(line.split() for line in deck.splitlines() if line.startswith("xcap_s1_fp "))
    assert instance[1] == instance[3] == "cap_s1_fp_sump"
    assert instance[5] == instance[7] == "cap_s1_fp_sumn"
    assert "vcap_s1_fp_fp_bot cap_s1_fp_fp_bot 0 dc 0 ac 1" in deck
    assert "vcap_s1_fp_sp_bot cap_s1_fp_sp_bot 0 dc 0\n" in deck
    assert "abs(imag(i(vcap_s1_fp_sump)))" in deck


def test_netlist_without_the_arrays_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt comp a b\n.ends\n")
    with pytest.raises(model.ModelError):
        model.read_units(path)


def test_stage1_parasitic_is_read_from_the_core_netlist(tmp_path):
    case = Path(__file__).parent / "cases" / "sumnode" / "balanced.spice"
    base = model.stage1_parasitic(case)
    # 100 fF more from each summing node to vss, over Cs + Cf of 4 x 207.6 fF each
    loaded = tmp_path / "loaded.spice"
    loaded.write_text(case.read_text().replace("C1 vss sumn 10f", "C1 vss sumn 110f")
                      .replace("C0 sump vss 10f", "C0 sump vss 110f"))
    assert model.stage1_parasitic(loaded) - base == pytest.approx(100 / (8 * 207.6), rel=0.02)


def test_stage1_parasitic_needs_the_core(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt stage2 a b\nC0 a b 1f\n.ends\n")
    with pytest.raises(model.ModelError, match="stage 1"):
        model.stage1_parasitic(other)
