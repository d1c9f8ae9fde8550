import re
from pathlib import Path

import pytest

from layout import template

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = template.load()
SCHEMATICS = {path.stem: path.read_text() for path in sorted((ROOT / "cells").glob("*/*.spice"))}
TAILS = [(cell, line) for cell, text in SCHEMATICS.items() for line in re.findall(r"^XQ(?:T|REF)\w* .*$", text, re.MULTILINE)]
DEGENERATIONS = [(cell, line) for cell, text in SCHEMATICS.items() for line in re.findall(r"^XR(?:T|REFDEG)\w* .*$", text, re.MULTILINE)]


def parameters(line):
    return dict(re.findall(r"(\w+)=([\w.]+)", line))


def test_tail_sources_found():
    assert TAILS and len(DEGENERATIONS) == len(TAILS)


@pytest.mark.parametrize("cell, line", TAILS, ids=[cell for cell, _ in TAILS])
def test_tail_source_follows_template(cell, line):
    assert int(parameters(line)["Nx"]) == TEMPLATE.count("tail_source.nx")


@pytest.mark.parametrize("cell, line", DEGENERATIONS, ids=[cell for cell, _ in DEGENERATIONS])
def test_degeneration_follows_template(cell, line):
    values = parameters(line)
    assert values["w"] == f"{TEMPLATE.nm('tail_source.degeneration_w') / 1000:g}u"
    assert values["l"] == f"{TEMPLATE.nm('tail_source.degeneration_l') / 1000:g}u"
