"""Tools and kit copies that several test files share."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = Path("libs.tech/magic/sky130A.tech")


def kit_init():
    from otwirereduce.kit import Sky130A

    return Sky130A(PDK_ROOT).ngspice_init


def second_run(folder: Path, text: str) -> str:
    """ngspice's output for a deck run apart from the runner, in its own folder with the kit's spinit as init."""
    shutil.copyfile(PDK_ROOT / "sky130A/libs.tech/ngspice/spinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-2000:]
    assert "Note: Compatibility modes selected: hs a\n" in done.stdout, "ngspice did not read the kit's init"
    return done.stdout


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


STARTED = "the command started an ngspice session"


class Refused:
    """Stands in for the Runner of a command that must stop before any session."""

    def __init__(self, *args, **kwargs):
        raise AssertionError(STARTED)


def refused_run(self, *args, **kwargs):
    raise AssertionError(STARTED)


def files_below(*folders: Path) -> list[Path]:
    return [path for folder in folders if folder.exists() for path in folder.rglob("*") if path.is_file()]


def accepted(words) -> None:
    """The arguments pass every check and reach the ngspice runner."""
    from otwirereduce.cli import main

    with pytest.raises(AssertionError, match=STARTED):
        main(words)


def refused(capsys, words, named: str, *folders: Path, unmade: bool = False) -> str:
    """Exit 2, one line on stderr naming the input, nothing on stdout, no file under the folders.

    With unmade, the folders must not even exist.
    """
    code, stdout, stderr = run(capsys, words)
    assert code == 2, stderr
    assert stdout == ""
    assert "Traceback" not in stderr
    lines = stderr.splitlines()
    assert len(lines) == 1, stderr
    assert lines[0].startswith("otwirereduce: ")
    assert named in lines[0]
    for folder in folders:
        assert not (unmade and folder.exists()), folder
        assert not files_below(folder), folder
    return lines[0]


def run(capsys, words):
    """The command line's exit code, stdout and stderr."""
    from otwirereduce.cli import main

    try:
        code = main(words)
    except SystemExit as stop:
        code = stop.code
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def hand_network(net: str = "n1"):
    """drv:X -100- n1:1 -250- l1:A, l2:A off n1:1 through 40 ohm, and l0:A on the driver's node."""
    import numpy as np

    from otwirereduce.reduce.network import Load, Network

    return Network(
        net=net,
        driver="drv:X",
        driver_cell="sky130_fd_sc_hd__buf_8",
        nodes=("drv:X", "n1:1", "l1:A", "l2:A"),
        wire_caps=np.array([0.5e-15, 2e-15, 3e-15, 1e-15]),
        resistors=((0, 1, 100.0), (1, 2, 250.0), (1, 3, 40.0)),
        loads=(
            Load("l1:A", 2, 2e-15, "*L", "sky130_fd_sc_hd__inv_2"),
            Load("l0:A", 0, 0.5e-15, "*L", "sky130_fd_sc_hd__inv_2"),
            Load("l2:A", 3, 2e-15, "*L", "sky130_fd_sc_hd__inv_2"),
        ),
        coupling_count=0,
        coupling_capacitance=0.0,
    )
