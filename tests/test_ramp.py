from pathlib import Path

import numpy as np
import pytest

from siacor import ramp, stimulus

PERIOD = stimulus.PERIOD
VDDD = 1.8
STEP = 0.5e-9


def ideal_stages(volts):
    """Stage bits, stage-6 and flash inputs (volts) and thermometer of an ideal converter."""
    x = volts / stimulus.FULL_SCALE
    bits, inputs = [], []
    for _ in range(6):
        inputs.append(x)
        high, low = x > 0.25, x > -0.25
        b1, b0 = int(high), int(low and not high)
        bits += [b1, b0]
        x = 2 * x - (2 * b1 + b0 - 1)
    thermometer = [int(x > -0.5), int(x > 0), int(x > 0.5)]
    return bits, inputs[5] * stimulus.FULL_SCALE, x * stimulus.FULL_SCALE, thermometer


def ideal_code(bits, thermometer):
    pairs = [2 * bits[2 * k] + bits[2 * k + 1] for k in range(6)]
    return sum(pair << (6 - k) for k, pair in enumerate(pairs)) + sum(thermometer)


class Run:
    """Waveforms of a ramp run, built as held levels changing at given times."""

    def __init__(self, stop):
        self.time = np.arange(0, stop + STEP / 2, STEP)
        self.columns = {}

    def hold(self, name, changes, initial=0.0):
        times = np.array([t for t, _ in changes])
        values = np.array([initial] + [v for _, v in changes])
        self.columns[name] = values[np.searchsorted(times, self.time, side="right")]

    def write(self, directory, names=None):
        names = names or ramp.COLUMNS
        table = np.column_stack([self.time] + [self.columns[name] for name in names])
        path = Path(directory) / ramp.DATA_FILE
        np.savetxt(path, table, fmt="%.6e", header="time " + " ".join(names), comments="")
        return path


def logic_dout(conversions, timing, shift=0):
    """DOUT after each rising edge as the logic frames it, from the conversions' bits and codes."""
    frames_from = ramp.expected_frames(timing, end=timing["stop"])[0]
    words = {}
    for edge in range(int(timing["stop"] / PERIOD) + 1):
        conversion = edge - 5
        if edge > frames_from and (edge - frames_from) % 2 == 1:
            words[edge] = int("".join(map(str, conversions[conversion - 1][0][7:])), 2)
        elif conversion not in conversions:
            words[edge] = 0
        elif edge >= frames_from:
            words[edge] = 128 | int("".join(map(str, conversions[conversion][0][:7])), 2)
        else:
            words[edge] = conversions[conversion][1]
    return {edge + shift: word for edge, word in words.items()}


def build_run(flip_code=None, shift=0, stage6_stuck=None):
    """An ideal converter's capture; flip_code maps conversion to a code offset on DOUT."""
    timing = stimulus.ramp_timing()
    run = Run(timing["stop"])
    levels = stimulus.ramp_levels()
    first = stimulus.RAMP_FIRST
    conversions = {}
    for conversion in range(first + len(levels)):
        code = levels[max(conversion - first, 0)]
        bits, x6, x7, thermometer = ideal_stages(stimulus.code_centre(code))
        if stage6_stuck is not None:
            bits[10] = stage6_stuck
        count = sum(thermometer)
        conversions[conversion] = (bits + [count >> 1, count & 1], ideal_code(bits, thermometer), x6, x7, thermometer)

    words = logic_dout({n: (bits, code + (flip_code or {}).get(n, 0))
                        for n, (bits, code, *_) in conversions.items()}, timing, shift)
    for bit, name in enumerate(ramp.DOUT):
        run.hold(name, [(edge * PERIOD + 0.3e-9, VDDD * ((word >> (7 - bit)) & 1)) for edge, word in sorted(words.items())])

    for index, name in enumerate(ramp.STAGE_BITS):
        stage = index // 2 + 1
        run.hold(name, [((n + 0.5) * PERIOD + (stage - 1) * PERIOD / 2 + 1e-9, VDDD * conversions[n][0][index])
                        for n in sorted(conversions)])
    for index, name in enumerate(ramp.FLASH):
        run.hold(name, [((n + 3.5) * PERIOD + 1e-9, VDDD * conversions[n][4][index]) for n in sorted(conversions)])
    run.hold(ramp.STAGE6_INPUT, [((n + 2.5) * PERIOD - 20e-9, conversions[n][2]) for n in sorted(conversions)])
    run.hold(ramp.FLASH_INPUT, [((n + 3) * PERIOD - 20e-9, conversions[n][3]) for n in sorted(conversions)])

    cycles = range(int(timing["stop"] / PERIOD) + 1)
    run.hold(ramp.STAGE6_LATCH, [(t, v) for k in cycles for t, v in
                                 ((k * PERIOD + 52e-9, VDDD), ((k + 1) * PERIOD - 1e-9, 0.0))], 0.0)
    run.hold(ramp.FLASH_LATCH, [(t, v) for k in cycles for t, v in
                                ((k * PERIOD + 2e-9, VDDD), (k * PERIOD + 49e-9, 0.0))], 0.0)
    return run


