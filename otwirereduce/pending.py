"""Rows of signoff/pending and the rule that keeps accuracy gates off it."""

from __future__ import annotations

import re
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


_KEY = re.compile(r"[A-Za-z0-9_:/.*!&-]+")

# signoff checks that judge accuracy; every spec row here is a bench's accuracy bound
_GATE_CHECKS = ("arcs", "reference", "spec")

# Words naming the project's own gates
_GATE_WORDS = ("median", "unseen", "timed-path", "timed_path", "whole-path", "path-bound", "off-grid", "playback", "gate")


def _words(text: str) -> tuple[str, ...]:
    return tuple(word for word in re.split(r"[^a-z0-9]+", text.lower()) if word)


_GATE_PHRASES = tuple(sorted({_words(word) for word in _GATE_WORDS}))


def read_rows(path) -> list[Row]:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: cannot read the pending list: {error}") from None

    rows = []
    seen: dict[str, int] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split(None, 1)
        key = fields[0]
        if len(fields) < 2:
            raise PendingError(f"{path}:{number}: {key} has no reason")
        if not _KEY.fullmatch(key):
            raise PendingError(f"{path}:{number}: key {key!r} holds a character outside [A-Za-z0-9_:/.*!&-]")
        parts = key.split(":")
        if len(parts) < 2 or not all(parts):
            raise PendingError(f"{path}:{number}: key {key!r} is not PART:ITEM or NAME:CHECK[:ITEM]")
        if key in seen:
            raise PendingError(f"{path}:{number}: key {key} is already given on line {seen[key]}")
        seen[key] = number
        rows.append(Row(key=key, reason=fields[1].strip(), line=number))
    return rows


def _holds(words: tuple[str, ...], phrase: tuple[str, ...]) -> bool:
    size = len(phrase)
    return any(words[start : start + size] == phrase for start in range(len(words) - size + 1))


def is_gate(key: str) -> bool:
    parts = key.split(":")
    if len(parts) < 2:
        raise PendingError(f"key {key!r} is not PART:ITEM or NAME:CHECK[:ITEM]")

    # A part not built yet may be a gate; only a gate that runs and misses must not stand here
    if parts[0] == "unbuilt":
        return False

    # A wildcard check such as otwirereduce:* covers arcs and reference too.
    check = parts[1].lower()
    if any(fnmatchcase(name, check) for name in _GATE_CHECKS):
        return True

    for part in parts:
        for segment in part.split("/"):
            words = _words(segment)
            if any(_holds(words, phrase) for phrase in _GATE_PHRASES):
                return True
    return False


def gate_rows(rows) -> list[Row]:
    return [row for row in rows if is_gate(row.key)]


def tool_rows(rows) -> list[Row]:
    return [row for row in rows if row.reason.startswith("tool:")]
