"""Tools and kit copies that several test files share."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = Path("libs.tech/magic/sky130A.tech")


def tool_output(command, cwd: Path) -> str:
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} not on PATH")
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return output


def complaints(output: str) -> list[str]:
    return [line for line in output.splitlines() if re.search(r"warning|error", line, flags=re.I)]


def mirror(source: Path, target: Path, own: str) -> Path:
    """Link every entry of source into target but own, whose path is returned for the caller to fill."""
    target.mkdir(parents=True)
    for entry in source.iterdir():
        if entry.name != own:
            (target / entry.name).symlink_to(entry)
    return target / own


def fake_root(tmp_path: Path, pattern: str) -> tuple[Path, int]:
    """A kit root like the real one whose tech file lacks the first line matching pattern.

    Returns the root and how many lines of the real tech file match.
    """
    real = PDK_ROOT / "sky130A"
    root = tmp_path / "pdk"
    tech = mirror(real, root / "sky130A", TECH.parts[0])
    tech = mirror(real / TECH.parts[0], tech, TECH.parts[1])
    tech = mirror(real / TECH.parent, tech, TECH.name)
    lines = (real / TECH).read_text().splitlines(keepends=True)
    matches = [index for index, line in enumerate(lines) if re.match(pattern, line)]
    assert matches, f"no line of {real / TECH} matches {pattern}"
    del lines[matches[0]]
    tech.write_text("".join(lines))
    return root, len(matches)


def run(capsys, words):
    """The command line's exit code, stdout and stderr."""
    from otwirereduce.cli import main

    try:
        code = main(words)
    except SystemExit as stop:
        code = stop.code
    captured = capsys.readouterr()
    return code, captured.out, captured.err