def figures(capsys, directory):
    assert ramp.main(["--dir", str(directory), "--vddd", str(VDDD)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines if "=" in line)}


def test_ideal_codes_are_the_ramp():
    for code in stimulus.RAMP_CODES + stimulus.TEST_CODES:
        bits, _, _, thermometer = ideal_stages(stimulus.code_centre(code))
        assert ideal_code(bits, thermometer) == code


def test_test_levels_cover_stage6_codes_and_flash_counts():
    seen_stage6, seen_flash = set(), set()
    for code in stimulus.TEST_CODES:
        bits, _, _, thermometer = ideal_stages(stimulus.code_centre(code))
        seen_stage6.add((bits[10], bits[11]))
        seen_flash.add(sum(thermometer))
    assert seen_stage6 == {(0, 0), (0, 1), (1, 0)}
    assert seen_flash == {0, 1, 2, 3}


def test_test_rises_mid_frame():
    timing = stimulus.ramp_timing()
    boundary = ramp.expected_frames(timing, end=timing["stop"])[0]
    assert (boundary - 1.5) * PERIOD == pytest.approx(timing["test_rise"])


def test_ideal_converter_passes(tmp_path, capsys):
    build_run().write(tmp_path)
    result = figures(capsys, tmp_path)
    assert result == {"max_code_error_lsb": 0, "test_frame_errors": 0, "decision_errors": 0}


@pytest.mark.parametrize("errors,worst", [({5: 1, 20: -2}, 2), ({5: -2, 20: 1}, 2), ({9: 3}, 3)])
def test_worst_code_error_either_sign_and_order(tmp_path, capsys, errors, worst):
    build_run(flip_code={stimulus.RAMP_FIRST + level: error for level, error in errors.items()}).write(tmp_path)
    assert figures(capsys, tmp_path)["max_code_error_lsb"] == worst


def test_capture_shifted_by_one_cycle_fails_every_frame(tmp_path, capsys):
    build_run(shift=1).write(tmp_path)
    result = figures(capsys, tmp_path)
    frames = len(ramp.expected_frames(stimulus.ramp_timing(), end=stimulus.ramp_timing()["stop"]))
    assert result["test_frame_errors"] == 14 * frames
    assert result["max_code_error_lsb"] > 1


def test_stuck_stage6_bit_is_a_frame_error_and_a_decision_error(tmp_path, capsys):
    # stage 6's b1 stuck low in the probed bits and on DOUT alike
    build_run(stage6_stuck=0).write(tmp_path)
    result = figures(capsys, tmp_path)
    assert result["decision_errors"] > 0
    assert result["test_frame_errors"] == 0


def test_flipped_frame_bit_counts_once(tmp_path, capsys):
    run = build_run()
    timing = stimulus.ramp_timing()
    edge = ramp.expected_frames(timing, end=timing["stop"])[2]
    column = run.columns["dout3"]
    inside = (run.time > edge * PERIOD + 1e-9) & (run.time < (edge + 1) * PERIOD)
    column[inside] = VDDD - column[inside]
    run.write(tmp_path)
    assert figures(capsys, tmp_path)["test_frame_errors"] == 1


def test_empty_capture_fails(tmp_path, capsys):
    (tmp_path / ramp.DATA_FILE).write_text("time " + " ".join(ramp.COLUMNS) + "\n")
    assert ramp.main(["--dir", str(tmp_path), "--vddd", str(VDDD)]) == 1
    assert "test_frame_errors" not in capsys.readouterr().out


def test_truncated_capture_fails(tmp_path):
    path = build_run().write(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    with pytest.raises(ramp.DataError, match="ends"):
        ramp.judge(tmp_path, VDDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ramp.DataError, match="missing"):
        ramp.judge(tmp_path, VDDD)
    path = build_run().write(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ramp.DataError):
        ramp.judge(tmp_path, VDDD)


def test_missing_column_fails(tmp_path):
    build_run().write(tmp_path, names=[name for name in ramp.COLUMNS if name != ramp.FLASH_INPUT])
    with pytest.raises(ramp.DataError, match="lacks"):
        ramp.judge(tmp_path, VDDD)
