import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "make"
SIGNOFF = re.compile(r"\bsignoff\s+(?:sim|run)\s+(\S+\.toml)\b")
RULE = re.compile(r"^([A-Za-z0-9_.\-/]+)\s*:(?!=)")


class MakeCheckError(Exception):
    pass


def layouts(root, config, seen=()):
    """Layout files of every drawn cell that a configuration lists, its includes followed."""
    path = pathlib.Path(root) / config
    if config in seen:
        raise MakeCheckError(f"{config}: includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MakeCheckError(f"{config}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise MakeCheckError(f"{config}: {error}") from None
    found = [cell["layout"] for cell in data.get("cell", []) if "layout" in cell]
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        found += layouts(root, included, seen + (config,))
    return found


def targets(makefile):
    """Targets named in a makefile's rules and .PHONY, pattern rules and special targets left out."""
    names = []
    for line in pathlib.Path(makefile).read_text().replace("\\\n", " ").splitlines():
        if line.startswith(".PHONY:"):
            names += line.split(":", 1)[1].split()
            continue
        match = RULE.match(line)
        if match and not match[1].startswith(".") and "%" not in match[1]:
            names.append(match[1])
    return sorted(set(names))


def dry_run(root, target):
    result = subprocess.run(["make", "-n", "-C", str(root), target], capture_output=True, text=True)
    if result.returncode != 0:
        raise MakeCheckError(f"make -n {target}: exit {result.returncode}: {result.stderr.strip()}")
    return result.stdout.splitlines()


def unbuilt_layouts(root, target):
    """(config, layout) for every signoff command that make -n TARGET prints before a command that
    names the layout file of a drawn cell in that configuration."""
    found = []
    written = set()
    for line in dry_run(root, target):
        for config in SIGNOFF.findall(line):
            for layout in layouts(root, config):
                if layout not in written:
                    found.append((config, layout))
        written.update(word for word in line.split() if word.endswith(".gds"))
    return found


def test_known_answers():
    assert targets(CASES / "Makefile") == [
        "built", "garbled", "late", "layout", "looped", "missing", "nested", "plain", "unbuilt"]
    answers = {name: unbuilt_layouts(CASES, name) for name in ("built", "unbuilt", "late", "plain", "nested", "looped")}
    drawn = ("drawn.toml", "build/layout/cell.gds")
    assert answers == {
        "built": [],
        "unbuilt": [drawn],
        "late": [drawn],
        "plain": [],
        "nested": [("nested.toml", "build/layout/cell.gds")],
        "looped": [("nested.toml", "build/layout/cell.gds")],
    }


@pytest.mark.parametrize("target", ["missing", "garbled", "no_such_target"])
def test_what_cannot_be_read_fails(target):
    with pytest.raises(MakeCheckError):
        unbuilt_layouts(CASES, target)


def test_every_target_builds_the_layout_before_it_simulates(tmp_path):
    listed = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-co", "--exclude-standard"],
                            capture_output=True, text=True, check=True).stdout.split()
    assert "Makefile" in listed
    for name in listed:
        source = ROOT / name
        if source.is_file():
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tmp_path / name)
    names = targets(tmp_path / "Makefile")
    assert "law" in names and "all" in names
    offenders = {name: found for name in names if (found := unbuilt_layouts(tmp_path, name))}
    assert not offenders, f"targets that simulate a drawn cell before its layout is built: {offenders}"
