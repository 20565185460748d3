"""SPICE decks from the templates in otwirereduce/decks."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

DECKS = Path(__file__).resolve().parent.parent / "decks"

def template_environment(folder: Path) -> jinja2.Environment:
    """Templates of one folder, strict about undefined names and with block lines trimmed."""
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


_environment = template_environment(DECKS)


def spice_number(value: float) -> str:
    return f"{value:.10g}"


_environment.filters["sp"] = spice_number


@dataclass
class Deck:
    """A filled deck and what its run must print.

    Every name in required must print a number. A name in optional may print
    nothing (a measurement that fails by design) and is then absent.
    """

    name: str
    text: str
    required: list[str] = field(default_factory=list)
    optional: list[str] = field(default_factory=list)

    def __post_init__(self):
        if not self.text.split("\n", 1)[0].strip() or self.text.lstrip() != self.text:
            raise ValueError(f"deck {self.name}: the first line must be a title")
        overlap = set(self.required) & set(self.optional)
        if overlap:
            raise ValueError(f"deck {self.name}: both required and optional: {sorted(overlap)[:3]}")


def render(template: str, **values) -> str:
    return _environment.get_template(template).render(**values)


_INCLUDE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+(\"[^\"]+\"|'[^']+'|\S+)(?:[ \t]+(\S+))?", re.I | re.M)


def included_files(text: str, base: Path) -> list[Path]:
    """Every file a deck reads through .include and .lib, nested ones too, in order."""
    found: list[Path] = []
    _collect(text, Path(base), found, set())
    return found


def _target(match: re.Match, base: Path) -> Path | None:
    """The file that one include line reads, or None for a section of a library."""
    kind, target, section = match.groups()
    if kind.lower() == "lib" and section is None:
        # ".lib NAME" opens a section inside a library file
        return None
    path = Path(target.strip("\"'"))
    if not path.is_absolute():
        path = Path(base) / path
    path = path.resolve()
    if not path.is_file():
        raise FileNotFoundError(f"included file not found: {path}")
    return path


def keyed_text(text: str, base: Path, digest) -> str:
    """The deck with each top-level include target replaced by digest(path) of its file.

    A deck that includes the same files from another folder (a copy of the
    project, or signoff's header in another run folder) then keys the same.
    """

    def replace(match: re.Match) -> str:
        path = _target(match, base)
        if path is None:
            return match.group(0)
        kind, _, section = match.groups()
        return f".{kind} {digest(path)}" + (f" {section}" if section else "")

    return _INCLUDE.sub(replace, text)


def _collect(text: str, base: Path, found: list[Path], seen: set[Path]) -> None:
    for match in _INCLUDE.finditer(text):
        path = _target(match, base)
        if path is None or path in seen:
            continue
        seen.add(path)
        found.append(path)
        _collect(path.read_text(errors="replace"), path.parent, found, seen)
