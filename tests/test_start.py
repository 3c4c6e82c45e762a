import pytest

from siacor import model_blocks as blocks

RC_DECK = """rc with a node inside a subcircuit

v1 in 0 dc 1
r1 in out 1k
c1 out 0 1p
xload out load
.subckt load a
r2 a b 1k
c2 b 0 1p
.ends
{ic}

.control
save out {saves}
tran 1n 10n
{check}.endc
.end
"""


def rc_deck(starts):
    saves = " ".join(node for node, _ in starts)
    return RC_DECK.format(ic=blocks.ic_line(starts), saves=saves, check=blocks.start_check(starts))


def test_initial_conditions_are_read_back(tmp_path):
    figures = blocks.run_decks(tmp_path, {"rc": rc_deck([("out", 0.3), ("xload.b", 0.2)])})["rc"]
    assert figures == {"ic_out_v": pytest.approx(0.3), "ic_xload_b_v": pytest.approx(0.2)}


def test_initial_condition_on_a_missing_node_fails_the_run(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.run_decks(tmp_path, {"rc": rc_deck([("out", 0.3), ("xload.c", 0.2)])})
    assert "error: no node xload.c to start from" in (tmp_path / "rc.log").read_text()


def test_initial_condition_that_did_not_hold_fails_the_run(tmp_path):
    # the deck's own .ic sets 0.3 V while the check expects 0.5 V, as when ngspice drops it
    text = rc_deck([("out", 0.3), ("xload.b", 0.2)]).replace("values 0.3 0.2", "values 0.5 0.2")
    with pytest.raises(blocks.SimulationError, match="out starts at 0.3 V, not at its initial condition"):
        blocks.run_decks(tmp_path, {"rc": text})
