import math
from pathlib import Path

import pytest

from siacor import records

ROOT = Path(__file__).resolve().parents[1]


def window_row(**changes):
    fields = dict(name="window", figure="comparator.high_error_mv", minimum=-50.0, maximum=50.0, unit="mV")
    fields.update(changes)
    return records.Row(**fields)


def write_sample(folder, corner, number, text):
    run = folder / "spec" / "comparator" / f"{corner}_sample_{number}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.log").write_text(text)


def sample_log(high, low):
    return f"Doing analysis at TEMP = 27.000000\nic_r1p_v = 0.9\nhigh_error_mv = {high}\nlow_error_mv = {low}\n"


# figures from logs

def test_parse_figures_reads_names_and_repeats():
    text = "title line\nratio_error_pct = -0.013\nratio_error_pct = 0.007\nNo. of Data Rows : 647\n"
    assert records.parse_figures(text) == {"ratio_error_pct": [-0.013, 0.007]}


def test_parse_figures_rejects_a_word_for_a_number():
    with pytest.raises(records.RecordError, match="high_error_mv reads 'garbage'"):
        records.parse_figures("high_error_mv = garbage\n", "run.log")


def test_missing_run_log_is_named(tmp_path):
    with pytest.raises(records.RecordError, match="run.log: missing"):
        records.read_run(tmp_path)


# spread

def test_spread_known_answer():
    spread = records.spread({1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0, 5: 5.0}, window_row())
    assert spread.mean == pytest.approx(3.0)
    assert spread.sigma == pytest.approx(math.sqrt(2.5))
    assert spread.low == pytest.approx(3.0 - 3 * math.sqrt(2.5))
    assert spread.high == pytest.approx(3.0 + 3 * math.sqrt(2.5))
    assert spread.count == 5


def test_spread_scales_and_keeps_sign():
    spread = records.spread({1: -2.0, 2: -4.0, 3: -6.0, 4: -8.0, 5: -10.0}, window_row())
    assert spread.mean == pytest.approx(-6.0)
    assert spread.sigma == pytest.approx(2 * math.sqrt(2.5))
    assert spread.high == pytest.approx(-6.0 + 6 * math.sqrt(2.5))


@pytest.mark.parametrize("values", [[-30.0, 0.0, 10.0, 45.0], [45.0, 10.0, 0.0, -30.0]])
def test_spread_extremes_in_either_order(values):
    samples = dict(enumerate(values, 1))
    spread = records.spread(samples, window_row())
    assert spread.least == -30.0 and samples[spread.least_sample] == -30.0
    assert spread.greatest == 45.0 and samples[spread.greatest_sample] == 45.0
    assert spread.worst == (45.0, spread.greatest_sample)


def test_worst_is_the_sample_farthest_from_zero():
    spread = records.spread({1: 12.0, 2: -48.0, 3: 3.0}, window_row())
    assert spread.worst == (-48.0, 2)


def test_spread_counts_samples_outside_the_limit():
    spread = records.spread({1: -51.0, 2: 0.0, 3: 50.0, 4: 60.0}, window_row())
    assert spread.outside == 2


def test_spread_needs_two_samples():
    with pytest.raises(records.RecordError, match="1 samples"):
        records.spread({1: 3.0}, window_row())


# mismatch run folders

def test_read_samples_collects_both_figures(tmp_path):
    write_sample(tmp_path, "tt", 1, sample_log(3.5, -21.5))
    write_sample(tmp_path, "tt", 2, sample_log(-1.5, 4.5))
    figures = records.read_samples(tmp_path, "comparator", "tt", expected=2)
    assert figures["high_error_mv"] == {1: 3.5, 2: -1.5}
    assert figures["low_error_mv"] == {1: -21.5, 2: 4.5}


def test_read_samples_fails_on_a_missing_figure(tmp_path):
    write_sample(tmp_path, "tt", 1, sample_log(3.5, -21.5))
    write_sample(tmp_path, "tt", 2, "high_error_mv = 1.5\n")
    with pytest.raises(records.RecordError, match="tt_sample_2/run.log: low_error_mv printed 0 times"):
        records.read_samples(tmp_path, "comparator", "tt", expected=2)


def test_read_samples_fails_on_a_short_run(tmp_path):
    write_sample(tmp_path, "tt", 1, sample_log(3.5, -21.5))
    with pytest.raises(records.RecordError, match="1 tt samples, 1 to 300 expected"):
        records.read_samples(tmp_path, "comparator", "tt", expected=300)


