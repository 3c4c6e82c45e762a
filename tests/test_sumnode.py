"""siacor.sumnode: the summing-node figures of stage 1 from small extractions with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

from siacor import sumnode

ROOT = Path(__file__).resolve().parents[1]
BALANCED = ROOT / "tests/cases/sumnode/balanced.spice"

# four kit units of 10 um x 10 um: 2 fF/um2 of area and 0.19 fF/um of perimeter
UNIT = 4 * (2.0 * 100 + 0.19 * 40) * 1e-15
VSS = 10e-15
GATE = sumnode.DEVICES["nfet"][0] * 6 * 0.18 * 4


def netlist(tmp_path, *extra, replace=None):
    text = BALANCED.read_text()
    if replace:
        text = text.replace(*replace)
    text = text.replace(".ends", "\n".join(extra + (".ends",)))
    path = tmp_path / "stage1.spice"
    path.write_text(text)
    return path


def figures(tmp_path, *extra, **options):
    results, _, _ = sumnode.figures(netlist(tmp_path, *extra, **options))
    return results


def gain_error(tmp_path, *extra):
    return figures(tmp_path, *extra)["wiring_gain_error_pct"]


def test_balanced_core_has_no_wiring_error(tmp_path):
    results = figures(tmp_path)
    assert results["wiring_gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert results["sum_to_vss_mismatch_ff"] == 0
    assert results["input_to_sum_ff"] == 0
    assert results["untied_substrate_nodes"] == 0
    assert results["feedback_factor"] == pytest.approx(UNIT / (2 * UNIT + VSS + GATE), rel=1e-9)


def test_sump_to_opposite_output_raises_the_gain(tmp_path):
    # one side alone gives half of x / Cf to first order
    x = 1e-15
    one = gain_error(tmp_path, "C9 sump resn 1f")
    assert one == pytest.approx(100 * x / (2 * UNIT), rel=0.01)
    assert gain_error(tmp_path, "C9 resp sumn 1f") == pytest.approx(one, rel=1e-6)

    # both sides keep the summing nodes still, so the gain is exactly 2 Cf / (Cf - x)
    both = gain_error(tmp_path, "C9 sump resn 1f", "C10 sumn resp 1f")
    assert both == pytest.approx(100 * x / (UNIT - x), rel=1e-6)


def test_own_output_and_feedback_plate_lower_the_gain(tmp_path):
    x = 2e-15
    assert gain_error(tmp_path, "C9 sump resp 2f") == pytest.approx(-100 * x / (2 * UNIT), rel=0.01)
    both = gain_error(tmp_path, "C9 sump fp_bot 2f", "C10 fn_bot sumn 2f")
    assert both == pytest.approx(-100 * x / (2 * (UNIT + x)), rel=1e-6)
    assert gain_error(tmp_path, "C9 sumn fn_bot 2f") == pytest.approx(both / 2, rel=0.01)


def test_couplings_of_one_pair_add(tmp_path):
    split = gain_error(tmp_path, "C9 sump sp_bot 1f", "C10 sp_bot sump 2f")
    assert split == pytest.approx(gain_error(tmp_path, "C9 sump sp_bot 3f"), rel=1e-9)
    assert split == pytest.approx(100 * 3e-15 / (4 * UNIT), rel=0.01)


def test_equal_and_unequal_cross_couplings(tmp_path):
    # Cf's plate of the other side moves against the output, so it adds gain
    x = 1.5e-15
    equal = gain_error(tmp_path, "C9 sump fn_bot 1.5f", "C10 sumn fp_bot 1.5f")
    assert equal == pytest.approx(100 * x / (2 * (UNIT - x)), rel=1e-6)
    unequal = gain_error(tmp_path, "C9 sump fn_bot 2.5f", "C10 sumn fp_bot 0.5f")
    assert unequal == pytest.approx(equal, rel=0.01)
    swapped = gain_error(tmp_path, "C9 sump fn_bot 0.5f", "C10 sumn fp_bot 2.5f")
    assert swapped == pytest.approx(unequal, rel=1e-3)


def test_sump_to_sumn_loads_the_feedback_factor_twice_and_leaves_the_gain(tmp_path):
    alone = figures(tmp_path)
    results = figures(tmp_path, "C9 sump sumn 1f", "C10 sumn sump 2f")
    assert results["wiring_gain_error_pct"] == pytest.approx(0, abs=1e-9)
    change = 1 / results["feedback_factor"] - 1 / alone["feedback_factor"]
    assert change == pytest.approx(2 * 3e-15 / UNIT, rel=1e-6)


@pytest.mark.parametrize("extra", [("C9 sump vss 2f",), ("C9 vss sumn 2f",),
                                   ("C9 vss sump 0.5f", "C10 sump vss 1.5f")])
def test_vss_mismatch_either_side(tmp_path, extra):
    assert figures(tmp_path, *extra)["sum_to_vss_mismatch_ff"] == pytest.approx(2.0, abs=1e-9)


def test_input_coupling_is_the_largest_of_four(tmp_path):
    results = figures(tmp_path, "C9 vinn sump 0.15f", "C10 sumn vinp 0.05f")
    assert results["input_to_sum_ff"] == pytest.approx(0.15, abs=1e-12)
    assert results["wiring_gain_error_pct"] == pytest.approx(0, abs=1e-6)


def test_untied_substrate_nodes_are_counted(tmp_path):
    results = figures(tmp_path, "C9 xcap/VSUBS vss 3f", "C10 untied_substrate_2 sp_bot 1f",
                      "C11 xsw/a_50_60# vss 1f")
    assert results["untied_substrate_nodes"] == 2


def test_leaf_port_names_are_the_core_nets(tmp_path):
    named = figures(tmp_path, "C9 sump resn 1f")
    renamed = figures(tmp_path, "C9 xota/inn xsw_outn 1f", replace=("xota/yn sump", "xota/yn xota/inn"))
    assert renamed == named


def test_unknown_net_near_a_summing_node_is_listed(tmp_path):
    _, rows, _ = sumnode.figures(netlist(tmp_path, "C9 sumn xota/a_10_20# 0.3f", "C10 sump xota/a_30_40# 0.05f"))
    listed = {second: capacitance for _, second, capacitance, _ in rows}
    assert listed["xota/a_10_20#"] == pytest.approx(0.3e-15)
    assert "xota/a_30_40#" not in listed


@pytest.mark.parametrize("extra, replace, message", [
    ((), (".subckt stage1", ".subckt cap_s1"), "no .subckt stage1"),
    (("C9 sump vss",), None, "not 'C a b value'"),
    (("C9 sump vss 1.5q",), None, "not a number"),
    ((), ("sumn", "sumx"), "no summing node sumn"),
    (("X99 sump sumn vss cap_s1",), None, "not flat"),
])
def test_unreadable_netlist_fails(tmp_path, capsys, extra, replace, message):
    assert sumnode.main([str(netlist(tmp_path, *extra, replace=replace))]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("error:") and message in err


def test_missing_file_fails_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "siacor.sumnode", str(tmp_path / "none.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("error: no file")
