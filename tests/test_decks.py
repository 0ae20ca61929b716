"""Wiring of the decks that hold the whole macro."""

import re
from pathlib import Path

from vref import macro

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches").rglob("*.sp"))


def test_every_deck_gives_the_macro_all_its_ports():
    held = [deck for deck in DECKS if re.search(r"(?m)^XTOP ", deck.read_text())]
    assert len(held) > 10
    for deck in held:
        text = deck.read_text()
        assert re.findall(r"(?m)^XTOP .*$", text) == [f"XTOP {macro.TOP_PORTS} vref_top"], deck.name
        assert re.search(r"(?m)^Vpd pd_s 0 ", text), deck.name


def test_start_up_instances_have_the_power_down_ports():
    for deck in DECKS:
        for line in re.findall(r"(?m)^XSTART .*$", deck.read_text()):
            assert len(line.split()) == 10 and line.endswith(" vref_startup"), deck.name
