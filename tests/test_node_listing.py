# Node listing of a channel deck, on the real libngspice

import pytest

from gamma.bench import NODE_LISTING, _list_nodes
from gamma.session import SimulationError

RC_DECK = """rc listing test
V1 in 0 dc 1
R1 in out 1k
C1 out 0 1u
.end
"""


def test_every_circuit_node_is_listed(tmp_path):
    deck = tmp_path / "rc.cir"
    deck.write_text(RC_DECK)
    print(f"listing by {NODE_LISTING[0]!r}")
    assert sorted(_list_nodes(str(deck))) == ["in", "out"]


def test_a_deck_without_circuit_nodes_fails(tmp_path):
    deck = tmp_path / "grounded.cir"
    deck.write_text("grounded resistor\nR1 0 0 1k\n.end\n")
    with pytest.raises(SimulationError, match="listed a circuit node"):
        _list_nodes(str(deck))
