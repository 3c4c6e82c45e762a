import math

import numpy as np
import pytest

from siacor import datasheet_plots, model
from siacor.wrdata import DataError
from test_settling import write_run as write_settling_run

PNG = b"\x89PNG\r\n\x1a\n"


def model_run(root, figures):
    for corner, sndr in figures.items():
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"vref_v = 0.798\nsndr_db = {sndr}\ndnl_max_lsb = 0.1\n")


def test_worst_model_corner_is_the_lowest_sndr(tmp_path):
    model_run(tmp_path, {"tt": 49.3, "ss_cold": 48.8, "ff_hot": 49.1})
    corner, sndr, figures = datasheet_plots.worst_model_corner(tmp_path)
    assert (corner, sndr) == ("ss_cold", 48.8)
    assert len(figures) == 3


def test_model_corner_without_sndr_fails(tmp_path):
    model_run(tmp_path, {"tt": 49.3})
    (tmp_path / "spec" / "model" / "tt" / "command.log").write_text("error: ngspice failed\n")
    with pytest.raises(DataError, match="no sndr_db"):
        datasheet_plots.worst_model_corner(tmp_path)


def test_spectrum_reads_a_full_scale_tone_at_0_dbfs():
    record = model.RECORD
    codes = 127.5 + 64 * np.sin(2 * math.pi * model.CYCLES * np.arange(record) / record)
    power = datasheet_plots.spectrum_db(codes)
    assert np.argmax(power) == model.CYCLES
    assert power[model.CYCLES] == pytest.approx(20 * math.log10(0.5), abs=1e-6)


def test_linearity_of_a_wide_code():
    codes = np.repeat(np.arange(256), 100)
    codes[codes == 101] = 100
    codes = np.concatenate([codes, np.full(100, 100)])
    dnl, inl = datasheet_plots.linearity(codes)
    assert dnl[99] == pytest.approx(dnl[0] + 2, abs=0.05)
    assert dnl[100] == pytest.approx(-1)
    assert np.max(np.abs(inl)) > 0.9


def test_crossover_of_a_known_loop():
    hertz = np.logspace(5, 10, 401)
    magnitude = 1e8 / hertz
    phase = -90 - np.degrees(np.arctan(hertz / 1e8))
    frequency, margin = datasheet_plots.crossover(hertz, magnitude, phase)
    assert frequency == pytest.approx(1e8, rel=1e-3)
    assert margin == pytest.approx(45, abs=0.1)


def test_loop_plot_checks_the_printed_margin(tmp_path):
    hertz = np.logspace(5, 10, 201)
    curve = tmp_path / "loop.txt"
    rows = np.column_stack([hertz, 1e8 / hertz, -90 - np.degrees(np.arctan(hertz / 3e8))])
    np.savetxt(curve, rows, header="frequency tm tp", comments="")
    out = tmp_path / "loop.png"
    datasheet_plots.loop_plot(curve, {"phase_margin_deg": 71.57, "beta": 0.45}, out, "test")
    assert out.read_bytes()[:8] == PNG
    with pytest.raises(DataError, match="printed"):
        datasheet_plots.loop_plot(curve, {"phase_margin_deg": 60.0, "beta": 0.45}, out, "test")


def test_garbled_loop_curve_fails(tmp_path):
    curve = tmp_path / "loop.txt"
    curve.write_text("frequency tm tp\n1e5 1000 -90\n2e5 nonsense -91\n")
    with pytest.raises(DataError):
        datasheet_plots.read_loop(curve)
    with pytest.raises(DataError, match="missing"):
        datasheet_plots.read_loop(tmp_path / "absent.txt")


def test_settling_plot_finds_the_worst_step(tmp_path):
    slow = 3
    transients = [lambda t, k=k: 0.05 * np.exp(-t / (4e-9 if k == slow else 1.5e-9)) for k in range(6)]
    write_settling_run(tmp_path, transients)
    out = tmp_path / "settling.png"
    settle = datasheet_plots.settling_plot(tmp_path, out, "test")
    assert settle == pytest.approx(4e-9 * math.log(0.05 / 1.6e-3), rel=0.02)
    assert out.read_bytes()[:8] == PNG


def test_missing_or_garbled_runs_fail(tmp_path, capsys):
    arguments = ["--runs", str(tmp_path), "--commit", "0000000", "--out", str(tmp_path / "plots")]
    assert datasheet_plots.main(arguments) == 1
    assert "missing" in capsys.readouterr().err

    model_run(tmp_path / "model", {"tt": "garbled"})
    assert datasheet_plots.main(arguments) == 1
    assert "has no number" in capsys.readouterr().err


def test_plots_fail_on_a_model_folder_without_its_runs(tmp_path, capsys):
    model_run(tmp_path / "model", {"tt": 49.3})
    arguments = ["--runs", str(tmp_path), "--commit", "0000000", "--out", str(tmp_path / "plots")]
    assert datasheet_plots.main(arguments) == 1
    assert "cells.spice is missing" in capsys.readouterr().err
