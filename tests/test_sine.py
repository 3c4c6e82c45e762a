import math
from pathlib import Path

import numpy as np
import pytest

from siacor import sine, stimulus
from siacor.wrdata import DataError

PERIOD = stimulus.PERIOD
VDDD = 1.8
STEP = 1e-9
IDEAL_DB = 6.02 * 8 + 1.76


def tone(amplitude, phase=0.3, record=sine.RECORD, cycles=sine.CYCLES):
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(record) / record + phase)


def write_run(directory, codes=None, stop=None, drop=None):
    """A sine run's capture: DOUT shows conversion n's code from edge n + 5, vin is the bench's tone."""
    time = np.arange(0, (stop or 7.3e-6) + STEP / 2, STEP)
    vin = sine.AMPLITUDE * stimulus.FULL_SCALE * np.sin(2 * math.pi * sine.HZ * time)
    if codes is None:
        instants = (np.arange(sine.FIRST, sine.FIRST + sine.RECORD) + 0.5) * PERIOD
        codes = sine.quantise(np.interp(instants, time, vin))
    word = np.zeros(time.size, dtype=int)
    for number, code in enumerate(codes, sine.FIRST):
        edge = number + 5
        word[(time >= edge * PERIOD + 1e-9) & (time < (edge + 1) * PERIOD + 1e-9)] = code
    names = sine.COLUMNS if drop is None else [name for name in sine.COLUMNS if name != drop]
    columns = [time]
    for name in names:
        if name == "vin":
            columns.append(vin)
        else:
            bit = int(name[-1])
            columns.append(((word >> bit) & 1) * VDDD)
    path = Path(directory) / sine.DATA_FILE
    np.savetxt(path, np.column_stack(columns), fmt="%.6e", header="time " + " ".join(names), comments="")
    return path


def test_ideal_quantised_sine_gives_the_8_bit_figure():
    figures = [sine.sndr_db(sine.quantise(tone(0.999 * stimulus.FULL_SCALE, phase)), sine.CYCLES)
               for phase in np.linspace(0, 1, 40)]
    assert np.mean(figures) == pytest.approx(IDEAL_DB, abs=0.5)
    assert min(figures) > 48 and max(figures) < 52


def test_half_amplitude_and_a_lost_lsb_are_caught():
    volts = tone(0.97 * stimulus.FULL_SCALE)
    full = sine.sndr_db(sine.quantise(volts), sine.CYCLES)
    half = sine.sndr_db(sine.quantise(volts / 2), sine.CYCLES)
    seven = sine.sndr_db(sine.quantise(volts) // 2, sine.CYCLES)
    assert full - half > 4.5
    assert full - seven > 4.5


def test_known_spur_ratio():
    # a spur 40 dB down, in a bin and at Nyquist, the latter weighing half
    signal = 100 * np.cos(2 * math.pi * sine.CYCLES * np.arange(64) / 64)
    spur = np.cos(2 * math.pi * 5 * np.arange(64) / 64)
    assert sine.sndr_db(signal + spur + 128, sine.CYCLES) == pytest.approx(40.0, abs=1e-9)
    nyquist = (-1.0) ** np.arange(64)
    assert sine.sndr_db(signal + nyquist, sine.CYCLES) == pytest.approx(10 * math.log10(100 ** 2 / 2), abs=1e-9)


def test_one_wrong_code_lowers_the_figure():
    codes = sine.quantise(tone(0.97 * stimulus.FULL_SCALE))
    wrong = codes.copy()
    wrong[17] += 4
    assert sine.sndr_db(wrong, sine.CYCLES) < sine.sndr_db(codes, sine.CYCLES) - 3


def test_signal_bin_outside_the_record_fails():
    with pytest.raises(DataError, match="outside"):
        sine.sndr_db(np.zeros(64), 40)


def test_codes_are_read_after_the_latency(tmp_path, capsys):
    write_run(tmp_path)
    assert sine.main(["--dir", str(tmp_path), "--vddd", str(VDDD)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["sndr_db"]) == pytest.approx(float(figures["sndr_ideal_db"]), abs=1e-6)
    assert 48 < float(figures["sndr_db"]) < 52


def test_a_run_with_one_wrong_code_reads_lower(tmp_path):
    write_run(tmp_path)
    codes, volts = sine.read_codes(tmp_path, VDDD)
    wrong = codes.copy()
    wrong[30] = 255 - wrong[30]
    write_run(tmp_path, codes=wrong)
    worse, _ = sine.read_codes(tmp_path, VDDD)
    assert list(worse) == list(wrong)
    assert sine.sndr_db(worse, sine.CYCLES) < sine.sndr_db(codes, sine.CYCLES) - 10


def test_missing_run_fails(tmp_path, capsys):
    assert sine.main(["--dir", str(tmp_path), "--vddd", str(VDDD)]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    write_run(tmp_path, drop="dout3")
    assert sine.main(["--dir", str(tmp_path), "--vddd", str(VDDD)]) == 1
    assert "lacks dout3" in capsys.readouterr().err


def test_garbled_or_short_run_fails(tmp_path, capsys):
    path = write_run(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:20]]) + "\n")
    assert sine.main(["--dir", str(tmp_path), "--vddd", str(VDDD)]) == 1
    assert "wrong length" in capsys.readouterr().err

    write_run(tmp_path, stop=5e-6)
    assert sine.main(["--dir", str(tmp_path), "--vddd", str(VDDD)]) == 1
    assert "ends before DOUT" in capsys.readouterr().err


def test_model_run_folder_must_exist(tmp_path):
    with pytest.raises(DataError, match="missing"):
        sine.model_sndr(tmp_path)


def test_record_needs_the_model_run(tmp_path, capsys):
    write_run(tmp_path)
    arguments = ["--dir", str(tmp_path), "--vddd", str(VDDD), "--record", str(tmp_path / "record.rst")]
    assert sine.main(arguments) == 2
    assert "--record needs --model" in capsys.readouterr().err
    assert not (tmp_path / "record.rst").exists()
