"""tests/GATES.md names, for every gate, the tests at its edges: each test it names must exist (a file under
tests/ holding `def <name>(`), and the document must name some; a renamed or removed test fails here."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parents[1]
NAMED = re.compile(r"\b((?:unit|sim|tools)/test_\w+\.py)::(test_\w+)")


def named_tests(text: str) -> list[tuple[str, str]]:
    return sorted(set(NAMED.findall(text)))


def missing(text: str, root: Path = TESTS) -> list[str]:
    """Each `file::test` the text names that is not a test function in that file."""
    out = []
    for file, name in named_tests(text):
        path = root / file
        if not path.is_file() or not re.search(rf"^def {name}\(", path.read_text(), re.M):
            out.append(f"{file}::{name}")
    return out


def test_every_test_the_gates_document_names_exists():
    text = (TESTS / "GATES.md").read_text()
    assert len(named_tests(text)) >= 100
    assert missing(text) == []


@pytest.mark.parametrize("garble", ["a renamed test", "a removed file"])
def test_a_name_that_is_not_a_test_is_found(garble):
    text = (TESTS / "GATES.md").read_text()
    file, name = named_tests(text)[0]
    bad = text.replace(f"{file}::{name}", f"{file}::{name}_gone" if garble == "a renamed test"
                       else f"unit/test_no_such_file.py::{name}")
    assert len(missing(bad)) == 1
