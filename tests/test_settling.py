import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from siacor import settling, stimulus

CASES = Path(__file__).parent / "cases"
VDDA = 1.8
NON_OVERLAP = 2e-9
EDGE = 0.3e-9


def amplify_phases():
    """(start, end) of every p2 high phase in the generated settling stimulus."""
    phases, time = [], 0.0
    for _, low in stimulus.settling_schedule():
        fall = time + stimulus.PERIOD / 2
        time = fall + low
        phases.append((fall + NON_OVERLAP, time - NON_OVERLAP))
    return phases, time


def waveforms(transients):
    """Time, residue and p2 of a run whose stretched phases follow the given transients.

    transients[i](t) is the residue's departure from step i's final value, t seconds into its phase.
    """
    phases, stop = amplify_phases()
    stretched = [phase for phase in phases if phase[1] - phase[0] > stimulus.PERIOD]
    pieces = [np.arange(0, stop, 2e-9)]
    for start, end in phases:
        pieces.append(np.arange(start - 1e-9, start + 150e-9, 0.02e-9))
        pieces.append(np.array([start - EDGE / 2, start + EDGE / 2, end - EDGE / 2, end + EDGE / 2]))
    time = np.unique(np.round(np.concatenate(pieces), 13))

    points = [(0.0, 0.0)]
    for start, end in phases:
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDDA), (end - EDGE / 2, VDDA), (end + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    clock = np.interp(time, *zip(*points))

    residue = np.zeros_like(time)
    finals = [0.3 * (-1) ** i for i in range(len(stretched))]
    for (start, end), final, transient in zip(stretched, finals, transients):
        inside = (time >= start) & (time <= end)
        residue[inside] = final + transient(time[inside] - start)
        residue[time > end] = final
    return time, residue, clock


def write_run(directory, transients):
    time, residue, clock = waveforms(transients)
    table = np.column_stack([time, residue, clock])
    path = Path(directory) / settling.DATA_FILE
    np.savetxt(path, table, fmt="%.8e", header=" time res v(p2)", comments="")
    return path


def damped(amplitude, tau, freq):
    return lambda t: amplitude * np.exp(-t / tau) * np.cos(2 * math.pi * freq * t)


def damped_last_exit(amplitude, tau, freq, tol):
    """Last exit of a damped cosine from +-tol, by bisection on the envelope's last lobe."""
    wave = damped(amplitude, tau, freq)
    half = 1 / (2 * freq)
    lobe = math.floor(tau * math.log(amplitude / tol) / half)
    while abs(wave(lobe * half)) <= tol:
        lobe -= 1
    low, high = lobe * half, lobe * half + half / 2
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(wave(middle)) > tol else (low, middle)
    return low


def settle_figures(directory):
    return [settle for _, _, settle in settling.judge(directory)]


def printed(capsys, directory):
    assert settling.main(["--dir", str(directory)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines if "=" in line)}


def test_damped_sine_last_exit(tmp_path, capsys):
    amplitude, tau, freq = 0.8, 6e-9, 100e6
    expected = damped_last_exit(amplitude, tau, freq, settling.TOLERANCE)
    assert 30e-9 < expected < 40e-9
    write_run(tmp_path, [damped(amplitude, tau, freq)] * 6)

    for settle in settle_figures(tmp_path):
        assert settle == pytest.approx(expected, abs=0.1e-9)
    assert printed(capsys, tmp_path)["settle_ns"] == pytest.approx(expected * 1e9, abs=0.1)


def test_last_exit_not_first_entry(tmp_path):
    # inside the band from 5 ns, then a 3 mV bump from 20 to 25 ns
    def bump(t):
        wave = 0.5 * np.exp(-t / 0.5e-9)
        return wave + np.where((t > 20e-9) & (t < 25e-9), 3e-3, 0.0)

    write_run(tmp_path, [bump] * 6)
    for settle in settle_figures(tmp_path):
        assert settle == pytest.approx(25e-9, abs=0.1e-9)


@pytest.mark.parametrize("slow", [1, 4])
def test_longest_step_wins(tmp_path, capsys, slow):
    taus = [3e-9] * 6
    taus[slow] = 6e-9
    write_run(tmp_path, [damped(0.8, tau, 1e3) for tau in taus])
    figures = printed(capsys, tmp_path)

    longest = 6e-9 * math.log(0.8 / settling.TOLERANCE)
    short = 3e-9 * math.log(0.8 / settling.TOLERANCE)
    assert figures["settle_ns"] == pytest.approx(longest * 1e9, abs=0.1)
    assert figures[f"step{slow + 1}_settle_ns"] == pytest.approx(longest * 1e9, abs=0.1)
    assert figures[f"step{6 - slow}_settle_ns"] == pytest.approx(short * 1e9, abs=0.1)


def test_residue_that_never_settles_fails(tmp_path, capsys):
    drift = lambda t: 0.4 - 0.4e6 * t
    write_run(tmp_path, [damped(0.8, 5e-9, 100e6)] * 5 + [drift])
    with pytest.raises(settling.SettlingError, match="never settles"):
        settling.judge(tmp_path)
    assert settling.main(["--dir", str(tmp_path)]) == 1
    assert "settle_ns" not in capsys.readouterr().out


@pytest.mark.parametrize("keep", [0.5, 0.9])
def test_truncated_waveform_fails(tmp_path, capsys, keep):
    path = write_run(tmp_path, [damped(0.8, 5e-9, 100e6)] * 6)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(len(lines) * keep)]) + "\n")
    with pytest.raises(settling.SettlingError, match="not complete|stretched"):
        settling.judge(tmp_path)
    assert settling.main(["--dir", str(tmp_path)]) == 1
    assert "settle_ns" not in capsys.readouterr().out


def test_row_cut_short_fails(tmp_path):
    path = write_run(tmp_path, [damped(0.8, 5e-9, 100e6)] * 6)
    lines = path.read_text().splitlines()
    half = len(lines) // 2
    path.write_text("\n".join(lines[:half] + [lines[half][:20]]) + "\n")
    with pytest.raises(settling.DataError, match="wrong length"):
        settling.judge(tmp_path)


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(settling.DataError, match="missing"):
        settling.judge(tmp_path)
    assert settling.main(["--dir", str(tmp_path)]) == 1
    assert "settle_ns" not in capsys.readouterr().out


def test_garbled_file_fails(tmp_path):
    path = write_run(tmp_path, [damped(0.8, 5e-9, 100e6)] * 6)
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(settling.DataError):
        settling.judge(tmp_path)


@pytest.mark.parametrize("case", ["wrdata_text_in_row.txt", "wrdata_time_backwards.txt", "wrdata_short_row.txt"])
def test_foreign_or_broken_files_fail(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / settling.DATA_FILE)
    with pytest.raises(settling.DataError):
        settling.judge(tmp_path)