def test_read_samples_fails_on_a_missing_folder(tmp_path):
    with pytest.raises(records.RecordError, match="spec/comparator: missing"):
        records.read_samples(tmp_path, "comparator", "tt", expected=300)


def test_read_samples_skips_unfinished_runs_only_when_partial(tmp_path):
    write_sample(tmp_path, "tt", 1, sample_log(3.5, -21.5))
    write_sample(tmp_path, "tt", 2, sample_log(2.5, -1.5))
    write_sample(tmp_path, "tt", 3, "Doing analysis at TEMP = 27.000000\n")
    assert records.read_samples(tmp_path, "comparator", "tt")["high_error_mv"] == {1: 3.5, 2: 2.5}
    with pytest.raises(records.RecordError):
        records.read_samples(tmp_path, "comparator", "tt", expected=3)


# limits

def test_project_comparator_rows_come_from_the_limit_file():
    rows = {row.name: row for row in records.read_rows(ROOT)}
    high = rows["comparator_high_threshold"]
    assert (high.minimum, high.maximum, high.statistic) == (-50, 50, "3sigma")
    assert rows["comp_decision_time"].figure == "comp_decision.decision_ns"


def test_garbled_limit_file_fails(tmp_path):
    (tmp_path / "limits.toml").write_text("[[spec]\nname = \n")
    with pytest.raises(records.RecordError, match="limits.toml"):
        records.read_rows(tmp_path, ["limits.toml"])


def test_missing_limit_file_fails(tmp_path):
    with pytest.raises(records.RecordError, match="limit file missing"):
        records.read_rows(tmp_path, ["absent.toml"])


# judging a crossing run

def judge_one(row, values):
    run = records.BenchRun(bench=row.bench, corner="ff_cold", figures={row.value_name: values})
    (judged,) = records.judge(run, [row])
    return judged


def test_judge_takes_the_value_nearest_a_lone_minimum():
    row = records.Row("margin", "ota.phase_margin_deg", 60.0, None, "deg")
    judged = judge_one(row, [73.5, 61.2, 65.0])
    assert judged.value == 61.2 and judged.met


def test_judge_misses_a_value_past_a_lone_maximum():
    row = records.Row("tau", "sw_tau.tau_ns", None, 1.0, "ns")
    judged = judge_one(row, [0.4, 1.2])
    assert judged.value == 1.2 and not judged.met


def test_judge_on_a_window_takes_either_side():
    row = window_row(figure="cap_ratio.ratio_error_pct", minimum=-0.1, maximum=0.1)
    assert judge_one(row, [0.02, -0.09]).value == -0.09
    assert judge_one(row, [-0.02, 0.09]).value == 0.09
    assert not judge_one(row, [-0.2, 0.0]).met


def test_judge_misses_nan_and_an_unprinted_figure():
    row = records.Row("margin", "ota.phase_margin_deg", 60.0, None, "deg")
    assert not judge_one(row, [float("nan"), 70.0]).met
    run = records.BenchRun(bench="ota", corner="ff_cold", figures={})
    (judged,) = records.judge(run, [row])
    assert judged.value is None and not judged.met


def test_failed_and_unstarted_runs_are_listed(tmp_path):
    (tmp_path / "times.txt").write_text("ff_cold ota exit 1 seconds 20\n")
    failed = records.read_bench_run(tmp_path, "ff_cold", "ota")
    assert failed.failed == "signoff sim exit 1"
    assert records.crossing_lines([(failed, [])])[0][-1] == "missed"
    unstarted = records.read_bench_run(tmp_path, "ff_cold", "startup")
    assert records.crossing_lines([(unstarted, [])])[0][-1] == "open"



def test_plan_runs_every_bench_at_every_crossing():
    plan = records.crossing_plan(["ff_cold", "sf_cold"], ["ota", "comparator"], ["settling"])
    assert plan == {"ff_cold": ["ota", "comparator", "settling"], "sf_cold": ["ota", "comparator", "settling"]}


def sw_tau_crossing(folder, tau, times):
    """A crossings folder with one sw_tau run at ff_cold and its times.txt."""
    run = folder / "ff_cold" / "sw_tau" / "spec" / "sw_tau" / "ff_cold"
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"tau_ns = {tau}\n")
    (folder / "times.txt").write_text(times)
    return folder


