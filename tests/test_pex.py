"""siacor.pex: the merge of Magic's transistor fingers into the netlist that the benches simulate."""

import subprocess
import sys
from pathlib import Path

import pytest

from siacor import pex

ROOT = Path(__file__).resolve().parents[1]

SCHEMATIC = """* schematic
.subckt cell a b g vdd vss
XM1 a g b vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=2
.ends
"""


def magic(body, ports="vss a g b vdd"):
    return f"* NGSPICE file created from cell_flat.ext\n\n.subckt cell_flat {ports}\n{body}.ends\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(f.split("=") for f in fields[6:])


def build(tmp_path, body, ports="vss a g b vdd", schematic=SCHEMATIC):
    (tmp_path / "m.spice").write_text(magic(body, ports))
    (tmp_path / "s.spice").write_text(schematic)
    return pex.build(tmp_path / "m.spice", tmp_path / "s.spice")


def test_fingers_facing_both_ways_merge_with_their_areas_on_their_nets(tmp_path):
    # two fingers of one device, the second drawn with drain and source swapped;
    # net a gets 1 + 3 um2 of junction, net b 2 + 4
    body = ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=2 l=0.5\n"
            "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=4 pd=40 as=3 ps=30 w=2 l=0.5\n")
    text, fingers, merged = build(tmp_path, body)
    assert (fingers, merged) == (2, 1)
    (dev,) = devices(text)
    assert dev[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    p = params(dev)
    assert p["m"] == "2" and p["w"] == "2" and p["l"] == "0.5"
    # per finger: the net's total divided by m
    assert float(p["ad"]) == pytest.approx(2.0) and float(p["as"]) == pytest.approx(3.0)
    assert float(p["pd"]) == pytest.approx(20.0) and float(p["ps"]) == pytest.approx(30.0)


def test_series_fingers_and_other_lengths_stay_apart(tmp_path):
    body = ("X0 a g n1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5\n"
            "X1 n1 g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5\n"
            "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1\n"
            "X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5\n"
            "X4 a b b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5\n")
    text, fingers, merged = build(tmp_path, body)
    assert (fingers, merged) == (5, 5)
    assert all(params(dev)["m"] == "1" for dev in devices(text))


def test_a_shorted_dummy_and_zero_capacitors_are_dropped(tmp_path):
    body = ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5\n"
            "X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5\n"
            "C0 a b 0\n"
            "C1 a vss 1.5f $ **FLOATING\n")
    text, fingers, merged = build(tmp_path, body)
    assert (fingers, merged) == (2, 1)
    caps = [line for line in text.splitlines() if line.startswith("C")]
    assert caps == ["C1 a vss 1.5f"]


def test_ports_take_the_schematics_order_and_name(tmp_path):
    text, _, _ = build(tmp_path, "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5\n")
    assert ".subckt cell a b g vdd vss" in text.splitlines()
    assert text.rstrip().endswith(".ends cell")


def test_continuation_lines_are_joined(tmp_path):
    body = ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1\n+ as=1 ps=1 w=2 l=0.5\n")
    text, fingers, merged = build(tmp_path, body)
    assert (fingers, merged) == (1, 1)
    assert params(devices(text)[0])["as"] == "1"


def test_a_missing_port_fails(tmp_path):
    with pytest.raises(pex.NetlistError, match="ports"):
        build(tmp_path, "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5\n",
              ports="vss a g b")


def test_garbled_lines_fail(tmp_path):
    with pytest.raises(pex.NetlistError, match="without as"):
        build(tmp_path, "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 ps=1 w=2 l=0.5\n")
    with pytest.raises(pex.NetlistError, match="not a number"):
        build(tmp_path, "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=x pd=1 as=1 ps=1 w=2 l=0.5\n")
    with pytest.raises(pex.NetlistError, match="capacitor"):
        build(tmp_path, "C0 a b\n")
    with pytest.raises(pex.NetlistError, match="not a device"):
        build(tmp_path, "V0 a b 1\n")


def test_a_missing_file_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "out.spice"
    (tmp_path / "s.spice").write_text(SCHEMATIC)
    result = subprocess.run([sys.executable, "-m", "siacor.pex", str(tmp_path / "none.spice"),
                             str(tmp_path / "s.spice"), str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no file" in result.stderr
    assert not out.exists()


def test_a_netlist_without_subckt_fails(tmp_path):
    (tmp_path / "m.spice").write_text("* nothing\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=1\n")
    (tmp_path / "s.spice").write_text(SCHEMATIC)
    with pytest.raises(pex.NetlistError, match="no .subckt"):
        pex.build(tmp_path / "m.spice", tmp_path / "s.spice")


def test_hierarchical_names_take_the_flattened_schematics_form(tmp_path):
    body = ("X0 a xota.cmc b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5\n"
            "C0 xota.cmc xsw/n1 0.25f\n")
    text, _, _ = build(tmp_path, body)
    assert "X0 a xota_cmc b vss" in text
    assert "C0 xota_cmc xsw_n1 0.25f" in text


def test_a_rename_that_joins_two_nets_fails(tmp_path):
    body = ("C0 xota.cmc a 1f\n"
            "C1 xota_cmc b 1f\n")
    with pytest.raises(pex.NetlistError, match="would join"):
        build(tmp_path, body)
