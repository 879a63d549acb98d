"""Every build file that a sign-off configuration reads is made by `make all`."""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
TRACE = re.compile(r"update target '([^']+)'")


def read_config(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise AssertionError(f"{path} is not valid TOML: {error}") from None


def values_of(node, key):
    """Every value of key at any depth of a parsed TOML document."""
    if isinstance(node, dict):
        for name, value in node.items():
            if name == key:
                yield value
            yield from values_of(value, key)
    elif isinstance(node, list):
        for item in node:
            yield from values_of(item, key)


def deck_inputs(deck, root, seen=None):
    """Files under root/build that a deck reads, following its .include lines."""
    seen = set() if seen is None else seen
    if deck in seen:
        return set()
    seen.add(deck)
    if not deck.is_file():
        raise AssertionError(f"{deck.relative_to(root)} is named but does not exist")
    found = set()
    for name in INCLUDE.findall(deck.read_text()):
        name = name.strip("'\"")
        if name.startswith("$"):
            continue
        path = (deck.parent / name).resolve()
        if path.is_relative_to(root / "build"):
            found.add(path.relative_to(root).as_posix())
        elif path.is_relative_to(root):
            found |= deck_inputs(path, root, seen)
    return found


def config_inputs(root):
    """{build file: configuration that names it} over signoff/*.toml."""
    configs = sorted((root / "signoff").glob("*.toml"))
    if not configs:
        raise AssertionError(f"no configuration in {root / 'signoff'}")
    needed = {}
    for config in configs:
        document = read_config(config)
        files = set()
        for layout in values_of(document, "layout"):
            if not isinstance(layout, str):
                raise AssertionError(f"{config.name}: layout is not a path: {layout!r}")
            files.add(Path(layout).as_posix())
        for deck in values_of(document, "deck"):
            if not isinstance(deck, str):
                raise AssertionError(f"{config.name}: deck is not a path: {deck!r}")
            files |= deck_inputs((root / deck).resolve(), root)
        for name in files:
            if name.startswith("build/"):
                needed.setdefault(name, config.name)
    return needed


def made_by_all(root):
    """Targets that `make all` would update in a tree without build/, from a dry run."""
    run = subprocess.run(["make", "--no-print-directory", "-n", "-B", "--trace", "all"], cwd=root,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, f"make -n all failed:\n{run.stdout[-1500:]}{run.stderr[-1500:]}"
    targets = set(TRACE.findall(run.stdout + run.stderr))
    assert "all" in targets, f"make -n --trace all printed no target lines:\n{run.stdout[-1500:]}"
    return targets


def test_all_makes_what_signoff_reads():
    needed = config_inputs(ROOT)
    assert needed, "no configuration names a build file"
    made = made_by_all(ROOT)
    missing = [f"{name} (read by {config})" for name, config in sorted(needed.items()) if name not in made]
    assert not missing, "make all does not build: " + ", ".join(missing)


def test_included_build_file_is_found(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "circuits" / "top.sp").write_text(".include ../build/netlist/top.sp\n")
    (tmp_path / "benches" / "run.sp").write_text(
        "* run\n.include ../circuits/top.sp\n.include $PDK_ROOT/cells.spice\n")
    (tmp_path / "signoff" / "top.toml").write_text(
        '[[cell]]\nname = "top"\nlayout = "build/layout/top.gds"\n\n[[bench]]\nname = "run"\ndeck = "benches/run.sp"\n')
    assert config_inputs(tmp_path) == {"build/netlist/top.sp": "top.toml", "build/layout/top.gds": "top.toml"}


@pytest.mark.parametrize("text, message", [
    ('[[bench]]\nname = "run"\ndeck = "benches/absent.sp"\n', "does not exist"),
    ('[[bench]\nname = "run"\n', "not valid TOML"),
    ('[[cell]]\nlayout = 3\n', "not a path"),
])
def test_bad_configuration_fails(tmp_path, text, message):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "top.toml").write_text(text)
    with pytest.raises(AssertionError, match=message):
        config_inputs(tmp_path)


def test_no_configuration_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    with pytest.raises(AssertionError, match="no configuration"):
        config_inputs(tmp_path)
