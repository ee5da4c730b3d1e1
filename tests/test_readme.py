# --------------------------------------------------------------------------------------------------
# test_readme.py: the README's make targets against the Makefile
# --------------------------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def use_section():
    text = (ROOT / "README.md").read_text()
    found = re.search(r"^## \d+\. Use\n(.*?)^## ", text, re.M | re.S)
    assert found, "the README has no Use section"
    return found.group(1)


def targets():
    return set(re.findall(r"^([a-z][\w-]*):", (ROOT / "Makefile").read_text(), re.M))


# In backquotes or on an indented command line, never a word of the prose
def named(section):
    quoted = re.findall(r"`make(?: ([a-z][\w-]*))?`", section)
    typed = re.findall(r"^    make(?: ([a-z][\w-]*))?\s", section, re.M)
    return quoted + typed


def test_the_use_section_begins_with_make_and_make_test():
    commands = re.findall(r"^    (make(?: \S+)?)\s+#", use_section(), re.M)
    assert commands == ["make", "make test"]


def test_every_make_target_in_the_use_section_is_in_the_makefile():
    wanted = {target for target in named(use_section()) if target}
    assert len(wanted) >= 10
    assert not wanted - targets(), sorted(wanted - targets())


@pytest.mark.parametrize("section, missing", [("    make tset  # typo\n", {"tset"}),
                                              ("| `make nothing` | none |\n", {"nothing"}),
                                              ("packages for make and patch\n", set())])
def test_a_target_the_makefile_lacks_is_found(section, missing):
    assert {target for target in named(section) if target} - targets() == missing
