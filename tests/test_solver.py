# ------------------------------------------------------------------------------
# test_solver.py : sparse solver of every bench deck
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from vireo_sizer import cli

RECEIVER = Path("specs/receiver.toml")

ANALYSES      = ("tran", "ac", "noise", "op", "dc")
KLU_CARD      = re.compile(r"^\.options?\b.*\bklu\b", re.IGNORECASE)
STEPPING_CARD = re.compile(r"^\.options?\b.*\bgminsteps\s*=\s*0\b", re.IGNORECASE)
KEEP_CARD     = re.compile(r"^\.options?\b.*\bkeepopinfo\b", re.IGNORECASE)

# AC and DC decks measured against the default solver with wire resistance
# (Wire resistance in the opamp extraction, Section 5). ngspice 45 refuses
# .noise under KLU, and the supply deck's pd-high point went wrong under it.
KLU_DECKS    = {"loop", "openloop"}
DEFAULT_ONLY = {"noise", "supply"}


def control_block(deck):
    lines = deck.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("deck has no single .control block")
    return lines[:starts[0]] + lines[ends[0] + 1:], lines[starts[0] + 1:ends[0]]


def analyses(deck):
    _, control = control_block(deck)
    found = {line.split()[0].lower() for line in control if line.split()}
    return found & set(ANALYSES)


def carries(deck, card):
    circuit, _ = control_block(deck)
    return any(card.match(line.strip()) for line in circuit)


def uses_klu(deck):
    return carries(deck, KLU_CARD)


def steps_sources(deck):
    return carries(deck, STEPPING_CARD)


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_klu_card_is_read_in_either_spelling():
    assert uses_klu("t\n.options KLU\n.control\ntran 1n 10n\n.endc\n")
    assert uses_klu("t\n.option reltol=1e-4 klu\n.control\nop\n.endc\n")


def test_klu_in_a_comment_or_the_control_block_does_not_count():
    assert not uses_klu("t\n* .option klu\n.control\ntran 1n 10n\n.endc\n")
    assert not uses_klu("t\n.control\noption klu\ntran 1n 10n\n.endc\n")
    assert not uses_klu("t\n.option kluge=1\n.control\nop\n.endc\n")


def test_analyses_of_a_deck():
    deck = "t\n.control\nop\nac lin 1 1meg 1meg\nnoise v(o) vin lin 3 1 2\n.endc\n"
    assert analyses(deck) == {"op", "ac", "noise"}


@pytest.mark.parametrize("deck", ["t\nr1 a 0 1\n.end\n", "t\n.endc\n.control\nop\n",
                                  "t\n.control\nop\n.endc\n.control\nop\n.endc\n"])
def test_a_deck_without_one_control_block_is_refused(deck):
    with pytest.raises(ValueError, match="control"):
        analyses(deck)


# ------------------------------------------------------------------------------
# Rendered benches
# ------------------------------------------------------------------------------

@pytest.fixture
def decks(network_build):
    assert cli.main(["render"]) == 0
    assert cli.main(["benches", str(RECEIVER)]) == 0
    found = {path.stem: path.read_text() for path in sorted((network_build / "bench").glob("*.sp"))}
    assert len(found) >= 8
    return found


# The pdlogic deck's short transient took about 37 Newton iterations a time
# point under KLU on the faulted cell and passed signoff's time-out.
TRANSIENT_DEFAULT = {"pdlogic"}


def test_every_transient_deck_carries_klu(decks):
    transient = [name for name, deck in decks.items() if "tran" in analyses(deck)]
    assert {"wakeup", "pdentry", "cmstep", "pdlogic"} <= set(transient)
    for name in transient:
        assert uses_klu(decks[name]) is (name not in TRANSIENT_DEFAULT), name


def test_noise_and_supply_keep_the_default_solver(decks):
    assert "noise" in analyses(decks["noise"])
    for name in DEFAULT_ONLY:
        assert not uses_klu(decks[name]), name


def test_ac_and_dc_decks_follow_the_measured_table(decks):
    for name, deck in decks.items():
        if "tran" in analyses(deck):
            continue
        assert uses_klu(deck) is (name in KLU_DECKS), name


def test_every_deck_that_picks_a_code_keeps_the_ac_operating_point(decks):
    # the trim code reads R1's replica from the operating point kept by the
    # one-point AC run, so a deck without keepopinfo would read another plot
    picking = [name for name, deck in decks.items() if "trim code of this corner" in deck]
    assert {"openloop", "loop", "noise", "supply", "wakeup", "cmstep", "pdentry"} <= set(picking)
    for name in picking:
        deck = decks[name]
        _, control = control_block(deck)
        assert carries(deck, KEEP_CARD), name
        assert control.index("setplot previous") < next(k for k, line in enumerate(control) if "trim_r1 =" in line), name


def test_source_stepping_card_is_read():
    assert steps_sources("t\n.option gminsteps=0\n.control\nop\n.endc\n")
    assert steps_sources("t\n.options klu GMINSTEPS = 0\n.control\nop\n.endc\n")
    assert not steps_sources("t\n.option gminsteps=10\n.control\nop\n.endc\n")
    assert not steps_sources("t\n* .option gminsteps=0\n.control\nop\n.endc\n")


def test_ac_and_dc_decks_step_sources_and_transient_decks_do_not(decks):
    # source stepping failed on the wakeup deck's pd-low point at the cold
    # corners, while gmin stepping overflowed in the AC and DC decks
    for name, deck in decks.items():
        if name == "trim":
            continue
        assert steps_sources(deck) is ("tran" not in analyses(deck)), name
