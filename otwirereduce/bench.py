"""What signoff hands a bench command, and the folders that commands write."""

from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path

from .kit import Corner, Kit


class BenchError(Exception):
    pass


def writable(path: Path, name: str) -> Path:
    """Create the folder if needed and prove that a file can be written in it."""
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise BenchError(f"{name} {path}: not a folder")
    try:
        path.mkdir(parents=True, exist_ok=True)
        probe = path / ".otwirereduce-write-test"
        probe.write_text("")
        probe.unlink()
    except OSError as error:
        raise BenchError(f"{name} {path}: {error.strerror or error}") from None
    return path


def writable_file(path: Path, name: str) -> Path:
    """Create the file's folder if needed and prove that the file can be written there."""
    path = Path(path)
    if path.is_dir():
        raise BenchError(f"{name} {path}: is a folder")
    writable(path.parent, name)
    if path.exists() and not os.access(path, os.W_OK):
        raise BenchError(f"{name} {path}: not writable")
    return path


@dataclass(frozen=True)
class BenchCorner:
    corner: Corner
    vdd: float
    temp: float
    header: Path
    folder: Path

    @property
    def models(self) -> str:
        return f'.include "{self.header}"'


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"--bench needs {name} from signoff")
    return value


def number_setting(name: str) -> float:
    text = environment(name)
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BenchError(f"{name} {text!r} is not a number")
    return value


def bench_corner(kit: Kit, part: str) -> BenchCorner:
    """The corner signoff runs, checked against the kit, and the part's folder under SIGNOFF_DIR."""
    corner = kit.corner(environment("SIGNOFF_CORNER"))
    process = environment("SIGNOFF_PROCESS")
    if process != corner.section:
        raise BenchError(f"signoff process {process} differs from corner {corner.name} ({corner.section})")
    vdd = number_setting("SIGNOFF_VDD")
    if abs(vdd - corner.vdd) > 1e-9:
        raise BenchError(f"SIGNOFF_VDD {vdd:g} V differs from corner {corner.name} at {corner.vdd:g} V")
    temp = number_setting("SIGNOFF_TEMP")
    header = Path(environment("SIGNOFF_HEADER"))
    if not header.is_file():
        raise BenchError(f"SIGNOFF_HEADER {header}: file not found")
    folder = writable(Path(environment("SIGNOFF_DIR")) / part, "signoff folder")
    return BenchCorner(corner, vdd, temp, header, folder)
