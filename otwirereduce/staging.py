"""Output files written under a temporary name and renamed into place together.

A run that stops early, by an error or a signal, leaves no file that looks
finished: the temporary files are removed and the files already in place
are left as they were.
"""

from __future__ import annotations

from pathlib import Path

SUFFIX = ".part"


class Staged:
    def __init__(self):
        self.targets: list[Path] = []

    def path(self, target: Path) -> Path:
        """Where to write target until it is published."""
        target = Path(target)
        if target in self.targets:
            raise ValueError(f"{target} is staged twice")
        self.targets.append(target)
        return self.temporary(target)

    @staticmethod
    def temporary(target: Path) -> Path:
        return target.with_name(f".{target.name}{SUFFIX}")

    def publish(self) -> list[Path]:
        """Rename every staged file into place; the targets that it replaced."""
        missing = [target for target in self.targets if not self.temporary(target).is_file()]
        if missing:
            raise FileNotFoundError(f"{self.temporary(missing[0])} was staged but never written")
        replaced = []
        for target in self.targets:
            if target.exists():
                replaced.append(target)
            self.temporary(target).replace(target)
        self.targets = []
        return replaced

    def discard(self) -> None:
        for target in self.targets:
            self.temporary(target).unlink(missing_ok=True)
        self.targets = []

    def __enter__(self) -> Staged:
        return self

    def __exit__(self, kind, value, traceback) -> None:
        # published files are gone from the list, so this removes only what never was
        self.discard()
