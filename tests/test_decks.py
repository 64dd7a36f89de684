import re

import pytest

from wrasa import convert, decision, pdtrim
from wrasa.spice import ROOT


def ports():
    """Port counts of the project's own cells, from their netlists."""
    found = {}
    for path in (ROOT / "netlist").glob("*.sp"):
        text = re.sub(r"\n\+", " ", path.read_text())
        for match in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)(.*)$", text):
            found[match[1].lower()] = len(match[2].split())
    return found


def instances(text, known):
    """Every instance of a known cell: its name, the cell and how many nodes it connects."""
    text = re.sub(r"\n\+", " ", text)
    found = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x") or line.lstrip().startswith("*"):
            continue
        words = [word for word in words if "=" not in word]
        if words[-1].lower() in known:
            found.append((words[0], words[-1].lower(), len(words) - 2))
    return found


def generated_decks(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* leaf cells\n")
    yield "convert", convert.deck(convert.plan_frames(40.0), 1.2, "header.spice", cells, 80e-9)
    for stage in decision.STAGES:
        yield f"decision {stage}", decision.deck(stage, "header.spice", cells, 1.2)
        yield f"decision {stage} full", decision.deck(stage, "header.spice", cells, 1.2, full=True)
    yield "pdtrim", pdtrim.deck("header.spice", cells, pdtrim.stage3_wiring())


def test_known_cells_are_found():
    known = ports()
    assert known["wrasa_pd"] == 16 and known["wrasa_mux"] == 8 and known["wrasa_strobe"] == 9
    assert known["wrasa_stage1"] == 17 and known["wrasa_stage6"] == 14


@pytest.mark.parametrize("path", sorted((ROOT / "bench").glob("*.sp")) + sorted((ROOT / "netlist").glob("*.sp")),
                         ids=lambda path: path.name)
def test_every_instance_of_a_plain_deck_or_netlist_matches_its_cell(path):
    known = ports()
    for name, cell, count in instances(path.read_text(), known):
        assert count == known[cell], f"{path.name}: {name} connects {count} nodes, {cell} has {known[cell]} ports"


def test_every_instance_of_a_generated_deck_matches_its_cell(tmp_path):
    known = ports()
    seen = set()
    for deck_name, text in generated_decks(tmp_path):
        for name, cell, count in instances(text, known):
            assert count == known[cell], f"{deck_name}: {name} connects {count} nodes, {cell} has {known[cell]} ports"
            seen.add(cell)
    assert {"wrasa_tdc", "wrasa_stage1", "wrasa_stage3", "wrasa_stage6", "wrasa_strobe", "wrasa_pd", "wrasa_mux",
            "wrasa_flag", "wrasa_front"} <= seen
