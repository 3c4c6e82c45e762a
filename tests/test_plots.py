import pytest

from siacor import plots
from test_ramp import VDDD, build_run


def test_ramp_plot_is_written(tmp_path):
    build_run().write(tmp_path)
    out = tmp_path / "ramp.png"
    assert plots.main(["--ramp", str(tmp_path), "--vddd", str(VDDD), "--label", "test", "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_ramp_plot_of_missing_run_fails(tmp_path, capsys):
    out = tmp_path / "ramp.png"
    assert plots.main(["--ramp", str(tmp_path), "--vddd", str(VDDD), "--label", "test", "--out", str(out)]) == 1
    assert not out.exists()
    assert "missing" in capsys.readouterr().err
