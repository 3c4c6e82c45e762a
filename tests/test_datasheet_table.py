import pytest

from siacor import datasheet_table as dt


def write_run(root, rows, inl=("0.10", "0.20", "0.15", "0.12")):
    (root / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},x,schematic" for row, where, value in rows]
    (root / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for corner, value in zip(dt.CORNERS, inl):
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"dnl_max_lsb = 0.05\ninl_max_lsb = {value}\n")
    return root


def corners(row, values):
    return [(row, corner, value) for corner, value in zip(dt.CORNERS, values)]


def full_rows(**overrides):
    base = {
        "sndr": [49.6, 48.8, 49.5, 49.4],
        "dnl_stretch": [0.08, 0.07, 0.09, 0.06],
        "ramp_corners": [0, 0, 1, 0],
        "stage1_settling": [25.0, 20.0, 26.0, 29.0],
        "aperture_skew": [0.23, 0.28, 0.25, 0.26],
        "model_agreement": [0.4, 0.9, 0.5, 0.6],
    }
    base.update(overrides)
    rows = [item for row, values in base.items() for item in corners(row, values)]
    rows += [("stage1_gain_error", "tt sample 1", 0.01), ("stage1_gain_error", "tt sample 2", 0.03),
             ("stage1_gain_error", "ss_cold sample 1", 0.15), ("stage1_gain_error", "ff_hot sample 4", -0.09)]
    for name, low, high in (("comparator_high_threshold", -20, 30), ("comparator_low_threshold", -33, 24)):
        for corner in dt.CORNERS:
            shift = 4 if corner == "ss_cold" else 0
            rows += [(name, f'"{corner}, 3sigma of 20 samples"', low - shift),
                     (name, f'"{corner}, 3sigma of 20 samples"', high + shift)]
    rows += [("startup", "tt", 7.3), ("startup", "tt", 6.3), ("startup", "ss_hot", 11.6), ("supply_power", "tt", 4.94)]
    return rows


def cells(text, parameter):
    lines = text.splitlines()
    start = lines.index(f"   * - {parameter}")
    return [line.split("- ", 1)[1] if "- " in line else "" for line in lines[start + 1:start + 7]]


def test_worst_and_typical_figures(tmp_path):
    text = dt.table(write_run(tmp_path, full_rows()), "the test run")
    assert "from the test run" in text.splitlines()[0]
    assert cells(text, "SNDR, full-scale sine near fs/2")[:3] == ["48.80", "49.60", ""]
    assert cells(text, "stage-1 settling to 1.6 mV, worst step")[:3] == ["", "25.0", "29.0"]
    assert cells(text, "INL, largest magnitude")[:3] == ["", "0.100", "0.200"]
    assert cells(text, "stage-1 closed-loop gain error, 20 mismatch samples")[:3] == ["-0.090", "0.020", "0.150"]
    assert cells(text, "stage-1 high threshold error, mean +- 3 sigma of 20 samples")[:3] == ["-24.0", "5.0", "34.0"]
    assert cells(text, "OTA output common mode 2 us after power-up, worst variant")[:3] == ["", "7.3", "11.6"]
    assert cells(text, "supply power, VDDA and VDDD")[5] == "power (tt)"
    assert cells(text, "code error on the 32-step ramp")[:3] == ["", "0", "1"]


@pytest.mark.parametrize("order", [[0.2, 0.9], [0.9, 0.2]])
def test_worst_is_found_in_either_order(tmp_path, order):
    rows = full_rows(model_agreement=[0.1, order[0], order[1], 0.3])
    text = dt.table(write_run(tmp_path, rows), "run")
    assert cells(text, "model against transistors, stage-1 residue at five inputs")[2] == "0.90"


def test_a_missing_row_fails(tmp_path):
    rows = [row for row in full_rows() if row[0] != "aperture_skew"]
    with pytest.raises(dt.TableError, match="aperture_skew"):
        dt.table(write_run(tmp_path, rows), "run")


def test_a_garbled_value_fails(tmp_path):
    rows = full_rows()
    rows[3] = (rows[3][0], rows[3][1], "n/a")
    with pytest.raises(dt.TableError, match="unreadable"):
        dt.table(write_run(tmp_path, rows), "run")


def test_an_unknown_corner_fails(tmp_path):
    rows = full_rows() + [("sndr", "nokit_corner", 40.0)]
    with pytest.raises(dt.TableError, match="no corner"):
        dt.table(write_run(tmp_path, rows), "run")


def test_a_model_run_without_inl_fails(tmp_path):
    with pytest.raises(dt.TableError, match="inl_max_lsb"):
        dt.table(write_run(tmp_path, full_rows(), inl=("0.1", "0.2", "", "0.1")), "run")


def test_no_run_folder_fails(tmp_path):
    with pytest.raises(dt.TableError, match="cannot read"):
        dt.table(tmp_path / "absent", "run")
