# --------------------------------------------------------------------------------------------------
# test_readme.py: the README's targets and array spec against the project
# --------------------------------------------------------------------------------------------------

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPOTMATCH = ROOT / "target" / "release" / "spotmatch"
SPEC_CASE = ROOT / "tests" / "cases" / "specs" / "pair3.toml"


# Up to the next heading of the same depth or above
def readme_section(heading, title):
    depth = len(heading) - len(heading.lstrip("#"))
    text = (ROOT / "README.md").read_text()
    found = re.search(rf"^{heading}\n(.*?)^#{{2,{depth}}} ", text, re.M | re.S)
    assert found, f"the README has no section {title}"
    return found.group(1)


def use_section():
    return readme_section(r"## \d+\. Use", "Use")


def targets():
    return set(re.findall(r"^([a-z][\w-]*):", (ROOT / "Makefile").read_text(), re.M))


# In backquotes or on an indented command line, never a word of the prose; VARIABLE=VALUE may follow
def named(section):
    quoted = re.findall(r"`make(?: ([a-z][\w-]*))?(?: [A-Z]+=\S+)*`", section)
    typed = re.findall(r"^    make(?: ([a-z][\w-]*))?\s", section, re.M)
    return quoted + typed


def test_the_use_section_begins_with_make_and_make_test():
    commands = re.findall(r"^    (make(?: \S+)?)\s+#", use_section(), re.M)
    assert commands[:2] == ["make", "make test"]


def test_every_make_target_in_the_use_section_is_in_the_makefile():
    wanted = {target for target in named(use_section()) if target}
    assert len(wanted) >= 10
    assert not wanted - targets(), sorted(wanted - targets())


@pytest.mark.parametrize("section, missing", [("    make tset  # typo\n", {"tset"}),
                                              ("| `make nothing` | none |\n", {"nothing"}),
                                              ("| `make arary SPEC=FILE` | typo |\n", {"arary"}),
                                              ("packages for make and patch\n", set())])
def test_a_target_the_makefile_lacks_is_found(section, missing):
    assert {target for target in named(section) if target} - targets() == missing


# -- The array spec --------------------------------------------------------------------------------

def spec_section():
    return readme_section(r"### 2\.1 The array spec", "2.1, The array spec")


def readme_spec():
    blocks = re.findall(r"^```toml\n(.*?)^```$", spec_section(), re.M | re.S)
    assert len(blocks) == 1, f"{len(blocks)} toml blocks in section 2.1"
    return blocks[0]


# key -> default, from the table's rows
def key_table():
    rows = re.findall(r"^\| `([\w.]+)` \| [^|]+ \| [^|]+ \| ([^|]+) \|", spec_section(), re.M)
    assert rows, "section 2.1 has no key table"
    return {key: default.strip() for key, default in rows}


def run_spotmatch(*args, cwd):
    assert SPOTMATCH.is_file(), f"{SPOTMATCH}: not built"
    return subprocess.run([str(SPOTMATCH), *args], cwd=cwd, capture_output=True, text=True, timeout=120)


def test_the_readme_spec_is_the_signed_off_case():
    assert readme_spec() == SPEC_CASE.read_text()


def test_the_readme_spec_builds(tmp_path):
    (tmp_path / "pair3.toml").write_text(readme_spec())
    run = run_spotmatch("build", "pair3.toml", "-o", "out", cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    for view in ("pair3.spice", "pair3.gds", "pair3.lef", "pair3.report.md"):
        assert (tmp_path / "out" / view).is_file(), view


def test_the_table_names_every_key_of_the_spec_and_no_other():
    spec = tomllib.loads(readme_spec())
    used = set(spec) | {"nets.DEVICE"}
    assert set(key_table()) == used


# Each key the table calls required, dropped from the spec, is refused by that key's name
@pytest.mark.parametrize("key", ["name", "device", "unit", "devices", "counts", "stack", "dummy", "guard",
                                 "bulk", "outer", "nets"])
def test_a_required_key_dropped_is_refused_by_name(tmp_path, key):
    table = key_table()
    assert table[key] == "required" or (key == "outer" and table[key] == "none")
    lines = readme_spec().splitlines(keepends=True)
    if key == "nets":
        kept = [line for line in lines if not line.startswith(("[nets]", "MA =", "MB ="))]
    else:
        kept = [line for line in lines if not line.startswith(f"{key} =")]
    assert len(kept) < len(lines), key
    (tmp_path / "spec.toml").write_text("".join(kept))
    run = run_spotmatch("place", "spec.toml", cwd=tmp_path)
    assert run.returncode == 1
    assert re.search(rf"^spotmatch: spec\.toml:\d+: missing keys? .*'{key}'", run.stderr, re.M), run.stderr


def test_a_terminal_dropped_is_refused_by_name(tmp_path):
    text = readme_spec().replace('MB = { d = "db", g = "gb", s = "tail" }', 'MB = { d = "db", s = "tail" }')
    (tmp_path / "spec.toml").write_text(text)
    run = run_spotmatch("place", "spec.toml", cwd=tmp_path)
    assert run.returncode == 1
    assert "missing key 'g' in [nets] MB" in run.stderr, run.stderr


# -- What make keeps -------------------------------------------------------------------------------

# Recipe lines of each target
def recipes():
    found, target = {}, None
    for line in (ROOT / "Makefile").read_text().splitlines():
        head = re.match(r"^([a-z][\w-]*):", line)
        if head:
            target = head.group(1)
            found[target] = []
        elif line.startswith("\t") and target:
            found[target].append(line.strip())
    return found


def removed_by_make(found):
    return {target: [line for line in lines if line.startswith("rm ")]
            for target, lines in found.items() if target != "clean"}


def test_make_empties_only_what_it_builds():
    removals = removed_by_make(recipes())
    assert removals["arrays"] == ["rm -rf build/arrays"]
    assert removals["netlist"] == ["rm -rf build/netlist"]
    assert removals["array"] == ["rm -rf $(OWN)"]
    assert removals["top"] == ["rm -f build/gds/vref.gds"]
    others = {t: lines for t, lines in removals.items() if lines and t not in ("arrays", "netlist", "array", "top")}
    assert not others, others


def test_a_removal_of_build_own_is_found():
    found = {"arrays": ["rm -rf build/arrays", "rm -rf build/own"], "clean": ["rm -rf build target"]}
    assert removed_by_make(found) == {"arrays": ["rm -rf build/arrays", "rm -rf build/own"]}


def test_the_verdicts_come_in_the_order_the_readme_gives():
    prerequisites = re.search(r"^test: (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    order = [prerequisites.index(t) for t in ("test-array", "signoff-arrays", "signoff-vref", "pending")]
    assert order == sorted(order), prerequisites
    said = re.findall(r"`SIGNOFF \w+ ([\w-]+)`", use_section())
    assert said[:3] == ["array-pair3", "arrays", "vref"], said
