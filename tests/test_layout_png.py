import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def run(*args):
    return subprocess.run([PYTHON, "-m", "siacor.layout_png", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def write_box_gds(path):
    script = ("import klayout.db as db, sys\n"
              "layout = db.Layout(); layout.dbu = 0.001\n"
              "top = layout.create_cell('box')\n"
              "top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 4000, 2000))\n"
              "layout.write(sys.argv[1])\n")
    subprocess.run([PYTHON, "-c", script, str(path)], check=True)


def test_a_drawn_cell_renders(tmp_path):
    gds = tmp_path / "box.gds"
    write_box_gds(gds)
    out = tmp_path / "box.png"
    result = run(gds, out, "--size", 200, 100)
    assert result.returncode == 0, result.stderr
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(data[16:20], "big") == 200
    assert int.from_bytes(data[20:24], "big") == 100


def test_a_missing_gds_fails(tmp_path):
    out = tmp_path / "none.png"
    result = run(tmp_path / "none.gds", out)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert not out.exists()


def test_a_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout\n" * 10)
    out = tmp_path / "garbled.png"
    result = run(gds, out)
    assert result.returncode == 1
    assert "GDS" in result.stderr
    assert not out.exists()
