import json

import pytest

from siacor import logicbench
from siacor.logicbench import ResultsError, Sample, Scenario, count_failures, quantize, read_results, rising

RELEASE = (0, rising(1) + 2)
FIRST_RUNNING = 4


def sample_of(code):
    return quantize(logicbench.code_centre(code))


@pytest.mark.parametrize("volts, code", [(-0.8, 0), (-0.21, 94), (0.003, 128), (0.19, 158), (0.79, 254)])
def test_plan_points(volts, code):
    assert quantize(volts).code() == code


def test_every_code_centre():
    assert [sample_of(code).code() for code in range(256)] == list(range(256))


@pytest.mark.parametrize("high, low", [(0.35, -0.15), (0.15, -0.35), (0.32, -0.32), (0.18, -0.18)])
def test_comparator_error_is_corrected(high, low):
    codes = [quantize(logicbench.code_centre(code), high, low).code() for code in range(256)]
    assert codes == list(range(256))


def test_bubbles():
    assert logicbench.encode(True, False) == (1, 0)
    assert Sample((1, 0) * 6, 0b101).code() == 252 + 2
    assert Sample((0, 0) * 6, 0b010).code() == 1


def test_frame_words():
    sample = Sample((1, 0, 0, 1, 0, 0, 1, 0, 0, 1, 1, 0), 0b111)
    assert sample.frame() == (0x80 | 0b1001001, 0b0011011)
    assert Sample((0, 0) * 6, 0).frame() == (0x80, 0)


def test_latency_after_release():
    samples = [sample_of(code) for code in range(10, 30)]
    words = Scenario(samples, [0] * 24, [RELEASE]).expected()
    shown = FIRST_RUNNING + logicbench.LATENCY
    assert words[:shown] == [0] * shown
    assert words[shown:] == list(range(10 + FIRST_RUNNING, 10 + 20))


def test_frames_wait_for_their_boundary():
    samples = [sample_of(code) for code in range(100, 130)]
    test = [0] * 13 + [1] * 8 + [0] * 9
    words = Scenario(samples, test, [RELEASE]).expected()

    # raised before edge 13, a second half: edge 13 is still a code, the frame starts at 14
    assert words[13] == 100 + 13 - logicbench.LATENCY
    assert words[14] == samples[10].frame()[0]
    assert words[15] == samples[10].frame()[1]
    assert words[16] >> 7 == 1 and words[17] >> 7 == 0

    # lowered before edge 21, a second half: the frame of edge 20 ends first
    assert words[21] == samples[16].frame()[1]
    assert words[22] == 100 + 22 - logicbench.LATENCY


def test_a_torn_frame_is_counted():
    samples = [sample_of(code) for code in range(60, 90)]
    test = [0] * 13 + [1] * 17
    expected = Scenario(samples, test, [RELEASE]).expected()
    torn = list(expected)
    torn[13] = samples[9].frame()[0]
    torn[14] = samples[9].frame()[1]
    assert count_failures(expected, torn) == 2


def test_reset_clears_at_once():
    samples = [sample_of(code) for code in range(40, 80)]
    resets = [RELEASE, (rising(20) + 10, rising(22) + 2)]
    words = Scenario(samples, [0] * 40, resets).expected()
    assert words[19] == 40 + 19 - logicbench.LATENCY
    assert words[20:29] == [0] * 9
    assert words[29] == 40 + 29 - logicbench.LATENCY


# RST_N rising this many ns from rising edge 10, and the first edge on which the logic updates
@pytest.mark.parametrize("phase, first", [(-2, 12), (-1, 12), (1, 13), (2, 13),
                                          (24, 13), (49, 13), (51, 13), (76, 13)])
def test_two_edges_pass_before_the_logic_runs(phase, first):
    samples = [sample_of(code) for code in range(100, 130)]
    scenario = Scenario(samples, [0] * 30, [(0, rising(10) + phase)])
    assert scenario.first_running(rising(10) + phase) == first
    words = scenario.expected()
    assert words[:first + logicbench.LATENCY] == [0] * (first + logicbench.LATENCY)
    assert words[first + logicbench.LATENCY] == 100 + first


def test_release_on_an_edge_is_refused():
    with pytest.raises(ValueError, match="rising edge"):
        Scenario([sample_of(1)] * 20, [0] * 20, [(0, rising(3))])
    with pytest.raises(ValueError, match="before it starts"):
        Scenario([sample_of(1)] * 20, [0] * 20, [(rising(3) + 5, rising(3) + 2)])


def test_unknown_samples_before_release():
    scenario = Scenario([sample_of(1)] * 20, [0] * 20, [RELEASE], unknown_in_reset=True)
    assert scenario.sample(FIRST_RUNNING - 1) is None
    assert scenario.sample(FIRST_RUNNING) == sample_of(1)


def test_count_failures():
    assert count_failures([1, 2, 3], [1, 2, 3]) == 0
    assert count_failures([1, 2, 3], [1, None, 4]) == 2
    assert count_failures([1, 2, 3], [1]) == 2


def write(path, cases):
    path.write_text(json.dumps({"cases": cases}))
    return path


def test_results_add_up(tmp_path):
    path = tmp_path / "results.json"
    logicbench.write_results(path, "one", 3, 100, True)
    logicbench.write_results(path, "two", 0, 50, True)
    total, lines = read_results(path, ["one", "two"])
    assert total == 3
    assert lines == ["case one: 3 in 100 checks", "case two: 0 in 50 checks"]


def test_missing_and_stopped_cases_fail(tmp_path):
    path = write(tmp_path / "results.json", {"one": {"count": 0, "checks": 10, "completed": False}})
    total, _ = read_results(path, ["one", "two"])
    assert total == 2


def test_missing_results_file(tmp_path):
    with pytest.raises(ResultsError):
        read_results(tmp_path / "absent.json", ["one"])


@pytest.mark.parametrize("text", ["", "{\"cases\": ", "[1, 2]", "{\"other\": {}}",
                                  "{\"cases\": {\"one\": {\"count\": \"0\", \"checks\": 1, \"completed\": true}}}",
                                  "{\"cases\": {\"one\": {\"count\": -1, \"checks\": 1, \"completed\": true}}}",
                                  "{\"cases\": {\"one\": {\"count\": 0, \"completed\": true}}}",
                                  "{\"cases\": {\"one\": 7}}"])
def test_garbled_results_file(tmp_path, text):
    path = tmp_path / "results.json"
    path.write_text(text)
    with pytest.raises(ResultsError):
        read_results(path, ["one"])


def test_no_figures_without_a_simulation(tmp_path, monkeypatch, capsys):
    def broken(work, module, results_name):
        raise RuntimeError("iverilog: compile error")

    monkeypatch.setattr(logicbench, "simulate", broken)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logicbench.main(["--dir", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out


def test_no_figures_without_results(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logicbench, "simulate", lambda work, module, name: work / name)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logicbench.main(["--dir", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out
