# ------------------------------------------------------------------------------
# test_benches_driven.py : gates driven and starting guesses in every bench
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from vireo_sizer import cli

RECEIVER = Path("specs/receiver.toml")


def top_level_elements(deck):
    elements, depth = [], 0
    for line in deck.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head in (".subckt", ".control"):
            depth += 1
        elif head in (".ends", ".endc"):
            depth -= 1
        elif depth == 0 and not head.startswith("."):
            elements.append(words)
    return elements


def undriven_gates(deck):
    """Top-level nets that reach transistor gates and nothing else."""
    gates, driven = set(), set()
    for words in top_level_elements(deck):
        nodes = [word for word in words[1:] if "=" not in word]
        kind = words[0][0].lower()
        if kind == "x" and "fet" in nodes[-1]:
            drain, gate, source, body = nodes[:4]
            gates.add(gate)
            driven.update((drain, source, body))
        elif kind == "x":
            driven.update(nodes[:-1])
        elif kind in "egfh":
            driven.update(nodes[:2])
        else:
            driven.update(nodes[:2])
    return sorted(gates - driven - {"0"})


def test_a_gate_on_no_other_element_is_found():
    deck = "xsw s g top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\nvdd vdd 0 1.8\n"
    assert undriven_gates(deck) == ["g"]


def test_a_gate_driven_by_a_source_passes():
    deck = "xsw s g top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\nvg g 0 0\n"
    assert undriven_gates(deck) == []


def test_nets_inside_a_subcircuit_or_the_control_block_are_not_read():
    deck = (".subckt inner a b\nxm a g b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
            ".control\nlet g = 1\n.endc\n")
    assert undriven_gates(deck) == []


def test_every_gate_of_every_bench_is_driven(network_build):
    assert cli.main(["render"]) == 0
    assert cli.main(["benches", str(RECEIVER)]) == 0
    decks = sorted((network_build / "bench").glob("*.sp"))
    assert len(decks) >= 8
    for deck in decks:
        assert undriven_gates(deck.read_text()) == [], deck.name


def test_every_bench_guesses_the_miller_nodes_and_not_the_first_stage(network_build):
    assert cli.main(["render"]) == 0
    assert cli.main(["benches", str(RECEIVER)]) == 0
    for deck in sorted((network_build / "bench").glob("*.sp")):
        text = deck.read_text()
        instance = "xdut.xopamp" if deck.name == "trim.sp" else "xdut"
        guesses = " ".join(line for line in text.splitlines() if line.startswith(".nodeset"))
        for net in ("zp", "zn"):
            assert f"v({instance}.{net})=" in guesses, (deck.name, net)
        for net in ("o1p", "o1n"):
            assert f"v({instance}.{net})=" not in guesses, (deck.name, net)