def test_doc_names_a_missed_row_and_a_failed_run(tmp_path):
    comparator = tmp_path / "comparator300"
    for number, (high, low) in enumerate([(1.5, -2.5), (3.5, -0.5), (-2.5, 1.5)], 1):
        write_sample(comparator / "tt", "tt", number, sample_log(high, low))
    crossings = sw_tau_crossing(tmp_path / "crossings", 1.25,
                                "ff_cold sw_tau exit 0 seconds 7\nff_cold ota exit 1 seconds 20\n")
    out = tmp_path / "records.rst"
    status = records.main(["--root", str(ROOT), "doc", "--comparator", str(comparator), "--samples", "3",
                           "--corners", "tt", "--crossings", str(crossings), "--commit", "abc1234",
                           "--crossing-corners", "ff_cold", "--benches", "sw_tau", "ota", "--out", str(out)])
    text = out.read_text()
    assert status == 0
    assert "1.25 ns" in text and "Missed, and listed" in text
    assert "run failed (signoff sim exit 1)" in text
    assert "abc1234" in text and "+0.83" in text


def test_doc_takes_each_record_s_own_commit(tmp_path, capsys):
    comparator = tmp_path / "comparator300"
    write_sample(comparator / "tt", "tt", 1, sample_log(1.5, -2.5))
    crossings = tmp_path / "crossings"
    run = crossings / "ff_cold" / "sw_tau" / "spec" / "sw_tau" / "ff_cold"
    run.mkdir(parents=True)
    (run / "run.log").write_text("tau_ns = 0.5\n")
    (crossings / "times.txt").write_text("ff_cold sw_tau exit 0 seconds 7\n")
    arguments = ["--root", str(ROOT), "doc", "--comparator", str(comparator), "--samples", "1", "--corners", "tt",
                 "--crossings", str(crossings), "--crossing-corners", "ff_cold", "--benches", "sw_tau",
                 "--out", str(tmp_path / "records.rst")]
    assert records.main(arguments) == 1
    assert "commit.txt" in capsys.readouterr().err
    (comparator / "commit.txt").write_text("1234abc\n")
    (crossings / "commit.txt").write_text("not a commit\n")
    assert records.main(arguments) == 1
    assert "holds no commit" in capsys.readouterr().err
    (crossings / "commit.txt").write_text("fedcba9\n")
    assert records.main(arguments) == 0
    comparator_part, crossings_part = (tmp_path / "records.rst").read_text().split("Corner crossings")
    assert "1234abc" in comparator_part and "fedcba9" not in comparator_part
    assert "fedcba9" in crossings_part


def test_rows_held_at_fewer_corners_are_marked():
    rows = {row.name: row for row in records.read_rows(ROOT)}
    assert rows["comparator_high_threshold"].every_corner()
    assert rows["ota_phase_margin"].every_corner()
    assert not rows["stage_thresholds"].every_corner()


def test_failed_bench_checks_are_listed(tmp_path):
    run = tmp_path / "fs_cold" / "ota" / "spec" / "ota" / "fs_cold"
    run.mkdir(parents=True)
    (run / "run.log").write_text("check failed: ota_s2 common-mode loop gain at 100 kHz is -227.2\n"
                                 "phase_margin_deg = 0\n")
    (tmp_path / "times.txt").write_text("fs_cold ota exit 0 seconds 21\n")
    bench_run = records.read_bench_run(tmp_path, "fs_cold", "ota")
    row = records.Row("margin", "ota.phase_margin_deg", 60.0, None, "deg")
    lines = records.crossing_lines([(bench_run, records.judge(bench_run, [row]))])
    assert lines[0][1:] == ["bench check", "", "ota_s2 common-mode loop gain at 100 kHz is -227.2", "missed"]
    assert lines[1][-1] == "missed"


def test_doc_writes_one_section_alone(tmp_path):
    crossings = sw_tau_crossing(tmp_path / "crossings", 0.75, "ff_cold sw_tau exit 0 seconds 7\n")
    out = tmp_path / "records_crossings.rst"
    status = records.main(["--root", str(ROOT), "doc", "--crossings", str(crossings), "--commit", "abc1234",
                           "--crossing-corners", "ff_cold", "--benches", "sw_tau", "--out", str(out)])
    text = out.read_text()
    assert status == 0
    assert "0.75 ns" in text and "Corner crossings" in text
    assert "Comparator spread" not in text and "Records outside CI" not in text
    assert text.startswith(".. generated by make records_doc_crossings")


def test_doc_without_a_record_fails(tmp_path, capsys):
    out = tmp_path / "records.rst"
    assert records.main(["--root", str(ROOT), "doc", "--out", str(out)]) == 1
    assert "needs --comparator, --crossings" in capsys.readouterr().err
    assert not out.exists()
