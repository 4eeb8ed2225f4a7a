import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = sorted([*ROOT.glob("benches/**/*.sp"), *ROOT.glob("benches/**/*.inc"), *ROOT.glob("spice/*.sp")])


def cards(text):
    """Netlist cards with their continuation lines joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def uncascoded_drains(text):
    """Follower drains of a deck that no cascode instance feeds, outside the ports of their subcircuit."""
    drains, fed, ports = [], set(), set()
    for card in cards(text):
        words = [word for word in card.split() if "=" not in word]
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = {word.lower() for word in words[2:]}
        elif keyword == ".ends":
            ports = set()
        elif keyword.startswith("x") and len(words) > 2:
            cell, nodes = words[-1].lower(), [word.lower() for word in words[1:-1]]
            if cell == "cascode":
                fed.add(nodes[1])
            elif cell == "follower":
                drains += [(nodes[0], ports)]
            elif cell == "vco_core":
                drains += [(nodes[-3], ports), (nodes[-2], ports)]
    return sorted(node for node, outer in drains if node not in fed and node not in outer)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: str(path.relative_to(ROOT)))
def test_every_follower_drain_has_its_cascode(deck):
    assert uncascoded_drains(deck.read_text()) == []


def test_a_follower_on_the_supply_is_found():
    text = "x1 vdda gate vring 0 follower\nxc vdda d vcasc bypass_b cascode\nx2 d gate2 vring2 0 follower\n"
    assert uncascoded_drains(text) == ["vdda"]


def test_core_drains_on_the_supply_are_found():
    text = ("xcore gp gn\n+ vrp vrn vdda 0 vdda dn hold vco_core\n"
            "xc vdda dn vcasc bypass_b cascode\n")
    assert uncascoded_drains(text) == ["vdda"]
